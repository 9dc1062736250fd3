# ---------------------------------------------------------------------------
# ac_figures.py    Gain, bandwidth and phase figures over codes
# ---------------------------------------------------------------------------

import argparse
import math

import numpy as np

from measure.wrdata import DataError, Response, run, run_folder

CODES            = 16
GAIN_FREQUENCY   = 100e6
PHASE_FREQUENCY  = 400e6
BANDWIDTH_DROP   = 3.0
NOMINAL_STEP_DB  = 26.02 / 15


# ---------------------------------------------------------------------------
# Per-code measurements
# ---------------------------------------------------------------------------

def gain_db(response):
    return 20 * math.log10(abs(response.at(GAIN_FREQUENCY)))


def bandwidth(response):
    """Lowest frequency above the gain frequency where |H| is 3 dB down."""
    reference_db = gain_db(response)
    threshold = reference_db - BANDWIDTH_DROP

    above = response.frequency > GAIN_FREQUENCY
    x = np.concatenate(([math.log10(GAIN_FREQUENCY)], response.log_frequency[above]))
    level = np.concatenate(([reference_db], response.level_db[above]))

    fallen = np.nonzero(level <= threshold)[0]
    if not fallen.size:
        raise DataError(
            response.path,
            f"|H| does not fall {BANDWIDTH_DROP:g} dB below its {GAIN_FREQUENCY / 1e6:g} MHz "
            f"level within the data (up to {response.frequency[-1]:.6g} Hz)")

    j = fallen[0]
    fraction = (level[j - 1] - threshold) / (level[j - 1] - level[j])
    return 10 ** (x[j - 1] + fraction * (x[j] - x[j - 1]))


def folded_phases_deg(values, where):
    """Phases of complex values on one branch around their mean.

    The phases are taken against the mean unit phasor, so codes that straddle
    +-180 degrees stay side by side instead of 360 degrees apart.
    """
    values = np.asarray(values)
    mean_phasor = np.mean(values / np.abs(values))
    if abs(mean_phasor) < 1e-6:
        raise DataError(where, f"phases at {PHASE_FREQUENCY / 1e6:g} MHz cancel, no mean phase")

    relative = np.degrees(np.angle(values / mean_phasor))
    return math.degrees(np.angle(mean_phasor)) + relative


def phases_deg(responses, folder):
    """Phase of each code at the phase frequency, on one branch around the mean."""
    return folded_phases_deg([response.at(PHASE_FREQUENCY) for response in responses], folder)


def spread_deg(phases):
    """Largest distance of a phase from the mean over the codes."""
    return float(np.max(np.abs(phases - np.mean(phases))))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(folder):
    responses = [Response(folder / f"ac_code{code:02d}.txt") for code in range(CODES)]

    gains = np.array([gain_db(response) for response in responses])
    bandwidths = np.array([bandwidth(response) for response in responses])
    phases = phases_deg(responses, folder)

    steps = np.diff(gains)
    step_error = np.max(np.abs(steps - NOMINAL_STEP_DB))
    phase_spread = spread_deg(phases)

    result = [
        ("gain_top_db",       gains[-1]),
        ("gain_bottom_db",    gains[0]),
        ("bandwidth_min_mhz", np.min(bandwidths) / 1e6),
        ("phase_spread_deg",  phase_spread),
        ("step_error_db",     step_error),
    ]
    for code in range(CODES):
        result.append((f"gain_db_code{code:02d}", gains[code]))
    for code in range(CODES):
        result.append((f"phase_deg_code{code:02d}", phases[code]))
    for code in range(CODES):
        result.append((f"bandwidth_mhz_code{code:02d}", bandwidths[code] / 1e6))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.ac_figures",
        description="Print gain, bandwidth, phase spread and step error of the channel "
                    "from DIR/ac_code00.txt to DIR/ac_code15.txt, each the complex "
                    "transfer from source EMF to output written by wrdata.",
        epilog="Gain is |H| at 100 MHz (code 15 is the top, code 0 the bottom), "
               "bandwidth is the lowest frequency above 100 MHz where |H| is 3 dB below "
               "that, phase is taken at 400 MHz and its spread is the largest distance "
               "of a code from the mean over the codes, and the step error is the largest "
               "distance of a gain step from 26.02/15 dB. Levels and phases are "
               "interpolated in log frequency, and a sweep coarser than 10 points a decade "
               "is refused. Any unreadable file or missing crossing exits with status 1.")
    parser.add_argument("folder", nargs="?", metavar="DIR",
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    run("measure.ac_figures", lambda: figures(run_folder(options.folder)))


if __name__ == "__main__":
    main()
