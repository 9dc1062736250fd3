# ---------------------------------------------------------------------------
# range_error.py    range error of a phase spread
# ---------------------------------------------------------------------------

import argparse
import math
import sys

from model.channel import WAVELENGTH_M, range_error_nm


def parse(item):
    label, separator, value = item.partition("=")
    if not separator or not label:
        raise ValueError(f"'{item}' is not LABEL=DEGREES")
    degrees = float(value)
    if not math.isfinite(degrees) or degrees < 0:
        raise ValueError(f"'{item}': a phase spread is a finite magnitude")
    return label, degrees


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.range_error",
        usage="%(prog)s LABEL=DEGREES...",
        description=f"Print LABEL_range_error_nm = lambda * delta-phi / (4 pi) for each "
                    f"phase spread, with lambda = {WAVELENGTH_M * 1e9:g} nm.")
    parser.add_argument("spreads", nargs="+")
    options = parser.parse_args(arguments)
    try:
        pairs = [parse(item) for item in options.spreads]
    except ValueError as error:
        print(f"model.range_error: {error}", file=sys.stderr)
        return 1
    for label, degrees in pairs:
        print(f"{label}_range_error_nm = {range_error_nm(degrees):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
