# ---------------------------------------------------------------------------
# common_mode.py    X and OUT common-mode error of mismatch samples
# ---------------------------------------------------------------------------

import argparse
from pathlib import Path

from measure.runlog import figure, run_log
from measure.wrdata import run

NODES = ("x_cm", "out_cm")


def errors(nominal, samples):
    """Nominal levels, then each sample's error against them in mV."""
    reference = {node: figure(run_log(nominal), node) for node in NODES}
    result = [(f"{node}_nominal_v", reference[node]) for node in NODES]

    worst = 0.0
    for folder in samples:
        label = Path(folder).name
        for node in NODES:
            error = (figure(run_log(folder), node) - reference[node]) * 1e3
            result.append((f"{label}_{node}_error_mv", error))
            worst = max(worst, abs(error))
    result.append(("worst_cm_error_mv", worst))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.common_mode",
        usage="%(prog)s NOMINAL SAMPLE...",
        description="Print x_cm_nominal_v and out_cm_nominal_v from NOMINAL/run.log, then "
                    "LABEL_x_cm_error_mv and LABEL_out_cm_error_mv for each SAMPLE folder "
                    "(LABEL is the folder's name) and worst_cm_error_mv, the largest "
                    "magnitude of them.",
        epilog="Every run.log must print 'x_cm = V' and 'out_cm = V', as "
               "benches/common_mode_dc.sp does. A missing folder, log or figure exits "
               "with status 1.")
    parser.add_argument("nominal", metavar="NOMINAL", help="run folder without mismatch")
    parser.add_argument("samples", nargs="+", metavar="SAMPLE", help="run folders of samples")
    options = parser.parse_args(arguments)

    run("measure.common_mode", lambda: errors(options.nominal, options.samples))


if __name__ == "__main__":
    main()
