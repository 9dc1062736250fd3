# ---------------------------------------------------------------------------
# blocks.py    block figures of the model bench's runs
# ---------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from measure import ac_figures
from measure.wrdata import DataError, Response, read, read_text

CODES          = 16
# Admittances are read at 200 MHz, between the gain and phase frequencies, a
# point of both sweeps' grids. At 100 MHz the excess phase of the extracted
# array's transconductances is missed and the model's bandwidth reads 12 %
# low.
FIT_FREQUENCY  = 10 ** 8.3
DC_FREQUENCY   = 1e3


# ---------------------------------------------------------------------------
# Admittances
# ---------------------------------------------------------------------------

def lumped(frequency, admittance, at=FIT_FREQUENCY, path="admittance"):
    """Conductance and capacitance, g + jwC, read at one frequency."""
    frequency = np.asarray(frequency)
    hits = np.nonzero(np.isclose(frequency, at, rtol=1e-6))[0]
    if not hits.size:
        raise DataError(path, f"no point at {at:.6g} Hz")
    value = admittance[hits[0]]
    return [float(value.real), float(value.imag / (2 * math.pi * at))]


def high_pass_corner(frequency, admittance, path):
    """Frequency where |Y| falls 3 dB below its level at the fit frequency."""
    level = np.abs(admittance)
    reference = level[np.nonzero(np.isclose(frequency, FIT_FREQUENCY, rtol=1e-6))[0]]
    if not reference.size:
        raise DataError(path, f"no point at {FIT_FREQUENCY:.6g} Hz")
    threshold = reference[0] / math.sqrt(2)
    below = np.nonzero((level < threshold) & (frequency < FIT_FREQUENCY))[0]
    if not below.size:
        raise DataError(path, "no high-pass corner below the fit frequency")
    j = below[-1]
    x = np.log10(frequency)
    fraction = (threshold - level[j]) / (level[j + 1] - level[j])
    return float(10 ** (x[j] + fraction * (x[j + 1] - x[j])))


def pair(folder, name):
    path = folder / name
    frequency, (first, second) = read(path, vectors=2, complex_values=True)
    return path, frequency, first, second


def transconductor(folder):
    """Two-port admittances of the array at every code."""
    codes = []
    for code in range(CODES):
        path, frequency, gate_gate, x_gate = pair(folder, f"transconductor_gate_code{code:02d}.txt")
        _, frequency_x, gate_x, x_x = pair(folder, f"transconductor_x_code{code:02d}.txt")
        codes.append({
            "input":   lumped(frequency, gate_gate, path=path),
            "reverse": lumped(frequency_x, gate_x, path=path),
            "forward": lumped(frequency, x_gate, path=path),
            "output":  lumped(frequency_x, x_x, path=path),
        })
    return codes


def load(folder):
    path, frequency, x_x, out_x = pair(folder, "load_from_x.txt")
    path_out, frequency_out, x_out, out_out = pair(folder, "load_from_out.txt")
    path_short, frequency_short, x_x_short, out_x_short = pair(folder, "load_short_from_x.txt")
    return {
        "x":                lumped(frequency, x_x, path=path),
        "forward":          lumped(frequency, out_x, path=path),
        "reverse":          lumped(frequency_out, x_out, path=path_out),
        "output":           lumped(frequency_out, out_out, path=path_out),
        "output_dc":        lumped(frequency_out, out_out, at=DC_FREQUENCY, path=path_out)[0],
        "forward_corner":   high_pass_corner(frequency, out_x, path),
        "reverse_corner":   high_pass_corner(frequency_out, x_out, path_out),
        "x_short":          lumped(frequency_short, x_x_short, path=path_short),
        "forward_short":    lumped(frequency_short, out_x_short, path=path_short),
    }


