# ---------------------------------------------------------------------------
# test_routes.py    gain-window routes on hand-solved block runs
# ---------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from model.routes import Element, LoadRun, Run, RouteError, figures, main
from tests.test_channel_model import coupled_blocks

FREQUENCY  = np.logspace(3, 10, 71)
GM1        = 20e-3
GM2        = 4e-3
GM3        = 1e-3
G_UNITS    = 1.25e-3
G_RESISTOR = 0.5e-3
G_X_LOAD   = 0.25e-3
G_OUT      = 0.5e-3
G_GM2      = 0.25e-3
C_X        = 0.1e-12
C_OUT      = 0.1e-12
C_COUPLING = 4e-12
C_GATES    = 0.4e-12
R_BIAS     = 8.5e3
CORNER     = 1e6


def write_pair(path, first, second):
    rows = [f"{f:.10e} {a.real:.10e} {a.imag:.10e} {f:.10e} {b.real:.10e} {b.imag:.10e}"
            for f, a, b in zip(FREQUENCY, first, second)]
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, x, reverse, output, noise_x=1e-11, noise_out=1e-11):
    """A run folder whose load has flat admittances and gm2 coupled at 1 MHz."""
    folder.mkdir()
    s = 2j * math.pi * FREQUENCY
    flat = np.ones(len(FREQUENCY))
    coupled = s / (2 * math.pi * CORNER) / (1 + s / (2 * math.pi * CORNER))
    write_pair(folder / "load_from_x.txt", x * flat, GM2 * coupled)
    write_pair(folder / "load_from_out.txt", reverse * flat, output + s * C_OUT)
    write_pair(folder / "network_from_input.txt", s * C_COUPLING, -s * C_COUPLING)
    write_pair(folder / "network_from_gate.txt", -s * C_COUPLING, 1 / R_BIAS + s * C_COUPLING)
    (folder / "blocks.log").write_text(f"load_noise_x = {noise_x}\nload_noise_out = {noise_out}\n")
    figures = coupled_blocks()
    for code in figures["transconductor"]:
        code.update({"forward": [-GM1, 0], "input": [0, C_GATES], "output": [G_UNITS, C_X]})
    figures["load"].update({"x": [x, 0], "forward": [GM2, 0], "reverse": [reverse, 0],
                            "output": [output, C_OUT], "forward_corner": CORNER,
                            "reverse_corner": 1.0})
    (folder / "blocks.json").write_text(json.dumps(figures))
    return folder


@pytest.fixture
def run(tmp_path):
    x = G_RESISTOR + G_X_LOAD
    base = LoadRun(write_run(tmp_path / "base", x, -GM3, G_OUT))
    without_gm3 = LoadRun(write_run(tmp_path / "no_gm3", x, 0.0, G_OUT))
    without_resistor = LoadRun(write_run(tmp_path / "no_rx", G_X_LOAD, -GM3, G_OUT))
    without_load = LoadRun(write_run(tmp_path / "no_xload", G_RESISTOR, -GM3, G_OUT))
    with_out_load = LoadRun(write_run(tmp_path / "out_load", x, -GM3, 2 * G_OUT))
    return Run(tmp_path / "base",
               gm3=Element(base, without_gm3, "gm3"),
               x_resistor=Element(base, without_resistor, "x_resistor"),
               x_load=Element(base, without_load, "x_load"),
               out_load=Element(with_out_load, base, "out_load"),
               gm2_output_s=G_GM2)


def closed_form(gm2=GM2, gm3=GM3, g_x=G_UNITS + G_RESISTOR + G_X_LOAD, g_out=G_OUT):
    """LG, the open-loop gain gm1 gm2 / (g_X g_OUT) and the gain over c."""
    return (gm2 * gm3 / (g_x * g_out), GM1 * gm2 / (g_x * g_out),
            GM1 * gm2 / (gm2 * gm3 + g_x * g_out))


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("route, expected", [
    ({}, closed_form()),
    ({"gm3_units": 10}, closed_form(gm3=2 * GM3)),
    ({"forward_factor": 2}, closed_form(gm2=2 * GM2)),
    ({"gm2_output_factor": 0.5}, closed_form(g_out=G_OUT - G_GM2 / 2)),
    ({"x_resistor": 0}, closed_form(g_x=G_UNITS + G_X_LOAD)),
    ({"x_loads": 3, "out_loads": 1}, closed_form(g_x=G_UNITS + G_RESISTOR + 3 * G_X_LOAD,
                                                  g_out=2 * G_OUT)),
])
def test_loop_gain_and_gain_follow_the_route(run, route, expected):
    result = dict(figures(run, route))
    lg, open_loop, gain = expected
    c = result["c"]
    assert c == pytest.approx(C_COUPLING / (C_COUPLING + C_GATES), rel=0.01)
    # gm2 is read at 200 MHz, 1e-5 below its mid-band value for the 1 MHz coupling
    assert result["loop_gain"] == pytest.approx(lg, rel=1e-4)
    assert result["open_loop_gain"] == pytest.approx(c * open_loop, rel=1e-4)
    # the poles near 2 GHz take a little of the mid-band gain at 100 MHz
    assert result["gain_top_db"] == pytest.approx(20 * math.log10(c * gain), abs=0.05)


def test_low_crossing_is_the_coupling_high_pass(run):
    result = dict(figures(run, {}))
    # T = LG s/(s + w_c): |T| = 1 at f_c / sqrt(LG^2 - 1), with 90 degrees plus atan of that
    # ratio of margin
    lg = closed_form()[0]
    ratio = 1 / math.sqrt(lg ** 2 - 1)
    assert result["loop_peak"] == pytest.approx(lg, rel=5e-3)
    assert result["low_unity_mhz"] == pytest.approx(CORNER * ratio / 1e6, rel=0.02)
    assert result["low_margin_deg"] == pytest.approx(90 + math.degrees(math.atan(ratio)), abs=1)


def test_swapped_feedback_sign_fails(run):
    run.load.reverse = -run.load.reverse
    run.elements["gm3"].ports["reverse"] = -run.elements["gm3"].ports["reverse"]
    with pytest.raises(RouteError, match="positive feedback"):
        figures(run, {})


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_unknown_route_setting_fails(run):
    with pytest.raises(RouteError, match="gm4_units"):
        figures(run, {"gm4_units": 6})


def test_negative_route_setting_fails(run):
    with pytest.raises(RouteError, match="x_loads"):
        figures(run, {"x_loads": -1})


def test_route_that_leaves_out_without_conductance_fails(run):
    run.gm2_output = 2 * G_OUT
    with pytest.raises(RouteError, match="OUT"):
        figures(run, {"gm2_output_factor": 0})


def test_missing_sweep_fails(tmp_path):
    folder = write_run(tmp_path / "base", G_RESISTOR, -GM3, G_OUT)
    (folder / "load_from_out.txt").unlink()
    with pytest.raises(RouteError, match="load_from_out.txt"):
        LoadRun(folder)


def test_command_fails_on_garbled_sweep(tmp_path, capsys):
    folder = write_run(tmp_path / "base", G_RESISTOR, -GM3, G_OUT)
    text = (folder / "load_from_x.txt").read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    (folder / "load_from_x.txt").write_text("\n".join(text) + "\n")
    status = main([str(folder), "--without-gm3", str(folder), "--without-x-resistor",
                   str(folder), "--without-x-load", str(folder), "--with-out-load", str(folder),
                   "--gm2-output-ms", "0.25"])
    captured = capsys.readouterr()
    assert status == 1
    assert captured.out == ""
    assert "load_from_x.txt" in captured.err
