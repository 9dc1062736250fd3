# ---------------------------------------------------------------------------
# replay.py    calibration replay over drawn offsets
# ---------------------------------------------------------------------------

import argparse
import json
import math
import os
import sys

import numpy as np

from model.channel import TRIM_BITS, TRIM_MID_CODE, Model, ModelError
from measure.runlog import figure, run_log
from measure.wrdata import DataError

DRAWS          = 10000
SEED           = 20261220
LIMIT_MV       = 2.0
PERCENTILES    = (50, 90, 99, 99.9)


def spread(values, name):
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise ModelError(f"{name}: {values.size} samples, at least 3 needed")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def search(model, output_mv, comparator_mv, noise_mv, generator):
    """Final trim codes of the SAR, MSB first, as rtl/calibration.sv runs it.

    Each decision compares the output offset plus the trim's share with the
    comparator's offset and a fresh sample of the decision noise. A high
    decision clears the bit on trial, because a higher code raises the output
    difference.
    """
    trim = np.full(output_mv.shape, TRIM_MID_CODE, dtype=int)
    trial = TRIM_MID_CODE
    table = np.array([model.trim_output_mv(code) for code in range(2 ** TRIM_BITS)])
    for _ in range(TRIM_BITS):
        sensed = output_mv + table[trim] - comparator_mv
        sensed = sensed + generator.normal(0.0, noise_mv, output_mv.shape)
        decision = sensed > 0
        trim = np.where(decision, trim & ~trial, trim) | (trial >> 1)
        trial >>= 1
    return trim, table


def coverage_sigma(model, mean_mv, sigma_mv):
    """Distance from the mean output offset to the nearer end of the trim's reach.

    A code nulls an offset equal to minus its trim output, so the codes reach
    offsets from -trim(63) to -trim(0).
    """
    lowest = -model.trim_output_mv(2 ** TRIM_BITS - 1)
    highest = -model.trim_output_mv(0)
    nearer = min(mean_mv - lowest, highest - mean_mv)
    return nearer / sigma_mv if sigma_mv > 0 else math.copysign(math.inf, nearer)


def replay(model, output_offsets_mv, comparator_offsets_mv, draws=DRAWS, seed=SEED):
    """Input-referred residual offsets in mV after the trim search."""
    output_mean, output_sigma = spread(output_offsets_mv, "output offsets")
    comparator_mean, comparator_sigma = spread(comparator_offsets_mv, "comparator offsets")
    generator = np.random.default_rng(seed)
    output_mv = generator.normal(output_mean, output_sigma, draws)
    comparator_mv = generator.normal(comparator_mean, comparator_sigma, draws)
    codes, table = search(model, output_mv, comparator_mv, model.decision_noise_mv(), generator)
    residual_mv = (output_mv + table[codes]) / model.top_gain()
    return residual_mv, codes, (output_mean, output_sigma, comparator_mean, comparator_sigma)


def figures(model, output_offsets_mv, comparator_offsets_mv, draws=DRAWS, seed=SEED):
    residual, codes, (output_mean, output_sigma, comparator_mean,
                      comparator_sigma) = replay(model, output_offsets_mv, comparator_offsets_mv,
                                                 draws, seed)
    magnitude = np.abs(residual)
    result = [
        ("draws", draws),
        ("output_offset_mean_mv", output_mean),
        ("output_offset_sigma_mv", output_sigma),
        ("comparator_offset_mean_mv", comparator_mean),
        ("comparator_offset_sigma_mv", comparator_sigma),
        ("decision_noise_mv", model.decision_noise_mv()),
        ("trim_step_uv", (model.trim_output_mv(TRIM_MID_CODE + 1) / model.top_gain()) * 1e3),
        ("trim_coverage_sigma", coverage_sigma(model, output_mean, output_sigma)),
    ]
    for share in PERCENTILES:
        label = f"{share:g}".replace(".", "_")
        result.append((f"residual_p{label}_mv", float(np.percentile(magnitude, share))))
    result += [
        ("residual_max_mv", float(np.max(magnitude))),
        ("residual_over_limit", int(np.count_nonzero(magnitude > LIMIT_MV))),
        ("codes_at_rail", int(np.count_nonzero((codes == 0) | (codes == 2 ** TRIM_BITS - 1)))),
    ]
    return result


def sample_figures(runs, name):
    """One printed figure of each run, named by its folder or its log."""
    return [figure(run_log(run) if os.path.isdir(run) else run, name) for run in runs]


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.replay",
        usage="%(prog)s BLOCKS_JSON --outputs RUN... --comparators RUN...",
        description="Replay the trim search over drawn offsets with the channel model of "
                    "one corner. Output offsets at mid-scale (out_diff_mv of each --outputs "
                    "run) and comparator offsets (--comparator-figure of each --comparators "
                    "run) give the normal spreads that the offsets are drawn from, with a "
                    "fixed seed. Prints the residual offset's percentiles, input-referred, "
                    "and the count above the 2 mV limit.")
    parser.add_argument("blocks")
    parser.add_argument("--outputs", nargs="+", required=True)
    parser.add_argument("--comparators", nargs="+", required=True)
    parser.add_argument("--comparator-figure", default="offset_mv", metavar="NAME",
                        help="figure of the comparator runs that holds the offset (offset_mv)")
    parser.add_argument("--draws", type=int, default=DRAWS)
    options = parser.parse_args(arguments)
    try:
        with open(options.blocks) as handle:
            model = Model(json.load(handle))
        result = figures(model, sample_figures(options.outputs, "out_diff_mv"),
                         sample_figures(options.comparators, options.comparator_figure),
                         options.draws)
    except (OSError, json.JSONDecodeError) as error:
        print(f"model.replay: {options.blocks}: {error}", file=sys.stderr)
        return 1
    except (ModelError, DataError) as error:
        print(f"model.replay: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
