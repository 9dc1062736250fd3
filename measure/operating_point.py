# ---------------------------------------------------------------------------
# operating_point.py    node levels of a run log as parameters
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from measure.runlog import figures
from measure.wrdata import DataError

NODES = ("gp_n", "gp_p", "gn_n", "gn_p", "xp", "xn", "bias_n", "bias_p", "cm_bias",
         "inp", "inn", "outp", "outn")


def levels(path):
    """Every op_NODE level of a run log, in volts."""
    path = Path(path)
    found = figures(path)
    missing = [node for node in NODES if f"op_{node}" not in found]
    if missing:
        raise DataError(path, "no level for " + ", ".join(missing))
    for node in NODES:
        value = found[f"op_{node}"]
        if not -0.5 <= value <= 2.0:
            raise DataError(path, f"op_{node} = {value} V is off the supply")
    return {node: found[f"op_{node}"] for node in NODES}


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.operating_point",
        usage="%(prog)s LOG",
        description="Print '.param op_NODE=VOLTS' for every node level that LOG prints as "
                    "'op_NODE = VOLTS', for the block decks of the model bench.")
    parser.add_argument("log")
    options = parser.parse_args(arguments)

    try:
        found = levels(options.log)
    except DataError as error:
        print(f"measure.operating_point: {error}", file=sys.stderr)
        return 1
    for node, value in found.items():
        print(f".param op_{node}={value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
