# ---------------------------------------------------------------------------
# tone.py    Gain and phase of a transient tone by sine fit
# ---------------------------------------------------------------------------

import argparse
import math

import numpy as np

from measure.wrdata import DataError, read, run, split_folder, wrap_deg

MINIMUM_PERIODS           = 4
MINIMUM_POINTS_PER_PERIOD = 10


# ---------------------------------------------------------------------------
# Sine fit
# ---------------------------------------------------------------------------

def fit(time, signal, frequency, drift):
    """Least-squares A sin + B cos + C (+ D t), weighted by time step.

    Returns (amplitude, phase in radians, rms residual). Weighting by the
    local time step keeps the simulator's dense steps around edges from
    dominating the fit.
    """
    weights = np.empty_like(time)
    weights[1:-1] = (time[2:] - time[:-2]) / 2
    weights[0] = (time[1] - time[0]) / 2
    weights[-1] = (time[-1] - time[-2]) / 2

    centred = time - (time[0] + time[-1]) / 2
    omega = 2 * math.pi * frequency
    columns = [np.sin(omega * centred), np.cos(omega * centred), np.ones_like(time)]
    if drift:
        columns.append(centred / (time[-1] - time[0]))
    design = np.column_stack(columns)

    root = np.sqrt(weights)
    coefficients, *_ = np.linalg.lstsq(design * root[:, None], signal * root, rcond=None)
    residual = signal - design @ coefficients
    rms = math.sqrt(np.sum(weights * residual ** 2) / np.sum(weights))

    a, b = coefficients[0], coefficients[1]
    return math.hypot(a, b), math.atan2(b, a), rms


# ---------------------------------------------------------------------------
# One label
# ---------------------------------------------------------------------------

def tone_figures(path, frequency, start, stop, drift, limit):
    """Return (gain_db, phase_deg, fit_residual) of vout against vemf."""
    time, (output, source) = read(path, vectors=2)

    if not start < stop:
        raise DataError(path, f"window start {start:g} s is not before its stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise DataError(
            path,
            f"window {start:g} to {stop:g} s is outside the data ({time[0]:g} to {time[-1]:g} s)")

    inside = (time >= start) & (time <= stop)
    time, output, source = time[inside], output[inside], source[inside]

    period = 1 / frequency
    if time.size < 2 or (time[-1] - time[0]) < MINIMUM_PERIODS * period * (1 - 1e-9):
        periods = (time[-1] - time[0]) / period if time.size >= 2 else 0.0
        raise DataError(
            path,
            f"{periods:.5g} periods of {frequency:g} Hz in the window, "
            f"at least {MINIMUM_PERIODS} needed")
    largest_step = np.max(np.diff(time))
    if largest_step > period / MINIMUM_POINTS_PER_PERIOD:
        raise DataError(
            path,
            f"time step of {largest_step:.3g} s in the window, "
            f"coarser than {MINIMUM_POINTS_PER_PERIOD} points a period")

    figures = {}
    for name, signal in (("output", output), ("source", source)):
        amplitude, phase, rms = fit(time, signal, frequency, drift)
        if amplitude == 0 or rms / amplitude > limit:
            residual = "no tone" if amplitude == 0 else f"residual {rms / amplitude:.3g} of amplitude"
            raise DataError(
                path,
                f"{name} is not a clean {frequency:g} Hz tone ({residual}, limit {limit:g})")
        figures[name] = (amplitude, phase, rms)

    output_amplitude, output_phase, output_rms = figures["output"]
    source_amplitude, source_phase, _ = figures["source"]

    gain = 20 * math.log10(output_amplitude / source_amplitude)
    phase = wrap_deg(math.degrees(output_phase - source_phase))
    return gain, phase, output_rms / output_amplitude


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def parse_label(text, start, stop, parser):
    parts = text.split(":")
    if len(parts) == 1:
        if start is None or stop is None:
            parser.error(f"label '{text}' has no window: give --start and --stop or LABEL:START:STOP")
        return text, start, stop
    if len(parts) == 3 and parts[0]:
        try:
            return parts[0], float(parts[1]), float(parts[2])
        except ValueError:
            pass
    parser.error(f"'{text}' is not LABEL or LABEL:START:STOP")


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.tone",
        usage="%(prog)s [DIR] LABEL[:START:STOP]... [--start S --stop S] [--freq HZ] "
              "[--drift] [--max-residual R]",
        description="Print gain_LABEL_db, phase_LABEL_deg (output relative to source) and "
                    "fit_residual_LABEL (rms residual of the output fit over its amplitude) "
                    "from DIR/tone_LABEL.txt, written by "
                    "'wrdata DIR/tone_LABEL.txt v(outp,outn) v(emfp,emfn)'.",
        epilog="Each signal is fitted with A sin + B cos + C (+ a linear drift with "
               "--drift) at the tone frequency over the window, weighted by time step. "
               "Several labels may share one call. Each label takes the window of "
               "--start and --stop, or its own as LABEL:START:STOP in seconds. A window "
               "outside the data, fewer than 4 periods, fewer than 10 points a period, or "
               "a residual above --max-residual on either signal exits with status 1. DIR "
               "is taken as the run folder when the first argument is a directory, and "
               "$SIGNOFF_DIR otherwise. Example: python3 -m measure.tone DIR "
               "top:1.2e-6:1.4e-6 bottom:2.2e-6:2.4e-6")
    parser.add_argument("items", nargs="+", metavar="LABEL",
                        help="run folder (optional), then LABEL or LABEL:START:STOP")
    parser.add_argument("--freq", type=float, default=100e6, metavar="HZ",
                        help="tone frequency (default 100e6)")
    parser.add_argument("--start", type=float, metavar="S", help="window start in seconds")
    parser.add_argument("--stop", type=float, metavar="S", help="window stop in seconds")
    parser.add_argument("--drift", action="store_true", help="fit a linear drift as well")
    parser.add_argument("--max-residual", type=float, default=0.1, metavar="R",
                        help="largest fit residual over amplitude (default 0.1)")
    options = parser.parse_intermixed_args(arguments)
    if not options.freq > 0:
        parser.error("--freq must be positive")

    def compute():
        folder, texts = split_folder(options.items)
        if not texts:
            parser.error("no label given")
        labels = [parse_label(text, options.start, options.stop, parser) for text in texts]

        result = []
        for label, start, stop in labels:
            gain, phase, residual = tone_figures(
                folder / f"tone_{label}.txt", options.freq, start, stop,
                options.drift, options.max_residual)
            result.append((f"gain_{label}_db", gain))
            result.append((f"phase_{label}_deg", phase))
            result.append((f"fit_residual_{label}", residual))
        return result

    run("measure.tone", compute)


if __name__ == "__main__":
    main()
