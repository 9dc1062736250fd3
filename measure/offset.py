# ---------------------------------------------------------------------------
# offset.py    Output and input-referred offset around calibration
# ---------------------------------------------------------------------------

import argparse
import math

import numpy as np

from measure.tone import tone_figures
from measure.wrdata import DataError, read, run, run_folder

TONE_FREQUENCY = 100e6
MINIMUM_POINTS = 10


# ---------------------------------------------------------------------------
# Windows
# ---------------------------------------------------------------------------

def check_window(path, time, name, start, stop):
    if not start < stop:
        raise DataError(path, f"{name} window start {start:g} s is not before its stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise DataError(
            path,
            f"{name} window {start:g} to {stop:g} s is outside the data "
            f"({time[0]:g} to {time[-1]:g} s)")

    points = np.count_nonzero((time >= start) & (time <= stop))
    if points < MINIMUM_POINTS:
        raise DataError(
            path,
            f"{name} window {start:g} to {stop:g} s holds {points} points, "
            f"at least {MINIMUM_POINTS} needed")


def mean(time, signal, start, stop):
    """Time-weighted mean over [start, stop], trapezoidal.

    The window ends are interpolated, so the simulator's dense steps around
    an edge weigh no more than their duration.
    """
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    area = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2)
    return area / (stop - start)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def offset_figures(path, before, after, tone, drift, limit):
    time, (output, _) = read(path, vectors=2)
    for name, (start, stop) in (("before", before), ("after", after), ("tone", tone)):
        check_window(path, time, name, start, stop)

    output_before = mean(time, output, *before)
    output_after = mean(time, output, *after)
    middle = (after[0] + after[1]) / 2
    output_drift = mean(time, output, middle, after[1]) - mean(time, output, after[0], middle)

    gain_db, _, _ = tone_figures(path, TONE_FREQUENCY, *tone, drift, limit)
    gain = 10 ** (gain_db / 20)

    return [
        ("gain_db",                 gain_db),
        ("output_offset_before_mv", output_before * 1e3),
        ("output_offset_mv",        output_after * 1e3),
        ("offset_before_mv",        abs(output_before) / gain * 1e3),
        ("offset_mv",               abs(output_after) / gain * 1e3),
        ("output_drift_mv",         output_drift * 1e3),
    ]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def window_argument(text):
    parts = text.split(":")
    if len(parts) == 2:
        try:
            start, stop = float(parts[0]), float(parts[1])
        except ValueError:
            pass
        else:
            if math.isfinite(start) and math.isfinite(stop):
                return start, stop
    raise argparse.ArgumentTypeError(f"'{text}' is not START:STOP in seconds")


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.offset",
        usage="%(prog)s [DIR] --before START:STOP --after START:STOP --tone START:STOP "
              "[--drift] [--max-residual R]",
        description="Print gain_db, output_offset_before_mv, output_offset_mv, "
                    "offset_before_mv, offset_mv and output_drift_mv from "
                    "DIR/calibration.txt, written by "
                    "'wrdata DIR/calibration.txt v(outp,outn) v(emfp,emfn)'.",
        epilog="The output offsets are time-weighted means of the output over the "
               "--before window (trim at mid-scale) and the --after window (calibration "
               "done, source quiet), signed, in mV at the output. gain_db is the 100 MHz "
               "gain from a sine fit over the --tone window, as in measure.tone, and the "
               "input-referred offsets are the output offsets' magnitudes over that gain. "
               "output_drift_mv is the mean over the second half of the --after window "
               "less the mean over its first half. A window outside the data, with its "
               "start not before its stop, or with fewer than 10 points, exits with status "
               "1. DIR is the run folder, $SIGNOFF_DIR when it is not given. Example: "
               "python3 -m measure.offset DIR --before 100e-9:240e-9 "
               "--after 600e-9:780e-9 --tone 820e-9:980e-9")
    parser.add_argument("folder", nargs="?", metavar="DIR", help="run folder")
    parser.add_argument("--before", type=window_argument, required=True, metavar="START:STOP",
                        help="window before calibration, in seconds")
    parser.add_argument("--after", type=window_argument, required=True, metavar="START:STOP",
                        help="window after calibration with the source quiet, in seconds")
    parser.add_argument("--tone", type=window_argument, required=True, metavar="START:STOP",
                        help="window of the 100 MHz tone, in seconds")
    parser.add_argument("--drift", action="store_true", help="fit a linear drift in the tone fit")
    parser.add_argument("--max-residual", type=float, default=0.1, metavar="R",
                        help="largest fit residual over amplitude (default 0.1)")
    options = parser.parse_args(arguments)

    def compute():
        folder = run_folder(options.folder)
        return offset_figures(folder / "calibration.txt", options.before, options.after,
                              options.tone, options.drift, options.max_residual)

    run("measure.offset", compute)


if __name__ == "__main__":
    main()
