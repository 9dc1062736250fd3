# ---------------------------------------------------------------------------
# admittance.py    Gate-net admittance of the array at two codes
# ---------------------------------------------------------------------------

import argparse
import math

import numpy as np

from measure.wrdata import DataError, read, run, run_folder

GATE_NETS = ("gp_n", "gp_p", "gn_n", "gn_p")
CODES     = ("00", "15")
FREQUENCY = 400e6


def admittances(path):
    """Complex admittance of each gate net at 400 MHz, from current and voltage."""
    frequency, vectors = read(path, vectors=2 * len(GATE_NETS), complex_values=True, minimum_rows=1)
    rows = np.nonzero(np.abs(frequency / FREQUENCY - 1) < 1e-6)[0]
    if not rows.size:
        raise DataError(path, f"no point at {FREQUENCY / 1e6:g} MHz")
    row = rows[0]
    result = {}
    for index, net in enumerate(GATE_NETS):
        current, voltage = vectors[2 * index][row], vectors[2 * index + 1][row]
        if voltage == 0:
            raise DataError(path, f"{net} has no voltage at {FREQUENCY / 1e6:g} MHz")
        result[net] = current / voltage
    return result


def figures(folder):
    codes = {code: admittances(folder / f"admittance_code{code}.txt") for code in CODES}
    omega = 2 * math.pi * FREQUENCY
    result = []
    changes = []
    for net in GATE_NETS:
        for code in CODES:
            value = codes[code][net]
            result.append((f"g_us_{net}_code{code}", value.real * 1e6))
            result.append((f"b_us_{net}_code{code}", value.imag * 1e6))
            result.append((f"c_ff_{net}_code{code}", value.imag / omega * 1e15))
        change = codes["15"][net] - codes["00"][net]
        result.append((f"delta_b_us_{net}", change.imag * 1e6))
        result.append((f"delta_c_ff_{net}", change.imag / omega * 1e15))
        changes.append(change.imag / omega * 1e15)
    result.append(("delta_c_worst_ff", max(changes, key=abs)))
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.admittance",
        description="Print the admittance of each gate net of the transconductor at 400 MHz "
                    "at codes 0 and 15, from DIR/admittance_code00.txt and "
                    "DIR/admittance_code15.txt, as conductance and susceptance in uS and "
                    "susceptance as capacitance in fF, with the change from code 0 to code 15.",
        epilog="Each file holds, as wrdata writes them, the current into the array and the "
               "voltage of gp_n, gp_p, gn_n and gn_p in that order. The worst change is the "
               "one of largest magnitude, with its sign. An unreadable file, or one without "
               "a point at 400 MHz, exits with status 1.")
    parser.add_argument("folder", nargs="?", metavar="DIR",
                        help="run folder (default: $SIGNOFF_DIR)")
    options = parser.parse_args(arguments)

    run("measure.admittance", lambda: figures(run_folder(options.folder)))


if __name__ == "__main__":
    main()
