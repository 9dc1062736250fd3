# ---------------------------------------------------------------------------
# linearity.py    Output amplitude at a given HD3 from a stepped tone
# ---------------------------------------------------------------------------

import argparse
import math

import numpy as np

from measure.offset import window_argument
from measure.wrdata import DataError, read, run, run_folder

HARMONICS                 = 3
MINIMUM_PERIODS           = 4
MINIMUM_POINTS_PER_PERIOD = 10


# ---------------------------------------------------------------------------
# Harmonic fit
# ---------------------------------------------------------------------------

def harmonics(time, signal, frequency):
    """Amplitudes of the first three harmonics and the rms residual.

    The fit holds a constant and a linear drift as well, and each point is
    weighted by its time step, as in measure.tone.
    """
    weights = np.empty_like(time)
    weights[1:-1] = (time[2:] - time[:-2]) / 2
    weights[0] = (time[1] - time[0]) / 2
    weights[-1] = (time[-1] - time[-2]) / 2

    centred = time - (time[0] + time[-1]) / 2
    columns = [np.ones_like(time), centred / (time[-1] - time[0])]
    for order in range(1, HARMONICS + 1):
        omega = 2 * math.pi * frequency * order
        columns += [np.sin(omega * centred), np.cos(omega * centred)]
    design = np.column_stack(columns)

    root = np.sqrt(weights)
    coefficients, *_ = np.linalg.lstsq(design * root[:, None], signal * root, rcond=None)
    residual = signal - design @ coefficients
    rms = math.sqrt(np.sum(weights * residual ** 2) / np.sum(weights))

    amplitudes = [math.hypot(coefficients[2 * order], coefficients[2 * order + 1])
                  for order in range(1, HARMONICS + 1)]
    return amplitudes, rms


# ---------------------------------------------------------------------------
# Levels
# ---------------------------------------------------------------------------

def level_figures(path, time, output, source, frequency, start, stop, limit):
    """Output amplitude, source amplitude and HD3 in dBc over one window."""
    if start < time[0] or stop > time[-1]:
        raise DataError(
            path,
            f"window {start:g} to {stop:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    time, output, source = time[inside], output[inside], source[inside]

    period = 1 / frequency
    if stop - start < MINIMUM_PERIODS * period * (1 - 1e-9):
        raise DataError(path, f"window {start:g} to {stop:g} s holds fewer than "
                              f"{MINIMUM_PERIODS} periods of {frequency:g} Hz")
    if time.size < 2:
        raise DataError(path, f"window {start:g} to {stop:g} s holds fewer than 2 points")
    largest_step = np.max(np.diff(time))
    if largest_step > period / HARMONICS / MINIMUM_POINTS_PER_PERIOD:
        raise DataError(
            path,
            f"time step of {largest_step:.3g} s in window {start:g} to {stop:g} s, coarser "
            f"than {MINIMUM_POINTS_PER_PERIOD} points a period of the third harmonic")

    (first, _, third), rms = harmonics(time, output, frequency)
    (source_first, _, _), source_rms = harmonics(time, source, frequency)
    for name, amplitude, residual in (("output", first, rms), ("source", source_first, source_rms)):
        if amplitude == 0 or residual / amplitude > limit:
            cause = "no tone" if amplitude == 0 else f"residual {residual / amplitude:.3g} of amplitude"
            raise DataError(path, f"window {start:g} to {stop:g} s: {name} is not a clean "
                                  f"{frequency:g} Hz tone ({cause}, limit {limit:g})")
    if third == 0:
        raise DataError(path, f"window {start:g} to {stop:g} s: no third harmonic")

    return first, source_first, 20 * math.log10(third / first)


def amplitude_at(amplitudes, distortions, target, path):
    """Amplitude where HD3 first rises through target, interpolated in log amplitude."""
    order = np.argsort(amplitudes)
    amplitudes = np.asarray(amplitudes)[order]
    distortions = np.asarray(distortions)[order]

    if distortions[0] > target:
        raise DataError(path, f"HD3 is {distortions[0]:.3g} dBc at the smallest level, "
                              f"already above {target:g} dBc")
    for k in range(amplitudes.size - 1):
        low, high = distortions[k], distortions[k + 1]
        if low <= target < high:
            fraction = (target - low) / (high - low)
            x = math.log10(amplitudes[k]) + fraction * math.log10(amplitudes[k + 1] / amplitudes[k])
            return 10 ** x
    raise DataError(path, f"HD3 stays at or below {target:g} dBc up to the largest level "
                          f"({distortions[-1]:.3g} dBc)")


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(path, frequency, windows, target, limit):
    time, (output, source) = read(path, vectors=2)

    result = []
    amplitudes, distortions = [], []
    for k, (start, stop) in enumerate(windows, start=1):
        amplitude, source_amplitude, hd3 = level_figures(
            path, time, output, source, frequency, start, stop, limit)
        result += [
            (f"level{k}_source_mv", source_amplitude * 1e3),
            (f"level{k}_output_mv", amplitude * 1e3),
            (f"level{k}_hd3_dbc",   hd3),
        ]
        amplitudes.append(amplitude)
        distortions.append(hd3)

    result.append(("output_at_hd3_mv", amplitude_at(amplitudes, distortions, target, path) * 1e3))
    return result


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.linearity",
        usage="%(prog)s [DIR] --window START:STOP... [--freq HZ] [--hd3 DBC] "
              "[--max-residual R]",
        description="Print levelK_source_mv, levelK_output_mv (fundamental, peak) and "
                    "levelK_hd3_dbc for each window, and output_at_hd3_mv, the output "
                    "amplitude where HD3 rises through --hd3, from DIR/linearity.txt, "
                    "written by 'wrdata DIR/linearity.txt v(outp,outn) v(emfp,emfn)'.",
        epilog="Each window holds one level of the tone. Both signals are fitted with "
               "the first three harmonics, a constant and a linear drift, weighted by "
               "time step. The levels are taken in order of output amplitude, and HD3 is "
               "interpolated linearly against the logarithm of the amplitude between the "
               "two levels that bracket --hd3. A window outside the data, with fewer than "
               "4 periods or fewer than 10 points a period of the third harmonic, a "
               "residual above --max-residual, or no bracketing pair exits with status 1. "
               "DIR is the run folder, $SIGNOFF_DIR when it is not given. Example: "
               "python3 -m measure.linearity DIR --window 20e-9:60e-9 --window 80e-9:120e-9")
    parser.add_argument("folder", nargs="?", metavar="DIR", help="run folder")
    parser.add_argument("--window", type=window_argument, action="append", required=True,
                        metavar="START:STOP", help="window of one level, in seconds")
    parser.add_argument("--freq", type=float, default=100e6, metavar="HZ",
                        help="tone frequency (default 100e6)")
    parser.add_argument("--hd3", type=float, default=-40.0, metavar="DBC",
                        help="HD3 at which the amplitude is taken (default -40)")
    parser.add_argument("--max-residual", type=float, default=0.1, metavar="R",
                        help="largest fit residual over amplitude (default 0.1)")
    options = parser.parse_args(arguments)
    if len(options.window) < 2:
        parser.error("at least two --window levels are needed")
    if not options.freq > 0:
        parser.error("--freq must be positive")

    def compute():
        folder = run_folder(options.folder)
        return figures(folder / "linearity.txt", options.freq, options.window,
                       options.hd3, options.max_residual)

    run("measure.linearity", compute)


if __name__ == "__main__":
    main()
