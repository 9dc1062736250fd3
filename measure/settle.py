# ---------------------------------------------------------------------------
# settle.py    Start-up settling time after a supply ramp
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

import numpy as np

from measure.wrdata import DataError, read, read_text, run, run_folder

SUPPLY_FRACTION = 0.9


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_waveforms(path):
    """Return time, the supply and {name: node} from a wrdata file with names."""
    path = Path(path)
    text = read_text(path)

    first = text.split("\n", 1)[0].split()
    if not first or len(first) % 2 or any(_is_number(token) for token in first):
        raise DataError(path, "line 1: no vector names (write the file under set wr_vecnames)")
    names = first[1::2]
    if len(names) < 2:
        raise DataError(path, "the supply and at least one node are needed")
    if len(set(names)) != len(names):
        raise DataError(path, "a vector is named twice")

    time, vectors = read(path, vectors=len(names))
    return time, vectors[0], dict(zip(names[1:], vectors[1:]))


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


# ---------------------------------------------------------------------------
# Instants
# ---------------------------------------------------------------------------

def supply_reached(time, supply, path):
    """First instant at which the supply rises through 90 % of its final value."""
    level = SUPPLY_FRACTION * supply[-1]
    if supply[-1] <= 0 or supply[0] >= level:
        raise DataError(path, "the supply does not ramp up from below 90 % of its final value")

    i = np.nonzero(supply >= level)[0][0]
    fraction = (level - supply[i - 1]) / (supply[i] - supply[i - 1])
    return time[i - 1] + fraction * (time[i] - time[i - 1])


def settled(time, node, band):
    """Instant after which the node stays within band of its final value.

    The instant is interpolated on the band edge that the node last crossed,
    between its last sample outside the band and the next one inside.
    """
    error = node - node[-1]
    outside = np.nonzero(np.abs(error) > band)[0]
    if not outside.size:
        return time[0]

    i = outside[-1]
    edge = band if error[i] > 0 else -band
    fraction = (error[i] - edge) / (error[i] - error[i + 1])
    return time[i] + fraction * (time[i + 1] - time[i])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(path, band_fraction, hold):
    time, supply, nodes = read_waveforms(path)
    start = supply_reached(time, supply, path)
    band = band_fraction * supply[-1]

    result = []
    for name, node in nodes.items():
        instant = settled(time, node, band)
        if time[-1] - instant < hold:
            raise DataError(
                path,
                f"{name} settles within {band * 1e3:.3g} mV of its final value only at "
                f"{instant * 1e9:.6g} ns, less than {hold * 1e9:.6g} ns before the end "
                f"of the run, so it never settles inside the run")
        result.append((f"{name}_settle_ns", max(instant - start, 0.0) * 1e9))

    result.append(("settle_ns", max(value for _, value in result)))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.settle",
        description="Print how long after the supply reaches 90 percent of its final value "
                    "every node takes to settle for good within a band of its final value "
                    "(its value at the end of the run), from a wrdata file written under "
                    "set wr_vecnames. The first vector is the supply and every other one "
                    "a node.",
        epilog="For each node NAME: NAME_settle_ns, then settle_ns, the largest of them. "
               "A node settles at the last crossing into its band, interpolated between "
               "samples. A node that is not inside its band for the last HOLD ns of the "
               "run fails. DIR is taken as the run folder when given, and $SIGNOFF_DIR "
               "otherwise.")
    parser.add_argument("folder", nargs="*", metavar="DIR", help="run folder (optional)")
    parser.add_argument("--file", default="startup.txt", help="wrdata file in DIR (startup.txt)")
    parser.add_argument("--band", type=float, default=0.01, metavar="FRACTION",
                        help="band half-width as a fraction of the final supply (0.01)")
    parser.add_argument("--hold-ns", type=float, default=500.0, metavar="HOLD",
                        help="time a node must stay settled before the end of the run (500)")
    options = parser.parse_args(arguments)

    if len(options.folder) > 1:
        parser.error("one run folder at most")
    if not 0 < options.band < 1:
        parser.error("--band must lie between 0 and 1")
    if options.hold_ns <= 0:
        parser.error("--hold-ns must be positive")

    def compute():
        folder = run_folder(options.folder[0] if options.folder else None)
        return figures(folder / options.file, options.band, options.hold_ns * 1e-9)

    run("measure.settle", compute)


if __name__ == "__main__":
    main()
