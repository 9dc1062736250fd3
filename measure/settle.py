# ---------------------------------------------------------------------------
# settle.py    Start-up settling time after a supply ramp or release
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from measure import runlog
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


def settled(time, node, band, target=None):
    """Instant after which the node stays within band of its target.

    The target is the node's final value unless one is given.
    The instant is interpolated on the band edge that the node last crossed,
    between its last sample outside the band and the next one inside.
    """
    error = node - (node[-1] if target is None else target)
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

def operating_state(folder):
    """The tolerance and the operating point at full supply that the deck printed."""
    printed = runlog.figures(runlog.run_log(folder))
    if "state_tolerance" not in printed:
        raise DataError(runlog.run_log(folder), "no 'state_tolerance = ' line")
    tolerance = printed["state_tolerance"]
    if not 0 < tolerance < 1:
        raise DataError(runlog.run_log(folder), f"state_tolerance = {tolerance:g} is not a fraction")
    return tolerance, {name[3:]: value for name, value in printed.items() if name.startswith("op_")}


def case_figures(path, prefix, band_fraction, hold, state=None):
    """Settling of every node after the start signal, the first vector.

    Without a state, each node is judged against its own final value. With
    one, each voltage node against its operating point at full supply, in a
    band of the tolerance times the supply, and each current (a name ending
    in _ma) only at the end of the run, within the tolerance times its
    operating value. A node or current that ends outside its band has not
    settled inside the run and is given the run's length after the start,
    which its settling time exceeds, so a reference that never starts fails
    the row.
    """
    time, start_signal, nodes = read_waveforms(path)
    start = supply_reached(time, start_signal, path)
    unsettled = (time[-1] - start) * 1e9
    if state is not None:
        band_fraction, operating = state

    result = []
    for name, node in nodes.items():
        if state is not None and name not in operating:
            raise DataError(path, f"{name} has no operating point (op_{name}) in the run log")
        target = operating[name] if state is not None else None
        reference = "its final value" if target is None else f"its operating point {target:.4g} V"

        if state is not None and name.endswith("_ma"):
            if abs(node[-1] - target) > band_fraction * abs(target):
                warn(path, f"{name} ends at {node[-1]:.4g} against {target:.4g} at the operating "
                           f"point, outside {band_fraction:g} of it")
                result.append((f"{prefix}{name}_settle_ns", unsettled))
            continue

        band = band_fraction * start_signal[-1]
        if target is not None and abs(node[-1] - target) > band:
            warn(path, f"{name} ends at {node[-1]:.4g} V against {target:.4g} V at the operating "
                       f"point, outside {band * 1e3:.3g} mV")
            result.append((f"{prefix}{name}_settle_ns", unsettled))
            continue
        instant = settled(time, node, band, target)
        if time[-1] - instant < hold:
            raise DataError(
                path,
                f"{name} settles within {band * 1e3:.3g} mV of {reference} only at "
                f"{instant * 1e9:.6g} ns, less than {hold * 1e9:.6g} ns before the end "
                f"of the run, so it never settles inside the run")
        result.append((f"{prefix}{name}_settle_ns", max(instant - start, 0.0) * 1e9))
    return result


def warn(path, message):
    print(f"measure.settle: {path}: {message}", file=sys.stderr)


def figures(folder, cases, band_fraction, hold, state=False):
    folder = Path(folder)
    judged = operating_state(folder) if state else None
    result = []
    for file, prefix in cases:
        result += case_figures(folder / file, prefix, band_fraction, hold, judged)
    if not result:
        raise DataError(folder, "no node to settle")
    result.append(("settle_ns", max(value for _, value in result)))
    return result


def case(text):
    file, _, prefix = text.partition(":")
    return file, f"{prefix}_" if prefix else ""


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.settle",
        description="Print how long after its start signal (the supply, or a release "
                    "line) reaching 90 percent of its final value every node takes to "
                    "settle for good within a band, from wrdata files written under "
                    "set wr_vecnames. The first vector of each file is the start signal "
                    "and every other one a node.",
        epilog="For each case and node NAME: PREFIX_NAME_settle_ns, then settle_ns, the "
               "largest of them. A node settles at the last crossing into its band, "
               "interpolated between samples. A node that is not inside its band for "
               "the last HOLD ns of the run fails. With --state, the run log must hold "
               "state_tolerance and op_NAME for every node: each voltage must end and "
               "settle within state_tolerance times the supply of its operating value, "
               "and each current (NAME ending in _ma) end within state_tolerance of it. "
               "One that ends outside is printed with the run's length after the start, "
               "and a warning. DIR is taken as the run folder when given, and "
               "$SIGNOFF_DIR otherwise.")
    parser.add_argument("folder", nargs="*", metavar="DIR", help="run folder (optional)")
    parser.add_argument("--file", action="append", type=case, metavar="FILE[:PREFIX]",
                        help="wrdata file in DIR and the prefix of its figures, repeatable "
                             "(startup.txt)")
    parser.add_argument("--band", type=float, default=0.01, metavar="FRACTION",
                        help="band half-width as a fraction of the final supply (0.01)")
    parser.add_argument("--hold-ns", type=float, default=500.0, metavar="HOLD",
                        help="time a node must stay settled before the end of the run (500)")
    parser.add_argument("--state", action="store_true",
                        help="judge every node against the operating point in the run log")
    options = parser.parse_args(arguments)

    if len(options.folder) > 1:
        parser.error("one run folder at most")
    if not 0 < options.band < 1:
        parser.error("--band must lie between 0 and 1")
    if options.hold_ns <= 0:
        parser.error("--hold-ns must be positive")
    cases = options.file or [("startup.txt", "")]

    def compute():
        folder = run_folder(options.folder[0] if options.folder else None)
        return figures(folder, cases, options.band, options.hold_ns * 1e-9, options.state)

    run("measure.settle", compute)


if __name__ == "__main__":
    main()
