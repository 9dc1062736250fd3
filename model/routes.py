# ---------------------------------------------------------------------------
# routes.py    gain-window routes on the model bench's block runs
# ---------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from measure.blocks import DC_FREQUENCY, FIT_FREQUENCY, lumped
from measure.wrdata import DataError, read, read_text
from model.channel import CODES, GAIN_FREQUENCY, Model, ModelError

GM3_UNITS = 5

# The reference is the load whose block runs the route changes, the one
# before the redesign for the gain range: five gm3 units, one X-load element
# a side, the X resistor, no load at OUT. Capacitances are added per side, in
# farads.
DRAWN = {
    "gm3_units":             GM3_UNITS,
    "x_loads":               1.0,
    "out_loads":             0.0,
    "x_resistor":            1.0,
    "gm2_output_factor":     1.0,
    "forward_factor":        1.0,
    "x_capacitance":         0.0,
    "out_capacitance":       0.0,
    "forward_corner_factor": 1.0,
    "reverse_corner_factor": 1.0,
}


class RouteError(Exception):
    """Runs or a route that cannot give a figure."""


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def sweep_pair(folder, name):
    path = Path(folder) / name
    try:
        frequency, (first, second) = read(path, vectors=2, complex_values=True)
    except DataError as error:
        raise RouteError(str(error)) from None
    return frequency, first, second


def load_noise(folder):
    """Noise current densities of the load into X and OUT, A/rtHz."""
    path = Path(folder) / "blocks.log"
    try:
        text = read_text(path)
    except DataError as error:
        raise RouteError(str(error)) from None
    found = {}
    for name in ("load_noise_x", "load_noise_out"):
        values = [line.split("=")[1] for line in text.splitlines()
                  if line.startswith(f"{name} = ")]
        try:
            found[name] = float(values[-1])
        except (IndexError, ValueError):
            raise RouteError(f"{path}: no line '{name} = number'") from None
    return found["load_noise_x"], found["load_noise_out"]


class LoadRun:
    """The load's admittance sweeps and noise from one block run.

    Ports as in the model: x (X with OUT held), forward (gm2), reverse
    (gm3) and output (OUT with X held), per side.
    """

    def __init__(self, folder):
        frequency, self.x, self.forward = sweep_pair(folder, "load_from_x.txt")
        frequency_out, self.reverse, self.output = sweep_pair(folder, "load_from_out.txt")
        if len(frequency) != len(frequency_out) or not np.allclose(frequency, frequency_out):
            raise RouteError(f"{folder}: the load's two sweeps are on different grids")
        self.frequency = frequency
        self.noise_x, self.noise_out = load_noise(folder)

    def ports(self):
        return {"x": self.x, "forward": self.forward, "reverse": self.reverse,
                "output": self.output}


class Element:
    """A load element's own share: the run with it less the run without it."""

    def __init__(self, with_element, without_element, where):
        if not np.allclose(with_element.frequency, without_element.frequency):
            raise RouteError(f"{where}: the two runs are on different grids")
        self.frequency = with_element.frequency
        with_ports, without_ports = with_element.ports(), without_element.ports()
        self.ports = {name: with_ports[name] - without_ports[name] for name in with_ports}
        self.noise_x_squared = with_element.noise_x ** 2 - without_element.noise_x ** 2
        self.noise_out_squared = with_element.noise_out ** 2 - without_element.noise_out ** 2

    def on(self, frequency, port):
        """The element's admittance at a port, on another frequency grid."""
        x = np.log10(self.frequency)
        y = self.ports[port]
        at = np.log10(np.asarray(frequency, dtype=float))
        if at.min() < x.min() - 1e-9 or at.max() > x.max() + 1e-9:
            raise RouteError("the common-mode grid reaches outside the element's sweep")
        return np.interp(at, x, y.real) + 1j * np.interp(at, x, y.imag)


