# ---------------------------------------------------------------------------
# channel.py    small-signal channel model from block figures
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys

import numpy as np
from numpy.polynomial import Polynomial
from scipy.optimize import brentq

from measure.ac_figures import (CODES, GAIN_FREQUENCY, NOMINAL_STEP_DB, PHASE_FREQUENCY,
                                folded_phases_deg, spread_deg)
from measure.wrdata import DataError

WAVELENGTH_M     = 1550e-9
TRIM_MID_CODE    = 32
TRIM_BITS        = 6
TONE_SHARE_V     = 1e-3


class ModelError(Exception):
    """Block figures that cannot make a model."""


# ---------------------------------------------------------------------------
# Block figures
# ---------------------------------------------------------------------------
# Every admittance is per side, the differential current over the
# differential voltage, as g + sC. Port 1 is the block's input, port 2 its
# output: y11 input, y12 reverse, y21 forward, y22 output.

def admittance(figures, key, where):
    try:
        conductance, capacitance = figures[key]
        value = Polynomial([float(conductance), float(capacitance)])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{where}: no [conductance, capacitance] under '{key}'") from None
    if not all(math.isfinite(c) for c in value.coef):
        raise ModelError(f"{where}: '{key}' is not finite")
    return value


class TwoPort:
    def __init__(self, figures, where, names=("input", "reverse", "forward", "output")):
        if not isinstance(figures, dict):
            raise ModelError(f"{where}: not a table of admittances")
        self.y11, self.y12, self.y21, self.y22 = (admittance(figures, name, where)
                                                  for name in names)


def number(figures, key, where):
    try:
        value = float(figures[key])
    except (KeyError, TypeError, ValueError):
        raise ModelError(f"{where}: no number under '{key}'") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{key}' is not finite")
    return value


def high_pass(corner_hz, s):
    tau = 1 / (2 * math.pi * corner_hz)
    return s * tau / (1 + s * tau)


# ---------------------------------------------------------------------------
# Channel
# ---------------------------------------------------------------------------

