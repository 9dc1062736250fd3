# ---------------------------------------------------------------------------
# loop_figures.py    Loop gain, unity frequency and phase margin
# ---------------------------------------------------------------------------

import argparse

import numpy as np

from measure.wrdata import DataError, Response, run, split_folder, wrap_deg


# ---------------------------------------------------------------------------
# One loop
# ---------------------------------------------------------------------------

def loop_figures(response):
    """Return (dc_gain_db, peak_gain_db, unity_hz or None, phase_margin_deg)."""
    level = response.level_db
    phase = np.degrees(response.phase)

    if level[-1] > 0:
        raise DataError(
            response.path,
            f"|L| is still above 1 at {response.frequency[-1]:.6g} Hz, "
            f"the unity crossing is outside the data")

    # Margin at each crossing of |L| = 1
    margins = []
    unity = None
    crossings = np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]
    for i in crossings:
        fraction = level[i] / (level[i] - level[i + 1])
        x = response.log_frequency[i] + fraction * (response.log_frequency[i + 1] - response.log_frequency[i])
        angle = phase[i] + fraction * (phase[i + 1] - phase[i])
        margins.append(180.0 - abs(wrap_deg(angle)))
        if level[i] > 0:
            unity = 10 ** x

    # A loop above unity at the lowest frequency is judged there too, so that a
    # swapped feedback sign (L near -|L|) gives a margin near 0 instead of passing.
    if level[0] > 0:
        margins.append(180.0 - abs(wrap_deg(phase[0])))

    margin = min(margins) if margins else 180.0
    return level[0], np.max(level), unity, margin


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(folder, names, not_pm, common_mode):
    result = []
    margins = {}
    peaks = {}
    for name in names:
        dc_gain, peak_gain, unity, margin = loop_figures(Response(folder / f"loop_{name}.txt"))
        result.append((f"{name}_dc_gain_db", dc_gain))
        result.append((f"{name}_peak_gain_db", peak_gain))
        if unity is not None:
            result.append((f"{name}_unity_mhz", unity / 1e6))
        result.append((f"{name}_phase_margin_deg", margin))
        margins[name] = margin
        peaks[name] = peak_gain

    judged = [margins[name] for name in names if name not in not_pm]
    result.append(("phase_margin_deg", min(judged)))
    if common_mode is not None:
        result.append(("common_mode_gain_db", peaks[common_mode]))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.loop_figures",
        usage="%(prog)s [DIR] NAME... [--not-pm NAME]... [--cm NAME]",
        description="Print gain and phase margin of each loop gain L(f) written by wrdata "
                    "to DIR/loop_NAME.txt, with the closed loop 1/(1 + L).",
        epilog="For each NAME: NAME_dc_gain_db (|L| at the lowest frequency), "
               "NAME_peak_gain_db, NAME_unity_mhz (the highest frequency where |L| falls "
               "through 1, left out when |L| never reaches 1) and NAME_phase_margin_deg, "
               "the smallest 180 - |angle(L)| over every crossing of |L| = 1 in either "
               "direction (180 without one). Where |L| is above 1 at the lowest "
               "frequency, that end is judged too, so a swapped feedback sign shows as a "
               "margin near 0. phase_margin_deg is the smallest margin over "
               "the loops not named by --not-pm, and common_mode_gain_db is the peak gain "
               "of the loop named by --cm. DIR is taken as the run folder when the first "
               "argument is a directory, and $SIGNOFF_DIR otherwise. Example: "
               "python3 -m measure.loop_figures DIR differential xcm outcm cmpath "
               "--not-pm cmpath --cm cmpath")
    parser.add_argument("items", nargs="+", metavar="NAME",
                        help="run folder (optional), then the loop names")
    parser.add_argument("--not-pm", action="append", default=[], metavar="NAME",
                        help="leave this loop out of phase_margin_deg (repeatable)")
    parser.add_argument("--cm", metavar="NAME",
                        help="loop whose peak gain is common_mode_gain_db")
    options = parser.parse_intermixed_args(arguments)

    def compute():
        folder, names = split_folder(options.items)
        if not names:
            parser.error("no loop named")
        if len(set(names)) != len(names):
            parser.error("a loop is named twice")
        for name in options.not_pm + ([options.cm] if options.cm else []):
            if name not in names:
                parser.error(f"loop '{name}' is not among the loops named")
        if all(name in options.not_pm for name in names):
            parser.error("every loop is left out of phase_margin_deg")
        return figures(folder, names, set(options.not_pm), options.cm)

    run("measure.loop_figures", compute)


if __name__ == "__main__":
    main()
