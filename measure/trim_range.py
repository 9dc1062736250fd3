# ---------------------------------------------------------------------------
# trim_range.py    Final trim codes of mismatch samples
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

from measure.runlog import figure, run_log
from measure.wrdata import DataError, run

LOWEST  = 0
HIGHEST = 63


def codes(samples):
    """Each sample's final code, the extremes, and how many sit on a rail."""
    found = []
    for folder in samples:
        log = run_log(folder)
        value = figure(log, "trim_code")
        if value != int(value) or not LOWEST <= value <= HIGHEST:
            raise DataError(log, f"trim_code {value:g} is not a code from {LOWEST} to {HIGHEST}")
        found.append((Path(folder).name, int(value)))

    values = [code for _, code in found]
    result = [(f"{label}_trim_code", code) for label, code in found]
    result += [
        ("trim_code_min",  min(values)),
        ("trim_code_max",  max(values)),
        ("codes_on_rail",  sum(code in (LOWEST, HIGHEST) for code in values)),
    ]
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.trim_range",
        usage="%(prog)s SAMPLE...",
        description="Print LABEL_trim_code for each SAMPLE folder (LABEL is the folder's "
                    "name), trim_code_min, trim_code_max and codes_on_rail, the number of "
                    "samples whose code is 0 or 63.",
        epilog="Every run.log must print 'trim_code = N', as benches/calibration.sp does. "
               "A missing folder, log or figure, or a code that is not an integer from 0 "
               "to 63, exits with status 1.")
    parser.add_argument("samples", nargs="+", metavar="SAMPLE", help="run folders of samples")
    options = parser.parse_args(arguments)

    run("measure.trim_range", lambda: codes(options.samples))


if __name__ == "__main__":
    main()