class Channel:
    """Source, input network, transconductor at one code, load with its loads.

    Nodes are the input i, the gate nets g, X and OUT, with node equations
        (v_i - e) G_s + N11 v_i + N12 v_g                 = 0
        N21 v_i + (N22 + T11) v_g + T12 v_x               = 0
        T21 v_g + (T22 + L11) v_x + L12 v_o               = 0
        L21 v_x + L22 v_o                                 = 0
    so that H = v_o / e = -G_s N21 T21 L21 / D, with
        Y_x = (T22 + L11) L22 - L12 L21
        Y_g = (N22 + T11) Y_x - T12 T21 L22
        D   = (G_s + N11) Y_g - N12 N21 Y_x.
    gm2 (L21) and gm3 (L12) are AC-coupled, with high-pass corners that
    scale them below the fit frequency and leave the poles above it alone.
    """

    def __init__(self, source_ohm, network, transconductor, load, forward, x_load,
                 forward_corner, reverse_corner, fit_frequency):
        self.source = 1 / source_ohm
        self.network = network
        self.gm = transconductor
        self.load = load
        self.forward = forward
        self.x_load = x_load
        self.forward_corner = forward_corner
        self.reverse_corner = reverse_corner
        self.fit_s = 2j * math.pi * fit_frequency

    def denominator(self):
        """D(s) of the docstring, without the coupling of gm2 and gm3."""
        n, t, l = self.network, self.gm, self.load
        y_x = (t.y22 + self.x_load) * l.y22 - l.y12 * self.forward
        y_g = (n.y22 + t.y11) * y_x - t.y12 * t.y21 * l.y22
        return (self.source + n.y11) * y_g - n.y12 * n.y21 * y_x

    def matrix(self, s):
        """Node admittance matrix at each s, with the coupling of gm2 and gm3."""
        n, t, l = self.network, self.gm, self.load
        forward = self.forward(s) * (high_pass(self.forward_corner, s)
                                     / high_pass(self.forward_corner, self.fit_s))
        reverse = l.y12(s) * (high_pass(self.reverse_corner, s)
                              / high_pass(self.reverse_corner, self.fit_s))
        matrix = np.zeros((len(s), 4, 4), dtype=complex)
        matrix[:, 0, 0] = self.source + n.y11(s)
        matrix[:, 0, 1] = n.y12(s)
        matrix[:, 1, 0] = n.y21(s)
        matrix[:, 1, 1] = n.y22(s) + t.y11(s)
        matrix[:, 1, 2] = t.y12(s)
        matrix[:, 2, 1] = t.y21(s)
        matrix[:, 2, 2] = t.y22(s) + self.x_load(s)
        matrix[:, 2, 3] = reverse
        matrix[:, 3, 2] = forward
        matrix[:, 3, 3] = l.y22(s)
        return matrix

    def transfer(self, frequency, node):
        """v_o for a unit current into a node (0 input, 1 gates, 2 X, 3 OUT)."""
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        injected = np.zeros((len(s), 4, 1), dtype=complex)
        injected[:, node, 0] = 1.0
        return np.linalg.solve(self.matrix(s), injected)[:, 3, 0]

    def response(self, frequency):
        """H = v_o / e, the EMF driving the input node through G_s."""
        return self.source * self.transfer(frequency, 0)

    def gain_db(self):
        return 20 * math.log10(abs(self.response(GAIN_FREQUENCY)[0]))

    def phase_deg(self):
        return math.degrees(np.angle(self.response(PHASE_FREQUENCY)[0]))

    def bandwidth_hz(self, highest=100e9):
        """Lowest frequency above the gain frequency where |H| is 3 dB down."""
        threshold = abs(self.response(GAIN_FREQUENCY)[0]) / math.sqrt(2)
        grid = np.geomspace(GAIN_FREQUENCY, highest, 600)
        level = np.abs(self.response(grid))
        fallen = np.nonzero(level < threshold)[0]
        if not fallen.size:
            raise ModelError(f"|H| stays within 3 dB up to {highest:.3g} Hz")
        j = fallen[0]
        return brentq(lambda f: abs(self.response(f)[0]) - threshold, grid[j - 1], grid[j])

    def poles_hz(self):
        """Poles of the lumped network, highest first, as complex frequencies."""
        return sorted(self.denominator().roots() / (2 * math.pi), key=abs, reverse=True)

    def feedback_pair(self):
        """Natural frequency and damping of the X and OUT pole pair.

        The pair is the complex one, or else the two real poles next to the
        highest, whose product then sets the natural frequency. The input pole
        (the highest other) and the coupling pole (the lowest) come with it.
        """
        poles = self.poles_hz()
        if len(poles) < 4:
            raise ModelError(f"{len(poles)} poles in the lumped network, four expected")
        complex_pair = [k for k, p in enumerate(poles) if abs(p.imag) > 1e-9 * abs(p)]
        chosen = complex_pair if len(complex_pair) == 2 else [1, 2]
        pair = [poles[k] for k in chosen]
        others = [abs(p) for k, p in enumerate(poles) if k not in chosen]
        natural = math.sqrt(abs(pair[0] * pair[1]))
        damping = -(pair[0].real + pair[1].real) / (2 * natural)
        return natural, damping, others

    def input_noise(self, frequency, densities):
        """Input-referred noise density of uncorrelated node noise currents.

        densities maps a node number to its current density in A/rtHz.
        """
        output = sum(abs(self.transfer(frequency, node)[0]) ** 2 * density ** 2
                     for node, density in densities.items())
        return math.sqrt(output) / abs(self.response(frequency)[0])

    def output_noise(self, node, density, lowest=1e6, highest=20e9):
        """Integrated output noise of one node's current, taken as white."""
        grid = np.geomspace(lowest, highest, 800)
        level = np.abs(self.transfer(grid, node)) ** 2 * density ** 2
        return math.sqrt(np.trapezoid(level, grid))


# ---------------------------------------------------------------------------
# Model of one corner
# ---------------------------------------------------------------------------

