# ---------------------------------------------------------------------------
# decision.py    Comparator decision time per clock pulse
# ---------------------------------------------------------------------------

import argparse

import numpy as np

from measure.wrdata import DataError, read, run, run_folder


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------

def crossing_time(time, signal, i, level):
    """Time where signal passes level between samples i and i + 1."""
    fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def clock_edges(time, clock, level):
    """Sample indices just before each rising and each falling crossing."""
    high = clock >= level
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    return rising, falling


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def decision_times(path, vdd):
    time, (clock, a, b) = read(path, vectors=3)
    half = vdd / 2
    split = np.abs(a - b)

    rising, falling = clock_edges(time, clock, half)
    if not rising.size:
        raise DataError(path, f"clk never rises through {half:g} V")

    delays = []
    for i in rising:
        edge = crossing_time(time, clock, i, half)
        at_edge = np.interp(edge, time, split)

        # Outputs still apart at the edge were not reset, and would read as an
        # instant decision.
        if at_edge > half:
            raise DataError(
                path,
                f"clock pulse at {edge * 1e9:.6g} ns: |a - b| is {at_edge:.3g} V at the "
                f"rising edge, the outputs were not reset")

        later = falling[falling > i]
        end = later[0] if later.size else time.size - 1
        closing = crossing_time(time, clock, end, half) if later.size else time[-1]

        # The sample after the falling crossing is searched too, and the decision
        # is then held to the interpolated clock edge.
        apart = np.nonzero(split[i + 1:end + 2] > half)[0]
        decided = None
        if apart.size:
            j = i + apart[0]
            decided = max(crossing_time(time, split, j, half), edge)
        if decided is None or decided > closing:
            ending = "clk falls" if later.size else "the data ends"
            raise DataError(
                path,
                f"clock pulse at {edge * 1e9:.6g} ns: |a - b| does not exceed {half:g} V "
                f"before {ending}")
        delays.append(decided - edge)

    return np.array(delays)


def figures(path, vdd):
    delays = decision_times(path, vdd) * 1e9
    return [
        ("decision_count",   delays.size),
        ("decision_ns_max",  np.max(delays)),
        ("decision_ns_mean", np.mean(delays)),
    ]


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.decision",
        usage="%(prog)s [DIR] --vdd V",
        description="Print decision_count, decision_ns_max and decision_ns_mean of the "
                    "comparator from DIR/comparator.txt, written by "
                    "'wrdata DIR/comparator.txt v(clk) v(a) v(b)', with a and b the "
                    "outputs of the latch stage.",
        epilog="Each rising crossing of clk through vdd/2 starts a pulse, and its decision "
               "time runs to the first moment |v(a) - v(b)| exceeds vdd/2. "
               "decision_count is the number of pulses. A pulse whose outputs are "
               "already apart at the edge, or do not come apart before clk falls, and a "
               "record without a rising edge exit with status 1. DIR is the run folder, "
               "$SIGNOFF_DIR when it is not given. Example: "
               "python3 -m measure.decision DIR --vdd 1.2")
    parser.add_argument("folder", nargs="?", metavar="DIR", help="run folder")
    parser.add_argument("--vdd", type=float, required=True, metavar="V", help="supply in volts")
    options = parser.parse_args(arguments)
    if not options.vdd > 0:
        parser.error("--vdd must be positive")

    def compute():
        folder = run_folder(options.folder)
        return figures(folder / "comparator.txt", options.vdd)

    run("measure.decision", compute)


if __name__ == "__main__":
    main()
