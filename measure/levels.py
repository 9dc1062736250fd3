# ---------------------------------------------------------------------------
# levels.py    X and OUT levels over mismatch samples
# ---------------------------------------------------------------------------

import argparse
import re
from pathlib import Path

from measure.wrdata import DataError, read_text, run

NAMES = ["xp_v", "xn_v", "outp_v", "outn_v", "supply_v"]


# ---------------------------------------------------------------------------
# One sample
# ---------------------------------------------------------------------------

def read_levels(folder):
    """Return {name: volts} from the run.log of one levels_dc.sp run."""
    path = Path(folder) / "run.log"
    text = read_text(path)
    levels = {}
    for name in NAMES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(found) != 1:
            raise DataError(path, f"{len(found)} lines of {name}, exactly one needed")
        try:
            levels[name] = float(found[0])
        except ValueError:
            raise DataError(path, f"{name} '{found[0]}' is not a number") from None
    if not 0.5 < levels["supply_v"] < 2.0:
        raise DataError(path, f"supply {levels['supply_v']} V is not a 1.2 V supply")
    return levels


def sample_figures(levels):
    """Return (x_diff_mv, out_diff_mv, headroom_v) of one sample."""
    supply = levels["supply_v"]
    nodes = [levels[name] for name in NAMES[:4]]
    headroom = min(min(level, supply - level) for level in nodes)
    return ((levels["xp_v"] - levels["xn_v"]) * 1e3,
            (levels["outp_v"] - levels["outn_v"]) * 1e3,
            headroom)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(folders):
    result = []
    worst_x = worst_out = 0.0
    worst_headroom = None
    for folder in folders:
        x_difference, out_difference, headroom = sample_figures(read_levels(folder))
        label = Path(folder).name
        result.append((f"{label}_x_diff_mv", x_difference))
        result.append((f"{label}_out_diff_mv", out_difference))
        result.append((f"{label}_headroom_v", headroom))
        worst_x = max(worst_x, abs(x_difference))
        worst_out = max(worst_out, abs(out_difference))
        worst_headroom = headroom if worst_headroom is None else min(worst_headroom, headroom)
    result.append(("worst_x_diff_mv", worst_x))
    result.append(("worst_out_diff_mv", worst_out))
    result.append(("worst_headroom_v", worst_headroom))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.levels",
        description="Print the X and OUT differences and the smallest distance of xp, xn, "
                    "outp and outn from either rail, for each run folder of "
                    "benches/levels_dc.sp and the worst over them.")
    parser.add_argument("folders", nargs="+", metavar="DIR", help="run folder of one sample")
    options = parser.parse_args(arguments)

    def compute():
        if len(set(options.folders)) != len(options.folders):
            parser.error("a run folder is named twice")
        return figures(options.folders)

    run("measure.levels", compute)


if __name__ == "__main__":
    main()