class Run:
    """One model bench run folder, with the elements that the routes scale."""

    def __init__(self, folder, gm3, x_resistor, x_load, out_load, gm2_output_s):
        self.folder = Path(folder)
        try:
            self.blocks = json.loads((self.folder / "blocks.json").read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise RouteError(f"{self.folder / 'blocks.json'}: {error}") from None
        try:
            Model(self.blocks)
        except ModelError as error:
            raise RouteError(f"{self.folder}: {error}") from None
        self.load = LoadRun(self.folder)
        frequency, self.network_in_in, self.network_gate_in = sweep_pair(
            self.folder, "network_from_input.txt")
        _, self.network_in_gate, self.network_gate_gate = sweep_pair(
            self.folder, "network_from_gate.txt")
        if not np.allclose(frequency, self.load.frequency):
            raise RouteError(f"{self.folder}: the network and load sweeps are on different grids")
        self.frequency = frequency
        self.elements = {"gm3": gm3, "x_resistor": x_resistor, "x_load": x_load,
                         "out_load": out_load}
        for name, element in self.elements.items():
            if not np.allclose(element.frequency, frequency):
                raise RouteError(f"{name}: the element's runs are on another grid")
        if not (math.isfinite(gm2_output_s) and gm2_output_s > 0):
            raise RouteError("gm2's output conductance must be a positive number")
        self.gm2_output = gm2_output_s


# ---------------------------------------------------------------------------
# Route
# ---------------------------------------------------------------------------

def checked_route(route):
    unknown = set(route) - set(DRAWN)
    if unknown:
        raise RouteError(f"unknown route settings: {', '.join(sorted(unknown))}")
    full = dict(DRAWN, **route)
    for name, value in full.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise RouteError(f"route setting {name} = {value!r} is not a number of at least 0")
    for name in ("gm3_units", "forward_factor", "forward_corner_factor", "reverse_corner_factor"):
        if full[name] <= 0:
            raise RouteError(f"route setting {name} must be above 0")
    return full


def high_pass(frequency, corner):
    ratio = 1j * np.asarray(frequency) / corner
    return ratio / (1 + ratio)


def changes(route):
    """Weights of each element's share that the route adds, per port."""
    gm3 = route["gm3_units"] / GM3_UNITS - 1
    return {
        "x":      [("gm3", gm3), ("x_load", route["x_loads"] - 1),
                   ("x_resistor", route["x_resistor"] - 1)],
        "output": [("gm3", gm3), ("out_load", route["out_loads"])],
        "reverse": [("gm3", gm3)],
    }


def load_sweeps(run, route):
    """The load's sweeps under a route, with the coupling corners moved."""
    ports = {name: value.copy() for name, value in run.load.ports().items()}
    for port, terms in changes(route).items():
        for element, weight in terms:
            ports[port] = ports[port] + weight * run.elements[element].ports[port]
    f = run.frequency
    s = 2j * math.pi * f
    ports["output"] = ports["output"] - (1 - route["gm2_output_factor"]) * run.gm2_output
    ports["output"] = ports["output"] + s * route["out_capacitance"]
    ports["x"] = ports["x"] + s * route["x_capacitance"]
    ports["forward"] = ports["forward"] * route["forward_factor"]

    for port, key in (("forward", "forward_corner"), ("reverse", "reverse_corner")):
        corner = run.blocks["load"][key]
        moved = corner * route[f"{key}_factor"]
        ports[port] = ports[port] * high_pass(f, moved) / high_pass(f, corner)
    return ports


def blocks_under(run, route):
    """Lumped block figures under a route, for the channel model."""
    route = checked_route(route)
    ports = load_sweeps(run, route)
    blocks = json.loads(json.dumps(run.blocks))
    load = blocks["load"]
    for name in ("x", "forward", "reverse", "output"):
        load[name] = lumped(run.frequency, ports[name], path=name)
    load["output_dc"] = lumped(run.frequency, ports["output"], at=DC_FREQUENCY, path="output")[0]
    load["forward_corner"] *= route["forward_corner_factor"]
    load["reverse_corner"] *= route["reverse_corner_factor"]
    units = blocks["transconductor"][CODES - 1]["output"][0]
    if load["x"][0] + units <= 0 or load["output"][0] <= 0:
        raise RouteError("the route leaves X or OUT without a positive conductance")
    if load["output_dc"] <= 0:
        raise RouteError("the route leaves OUT without a positive conductance at DC")

    noise = blocks["noise"]
    x_squared = noise["x"] ** 2
    out_squared = noise["out"] ** 2
    for port, terms in changes(route).items():
        for element, weight in terms:
            if port == "x":
                x_squared += weight * run.elements[element].noise_x_squared
            if port == "output":
                out_squared += weight * run.elements[element].noise_out_squared
    if x_squared <= 0 or out_squared <= 0:
        raise RouteError("the route leaves a noise density that is not positive")
    noise["x"], noise["out"] = math.sqrt(x_squared), math.sqrt(out_squared)
    return blocks, ports


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def gate_share(channel):
    """Input coupling divider c: gate-net voltage over the source EMF at 100 MHz."""
    s = np.array([2j * math.pi * GAIN_FREQUENCY])
    injected = np.zeros((1, 4, 1), dtype=complex)
    injected[0, 0, 0] = 1.0
    solved = np.linalg.solve(channel.matrix(s), injected)
    return abs(channel.source * solved[0, 1, 0])


def loop_gain(run, ports):
    """Return ratio of gm3 on the sampled sweeps: det(M)/det(M with gm3 zeroed) - 1."""
    f = run.frequency
    s = 2j * math.pi * f
    top = run.blocks["transconductor"][CODES - 1]

    def array(name):
        conductance, capacitance = top[name]
        return conductance + s * capacitance

    matrix = np.zeros((len(f), 4, 4), dtype=complex)
    matrix[:, 0, 0] = 1 / run.blocks["source_ohm"] + run.network_in_in
    matrix[:, 0, 1] = run.network_in_gate
    matrix[:, 1, 0] = run.network_gate_in
    matrix[:, 1, 1] = run.network_gate_gate + array("input")
    matrix[:, 1, 2] = array("reverse")
    matrix[:, 2, 1] = array("forward")
    matrix[:, 2, 2] = array("output") + ports["x"]
    matrix[:, 2, 3] = ports["reverse"]
    matrix[:, 3, 2] = ports["forward"]
    matrix[:, 3, 3] = ports["output"]
    opened = matrix.copy()
    opened[:, 2, 3] = 0
    return np.linalg.det(matrix) / np.linalg.det(opened) - 1


def crossings(frequency, loop):
    """Each frequency where |T| crosses 1, with 180 degrees less |phase| there."""
    level = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    x = np.log10(frequency)
    found = []
    for i in np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]:
        fraction = level[i] / (level[i] - level[i + 1])
        angle = phase[i] + fraction * (phase[i + 1] - phase[i])
        wrapped = (angle + 180) % 360 - 180
        found.append((10 ** (x[i] + fraction * (x[i + 1] - x[i])), 180 - abs(wrapped)))
    return found


