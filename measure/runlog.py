# ---------------------------------------------------------------------------
# runlog.py    Printed figures of a plain deck's run log
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

from measure.wrdata import DataError, read_text

FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


def figures(path):
    """Every `name = value` line of a log, as a dictionary of floats.

    A name printed twice with different values, or a value that is not a
    finite number, is an error, because ngspice keeps the old value of a
    failed measure.
    """
    path = Path(path)
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token)
        except ValueError:
            raise DataError(path, f"line {number}: {name} = '{token}' is not a number") from None
        if not math.isfinite(value):
            raise DataError(path, f"line {number}: {name} = '{token}' is not finite")
        if name in found and found[name] != value:
            raise DataError(path, f"line {number}: {name} printed twice with different values")
        found[name] = value
    return found


def figure(path, name):
    """One printed figure of a log, which must be there."""
    values = figures(path)
    if name not in values:
        raise DataError(Path(path), f"no '{name} = ' line")
    return values[name]


def run_log(folder):
    """The run.log of a run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(folder, "run folder is not a directory")
    return folder / "run.log"
