# ---------------------------------------------------------------------------
# crossed.py    Rows of the shortest benches at crossed corners
# ---------------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

from measure.runlog import figures
from measure.wrdata import DataError

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# bench, figure, lowest, highest, basis. Limits are the specification's and
# budgets the worst-corner design targets of the datasheet (section 5, with
# the bounds of the short and the switch).
ROWS = [
    ("block_bias",        "settle_ns",          None,  1000,  "limit"),
    ("block_input_short", "short_n_ohm",        None,  40,    "budget"),
    ("block_input_short", "short_p_ohm",        None,  40,    "budget"),
    ("block_trim_dac",    "idiff_code63_ua",    None,  None,  "reported"),
    ("block_trim_dac",    "lsb_ua",             None,  None,  "reported"),
    ("block_trim_dac",    "dnl_lsb",            None,  None,  "reported"),
    ("block_comparator",  "wrong_decisions",    None,  0,     "function"),
    ("block_comparator",  "decision_ns",        None,  25,    "budget"),
    ("ac",                "gain_top_db",        26,    None,  "limit"),
    ("ac",                "gain_top_db",        26.3,  27.7,  "budget"),
    ("ac",                "gain_bottom_db",     0,     2,     "limit"),
    ("ac",                "bandwidth_min_mhz",  600,   None,  "limit"),
    ("ac",                "bandwidth_min_mhz",  650,   None,  "budget"),
    ("ac",                "phase_spread_deg",   None,  3,     "limit"),
    ("ac",                "phase_spread_deg",   None,  1,     "budget"),
    ("ac",                "switch_ron_ohm",     None,  250,   "budget"),
    ("loop",              "phase_margin_deg",   45,    None,  "limit"),
    ("loop",              "phase_margin_deg",   55,    None,  "budget"),
    ("loop",              "common_mode_gain_db", None, -6,    "limit"),
    ("loop",              "common_mode_gain_db", None, -10,   "budget"),
    ("startup",           "settle_ns",          None,  1000,  "limit"),
    ("startup",           "settle_ns",          None,  700,   "budget"),
]

LOGS = ("run.log", "post.log")


# ---------------------------------------------------------------------------
# Judging
# ---------------------------------------------------------------------------

def bench_figures(folder):
    """Figures printed by a bench and by its post program, if it has one."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(folder, "run folder is not a directory")
    found = {}
    for name in LOGS:
        path = folder / name
        if name == "run.log" or path.exists():
            found.update(figures(path))
    return found


def bound_text(lowest, highest):
    if lowest is not None and highest is not None:
        return f"{lowest:g} to {highest:g}"
    if lowest is not None:
        return f">= {lowest:g}"
    if highest is not None:
        return f"<= {highest:g}"
    return ""


def judge(value, lowest, highest):
    if lowest is None and highest is None:
        return "reported"
    if (lowest is not None and value < lowest) or (highest is not None and value > highest):
        return "miss"
    return "pass"


def table(corner_folders):
    """Rows of every corner, and the causes of figures that are missing.

    A row is (corner, bench, figure, value, bound, basis, verdict), and a
    missing figure gets a value of nan and the verdict "missing".
    """
    rows, causes = [], []
    for folder in corner_folders:
        corner = Path(folder).name
        cache = {}
        for bench, name, lowest, highest, basis in ROWS:
            if bench not in cache:
                try:
                    cache[bench] = bench_figures(Path(folder) / bench)
                except DataError as error:
                    cache[bench] = {}
                    causes.append(str(error))
            bound = bound_text(lowest, highest)
            if name not in cache[bench]:
                causes.append(f"{Path(folder) / bench}: no '{name} = ' line")
                rows.append((corner, bench, name, math.nan, bound, basis, "missing"))
                continue
            value = cache[bench][name]
            rows.append((corner, bench, name, value, bound, basis, judge(value, lowest, highest)))
    return rows, causes


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.crossed",
        usage="%(prog)s CORNER_DIR...",
        description="Print one line per corner and row: corner, bench, figure, value, "
                    "bound, basis (limit, budget, function or reported) and pass or miss.",
        epilog="Each CORNER_DIR is named after its corner and holds one run folder per "
               "bench (block_bias, block_input_short, block_trim_dac, block_comparator, "
               "ac, loop, startup), with run.log and, for a bench with a post program, "
               "post.log. A row whose folder, log or figure is missing is printed as "
               "missing and the program then exits with status 1. A miss does not "
               "change the status.")
    parser.add_argument("corners", nargs="+", metavar="CORNER_DIR", help="corner folders")
    options = parser.parse_args(arguments)

    rows, causes = table(options.corners)

    layout = "{:<14} {:<18} {:<20} {:>11} {:>14} {:<9} {}"
    print(layout.format("corner", "bench", "row", "value", "bound", "basis", "verdict"))
    for corner, bench, name, value, bound, basis, verdict in rows:
        print(layout.format(corner, bench, name, f"{value:.4g}", bound, basis, verdict))
    misses = sum(row[-1] == "miss" for row in rows)
    judged = sum(row[-1] not in ("reported", "missing") for row in rows)
    print(f"{misses} of {judged} judged rows missed")

    for cause in dict.fromkeys(causes):
        print(f"measure.crossed: {cause}", file=sys.stderr)
    if causes:
        sys.exit(1)

if __name__ == "__main__":
    main()