def common_mode_path(run, route, path):
    """Peak of the gm3-gm2 common-mode loop under a route and its change, in dB.

    path holds the amplifier's common-mode admittances of X and OUT (y11,
    y21, y12, y22) with every loop closed. The route's elements are added
    as their differential shares, because each is a single-ended element on
    its own side, except the X resistor, which carries no common mode.
    """
    try:
        frequency, (y11, y21, y12, y22) = read(path, vectors=4, complex_values=True)
    except DataError as error:
        raise RouteError(str(error)) from None

    def peak(route):
        gm3 = route["gm3_units"] / GM3_UNITS
        x_part = run.elements["gm3"].on(frequency, "x") * (gm3 - 1)
        x_part = x_part + run.elements["x_load"].on(frequency, "x") * (route["x_loads"] - 1)
        out_part = run.elements["gm3"].on(frequency, "output") * (gm3 - 1)
        out_part = out_part + run.elements["out_load"].on(frequency, "output") * route["out_loads"]
        out_part = out_part - (1 - route["gm2_output_factor"]) * run.gm2_output
        s = 2j * math.pi * frequency
        x_part = x_part + s * route["x_capacitance"]
        out_part = out_part + s * route["out_capacitance"]
        loop = -(y12 * gm3) * (y21 * route["forward_factor"]) / ((y11 + x_part) * (y22 + out_part))
        return float(20 * np.log10(np.max(np.abs(loop))))

    changed = peak(checked_route(route))
    return changed, changed - peak(DRAWN)


def at_fit(pair):
    conductance, capacitance = pair
    return abs(complex(conductance, 2 * math.pi * FIT_FREQUENCY * capacitance))