class Model:
    def __init__(self, blocks):
        if not isinstance(blocks, dict):
            raise ModelError("block figures are not a table")
        where = "block figures"
        self.source_ohm = number(blocks, "source_ohm", where)
        fit = number(blocks, "fit_frequency_hz", where)

        codes = blocks.get("transconductor")
        if not isinstance(codes, list) or len(codes) != CODES:
            raise ModelError(f"transconductor: {CODES} codes expected")
        self.codes = [TwoPort(code, f"transconductor code {k}") for k, code in enumerate(codes)]

        load = blocks.get("load")
        if not isinstance(load, dict):
            raise ModelError("load: missing")
        self.load = TwoPort(load, "load", names=("x", "reverse", "forward", "output"))
        self.load_output_dc = number(load, "output_dc", "load")
        self.forward_corner = number(load, "forward_corner", "load")
        self.reverse_corner = number(load, "reverse_corner", "load")
        self.forward_short = admittance(load, "forward_short", "load")
        self.x_short = admittance(load, "x_short", "load")
        if self.load_output_dc <= 0:
            raise ModelError("load: output conductance at DC is not positive")

        ports = ("input", "reverse", "forward", "gate")
        self.network = TwoPort(blocks.get("network"), "network", names=ports)
        self.network_short = TwoPort(blocks.get("network_short"), "network_short", names=ports)

        trim = blocks.get("trim")
        if not isinstance(trim, dict):
            raise ModelError("trim: missing")
        self.trim_zero_ua = number(trim, "code00_ua", "trim")
        weights = trim.get("bit_weights_ua")
        if not isinstance(weights, list) or len(weights) != TRIM_BITS:
            raise ModelError(f"trim: {TRIM_BITS} bit weights expected")
        self.trim_weights_ua = [number({"w": w}, "w", "trim") for w in weights]

        comparator = blocks.get("comparator")
        if not isinstance(comparator, dict):
            raise ModelError("comparator: missing")
        self.comparator_noise_mv = number(comparator, "noise_mv", "comparator")

        noise = blocks.get("noise")
        if not isinstance(noise, dict):
            raise ModelError("noise: missing")
        self.noise_frequency = number(noise, "frequency_hz", "noise")
        self.noise_densities = {node: number(noise, key, "noise")
                                for node, key in ((1, "gate"), (2, "x"), (3, "out"))}
        if min(self.noise_densities.values()) <= 0:
            raise ModelError("noise: a density is not positive")

        self.transistors = blocks.get("channel", {})
        self.fit = fit

        # The block run gives the code's shape, the channel run the span as
        # the amplifier wires the DAC.
        low = number(self.transistors, "trim_low_mv", "channel")
        high = number(self.transistors, "trim_high_mv", "channel")
        block_span = self.block_trim_mv(2 ** TRIM_BITS - 1) - self.block_trim_mv(0)
        if block_span <= 0:
            raise ModelError("trim: the block's full scale is not positive")
        self.trim_scale = (high - low) / block_span

    def channel(self, code, calibrating=False):
        network = self.network_short if calibrating else self.network
        forward = self.forward_short if calibrating else self.load.y21
        x_load = self.x_short if calibrating else self.load.y11
        return Channel(self.source_ohm, network, self.codes[code], self.load, forward, x_load,
                       self.forward_corner, self.reverse_corner, self.fit)

    # per code
    def gains_db(self):
        return np.array([self.channel(code).gain_db() for code in range(CODES)])

    def phases_deg(self):
        """400 MHz phases on one branch around their mean phasor."""
        values = [self.channel(code).response(PHASE_FREQUENCY)[0] for code in range(CODES)]
        try:
            return folded_phases_deg(values, "model")
        except DataError as error:
            raise ModelError(str(error)) from None

    def bandwidths_hz(self):
        return np.array([self.channel(code).bandwidth_hz() for code in range(CODES)])

    # trim
    def trim_current_ua(self, code):
        """Differential current that the DAC delivers into OUT at a code."""
        bits = [(code >> bit) & 1 for bit in range(TRIM_BITS)]
        return self.trim_zero_ua + sum(b * w for b, w in zip(bits, self.trim_weights_ua))

    def block_trim_mv(self, code):
        """Output offset of a code against mid-scale from the block runs, in mV."""
        change_ua = self.trim_current_ua(code) - self.trim_current_ua(TRIM_MID_CODE)
        return change_ua * 1e-3 / self.load_output_dc

    def trim_output_mv(self, code):
        """Output offset that a code adds against mid-scale in the channel, in mV."""
        return self.block_trim_mv(code) * self.trim_scale

    def top_gain(self):
        return abs(self.channel(CODES - 1).response(GAIN_FREQUENCY)[0])

    def input_noise_nv(self):
        """Input-referred noise at the top code, source resistance excluded."""
        top = self.channel(CODES - 1)
        return top.input_noise(self.noise_frequency, self.noise_densities) * 1e9

    def decision_noise_mv(self):
        """Noise that each trim decision sees, comparator and OUT together.

        While calibrating, both shorts are closed, so only the OUT node's own
        noise current reaches the output.
        """
        calibrating = self.channel(CODES - 1, calibrating=True)
        amplifier = calibrating.output_noise(3, self.noise_densities[3]) * 1e3
        return math.hypot(self.comparator_noise_mv, amplifier)

    def leakage(self):
        """Input-referred share of an input tone that reaches OUT while calibrating."""
        calibrating = abs(self.channel(CODES - 1, calibrating=True).response(GAIN_FREQUENCY)[0])
        return calibrating / self.top_gain()