def network(folder, prefix):
    path, frequency, in_in, gate_in = pair(folder, f"{prefix}from_input.txt")
    path_gate, frequency_gate, in_gate, gate_gate = pair(folder, f"{prefix}from_gate.txt")
    return {
        "input":   lumped(frequency, in_in, path=path),
        "forward": lumped(frequency, gate_in, path=path),
        "reverse": lumped(frequency_gate, in_gate, path=path_gate),
        "gate":    lumped(frequency_gate, gate_gate, path=path_gate),
    }


# ---------------------------------------------------------------------------
# Printed figures
# ---------------------------------------------------------------------------

def printed(path, names):
    """Figures that a run log prints as 'name = number'."""
    text = read_text(path)
    found = {}
    for name in names:
        matches = re.findall(rf"^{name} = (\S+)$", text, flags=re.MULTILINE)
        if not matches:
            raise DataError(path, f"no line '{name} = number'")
        try:
            value = float(matches[-1])
        except ValueError:
            raise DataError(path, f"'{name} = {matches[-1]}' is not a number") from None
        if not math.isfinite(value):
            raise DataError(path, f"'{name}' is not finite")
        found[name] = value
    return found


def trim(folder):
    names = ["trim_code00_ua"] + [f"trim_bit{bit}_ua" for bit in range(6)] + ["trim_code63_ua"]
    values = printed(folder / "blocks.log", names)
    zero = values["trim_code00_ua"]
    return {
        "code00_ua": zero,
        "bit_weights_ua": [values[f"trim_bit{bit}_ua"] - zero for bit in range(6)],
        "code63_ua": values["trim_code63_ua"],
    }


def noise(folder):
    """Noise current densities into held nodes at 200 MHz, A/rtHz differential."""
    values = printed(folder / "blocks.log", ["load_noise_x", "load_noise_out", "network_noise_gate"])
    values.update(printed(folder / "transconductor.log", ["transconductor_noise_x"]))
    for name, value in values.items():
        if value <= 0:
            raise DataError(folder, f"{name} = {value} is not a positive density")
    return {
        "frequency_hz": 200e6,
        "gate": values["network_noise_gate"],
        "x": math.hypot(values["transconductor_noise_x"], values["load_noise_x"]),
        "out": values["load_noise_out"],
    }


def comparator(folder):
    values = printed(folder / "comparator.log", ["comparator_noise_mv"])
    return {"noise_mv": values["comparator_noise_mv"]}


def channel(folder):
    """The transistors' own figures at the top code, for comparison."""
    response = Response(folder / "channel_ac.txt")
    phase = math.degrees(np.angle(response.at(ac_figures.PHASE_FREQUENCY)))
    trim = printed(folder / "channel.log", ["channel_trim_low_mv", "channel_trim_high_mv"])
    return {
        "gain_top_db": ac_figures.gain_db(response),
        "bandwidth_top_mhz": ac_figures.bandwidth(response) / 1e6,
        "phase_top_deg": phase,
        "trim_low_mv": trim["channel_trim_low_mv"],
        "trim_high_mv": trim["channel_trim_high_mv"],
    }


def figures(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise DataError(folder, "run folder is not a directory")
    return {
        "fit_frequency_hz": FIT_FREQUENCY,
        "source_ohm": 50.0,
        "channel": channel(folder),
        "transconductor": transconductor(folder),
        "load": load(folder),
        "network": network(folder, "network_"),
        "network_short": network(folder, "network_short_"),
        "trim": trim(folder),
        "comparator": comparator(folder),
        "noise": noise(folder),
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.blocks",
        usage="%(prog)s DIR",
        description="Print, as JSON, the block figures of a model bench run folder: "
                    "two-port admittances per side (differential current over differential "
                    "voltage) as [conductance S, capacitance F] at 200 MHz, the trim DAC's "
                    "currents, the comparator's offset and noise, the noise currents into the "
                    "gate nets, X and OUT at 200 MHz, and the transistors' own "
                    "top-code gain, bandwidth and phase.")
    parser.add_argument("folder")
    options = parser.parse_args(arguments)
    try:
        result = figures(options.folder)
    except DataError as error:
        print(f"measure.blocks: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