def figures(run, route, common_mode=None):
    route = checked_route(route)
    blocks, ports = blocks_under(run, route)
    try:
        model = Model(blocks)
        top = model.channel(CODES - 1)
        gain = top.gain_db()
        bandwidth = min(model.bandwidths_hz())
        natural, damping, _ = top.feedback_pair()
        noise = model.input_noise_nv()
    except ModelError as error:
        raise RouteError(str(error)) from None

    load = blocks["load"]
    code = blocks["transconductor"][CODES - 1]
    c = gate_share(top)
    s = 2j * math.pi * GAIN_FREQUENCY
    gm1 = abs(code["forward"][0] + s * code["forward"][1])
    gm2 = at_fit(load["forward"])
    gm3 = at_fit(load["reverse"])
    g_x = code["output"][0] + load["x"][0]
    g_out = load["output"][0]
    lg = gm2 * gm3 / (g_x * g_out)

    loop = loop_gain(run, ports)
    if np.real(loop[np.argmax(np.abs(loop))]) < 0:
        raise RouteError("the loop's peak lies in positive feedback")
    unity = crossings(run.frequency, loop)
    result = [
        ("gain_top_db", gain),
        ("c", c),
        ("gm1_ms", gm1 * 1e3),
        ("gm2_ms", gm2 * 1e3),
        ("gm3_ms", gm3 * 1e3),
        ("g_x_ms", g_x * 1e3),
        ("g_out_ms", g_out * 1e3),
        ("k_db", 20 * math.log10(c * gm1 / gm3)),
        ("loop_gain", lg),
        ("loop_share_db", 20 * math.log10(lg / (1 + lg))),
        ("open_loop_gain", c * gm1 * gm2 / (g_x * g_out)),
        ("loop_peak", float(np.max(np.abs(loop)))),
    ]
    if len(unity) == 2:
        (low, low_margin), (high, high_margin) = unity
        result += [("low_unity_mhz", low / 1e6), ("low_margin_deg", low_margin),
                   ("high_unity_mhz", high / 1e6), ("high_margin_deg", high_margin)]
    elif unity:
        raise RouteError(f"|T| crosses 1 {len(unity)} times, twice expected")
    result += [
        ("bandwidth_min_mhz", bandwidth / 1e6),
        ("natural_mhz", natural / 1e6),
        ("damping", damping),
        ("noise_nv", noise),
    ]
    if common_mode is not None:
        path, change = common_mode_path(run, route, common_mode)
        result += [("common_mode_path_db", path), ("common_mode_path_change_db", change)]
    return result


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m model.routes",
        description="Print the channel model's top-code figures at one corner for a changed "
                    "load: gain, c, gm1 to gm3, g_X, g_OUT, K, LG and its share, the open-loop "
                    "gain, the peak and both unity crossings of the differential loop, the "
                    "lowest bandwidth, the feedback pair, the input noise and, with a "
                    "common-mode admittance file, the gm3-gm2 common-mode path. Each element "
                    "is the difference of two block runs of the model bench's load deck.")
    parser.add_argument("run", help="model bench run folder (blocks.json and the sweeps)")
    parser.add_argument("--without-gm3", required=True, help="load run without gm3")
    parser.add_argument("--without-x-resistor", required=True, help="load run without it")
    parser.add_argument("--without-x-load", required=True, help="load run without the X loads")
    parser.add_argument("--with-out-load", required=True,
                        help="load run with one X-load element on each OUT node")
    parser.add_argument("--gm2-output-ms", required=True, type=float,
                        help="gm2's output conductance per side")
    parser.add_argument("--common-mode", help="common-mode admittances of X and OUT")
    parser.add_argument("--route", default="{}",
                        help="JSON settings against the drawn load, e.g. '{\"gm3_units\": 6.5}'")
    options = parser.parse_args(arguments)
    try:
        try:
            route = json.loads(options.route)
        except json.JSONDecodeError as error:
            raise RouteError(f"route: {error}") from None
        if not isinstance(route, dict):
            raise RouteError("route: not a table of settings")
        base = LoadRun(options.run)
        run = Run(options.run,
                  gm3=Element(base, LoadRun(options.without_gm3), "gm3"),
                  x_resistor=Element(base, LoadRun(options.without_x_resistor), "x_resistor"),
                  x_load=Element(base, LoadRun(options.without_x_load), "x_load"),
                  out_load=Element(LoadRun(options.with_out_load), base, "out_load"),
                  gm2_output_s=options.gm2_output_ms * 1e-3)
        result = figures(run, route, options.common_mode)
        for name, value in result:
            if not math.isfinite(value):
                raise RouteError(f"{name} is not finite")
    except RouteError as error:
        print(f"model.routes: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