def range_error_nm(phase_deg):
    """Range error of a carrier phase error: delta-r = lambda delta-phi / (4 pi)."""
    return WAVELENGTH_M * math.radians(phase_deg) / (4 * math.pi) * 1e9


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def figures(blocks):
    model = Model(blocks)
    gains = model.gains_db()
    phases = model.phases_deg()
    bandwidths = model.bandwidths_hz()
    top = model.channel(CODES - 1)
    steps = np.diff(gains)
    spread = spread_deg(phases)

    result = []
    transistors = model.transistors
    if "gain_top_db" in transistors:
        measured = number(transistors, "gain_top_db", "channel")
        result.append(("gain_error_db", abs(gains[-1] - measured)))
        result.append(("transistor_gain_top_db", measured))
    else:
        raise ModelError("channel: no transistor gain at the top code to compare with")
    result += [
        ("model_gain_top_db", gains[-1]),
        ("model_gain_bottom_db", gains[0]),
        ("model_step_error_db", float(np.max(np.abs(steps - NOMINAL_STEP_DB)))),
        ("model_bandwidth_min_mhz", float(np.min(bandwidths)) / 1e6),
        ("model_bandwidth_top_mhz", bandwidths[-1] / 1e6),
        ("transistor_bandwidth_top_mhz", number(transistors, "bandwidth_top_mhz", "channel")),
        ("model_phase_spread_deg", spread),
        ("model_phase_top_deg", phases[-1]),
        ("transistor_phase_top_deg", number(transistors, "phase_top_deg", "channel")),
        ("model_range_error_nm", range_error_nm(spread)),
    ]

    natural, damping, others = top.feedback_pair()
    result += [
        ("model_feedback_natural_mhz", natural / 1e6),
        ("model_feedback_damping", damping),
        ("model_input_pole_mhz", max(others) / 1e6),
        ("model_coupling_pole_mhz", min(others) / 1e6),
    ]

    step_mv = model.trim_output_mv(TRIM_MID_CODE + 1)
    gain = model.top_gain()
    leakage = model.leakage()
    result += [
        ("model_trim_step_uv", step_mv / gain * 1e3),
        ("model_trim_range_low_mv", model.trim_output_mv(0) / gain),
        ("model_trim_range_high_mv", model.trim_output_mv(2 ** TRIM_BITS - 1) / gain),
        ("model_trim_scale", model.trim_scale),
        ("model_comparator_noise_mv", model.comparator_noise_mv),
        ("model_decision_noise_mv", model.decision_noise_mv()),
        ("model_noise_nv", model.input_noise_nv()),
        ("model_calibration_leakage_db", 20 * math.log10(leakage)),
        ("model_tolerated_tone_mv", TONE_SHARE_V / leakage * 1e3),
    ]
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.channel",
        usage="%(prog)s BLOCKS_JSON",
        description="Print the channel model's figures at one corner from the block figures "
                    "that measure.blocks writes: gain_error_db (model against transistors at "
                    "the top code, magnitude), gains, bandwidths, phase spread, poles, trim "
                    "step and range, comparator figures and the calibration leakage.")
    parser.add_argument("blocks")
    options = parser.parse_args(arguments)
    try:
        with open(options.blocks) as handle:
            blocks = json.load(handle)
        result = figures(blocks)
        for name, value in result:
            if not math.isfinite(value):
                raise ModelError(f"{name} is not finite")
    except (OSError, json.JSONDecodeError) as error:
        print(f"model.channel: {options.blocks}: {error}", file=sys.stderr)
        return 1
    except ModelError as error:
        print(f"model.channel: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
