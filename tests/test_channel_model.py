# ---------------------------------------------------------------------------
# test_channel_model.py    channel model on hand-solved block figures
# ---------------------------------------------------------------------------

import copy
import json
import math

import pytest

from model import channel
from model.channel import Model, ModelError, main, range_error_nm

GM        = 20e-3
GM2       = 4e-3
GM3       = 1e-3
G_X       = 2e-3
G_OUT     = 0.5e-3
# pole of the output node with the loop closed: (g_X g_OUT + gm2 gm3) / (g_X C_OUT)
POLE_HZ   = 1e9
C_OUT     = (G_X * G_OUT + GM2 * GM3) / (G_X * 2 * math.pi * POLE_HZ)
COUPLING  = 1e3


def blocks(gms=None, c_outs=None):
    """An ideal input coupling, real transconductances and one output pole.

    v_o / e = -(G_m / gm3) LG / (1 + LG) / (1 + s / w_p) with
    LG = gm2 gm3 / (g_X g_OUT) = 4, so the mid-band gain is 16.
    """
    gms = gms or [GM] * channel.CODES
    codes = [{"input": [0, 0], "reverse": [0, 0], "forward": [-gm, 0], "output": [G_X, 0]}
             for gm in gms]
    network = {"input": [COUPLING, 0], "reverse": [-COUPLING, 0], "forward": [-COUPLING, 0],
               "gate": [COUPLING, 0]}
    return {
        "fit_frequency_hz": 200e6,
        "source_ohm": 50.0,
        "channel": {"gain_top_db": 20 * math.log10(16), "bandwidth_top_mhz": 1010,
                    "phase_top_deg": 158.2, "trim_low_mv": -32.0, "trim_high_mv": 31.0},
        "transconductor": codes,
        "load": {"x": [0, 0], "reverse": [-GM3, 0], "forward": [GM2, 0],
                 "output": [G_OUT, c_outs or C_OUT], "output_dc": 1e-3,
                 "forward_corner": 1e-3, "reverse_corner": 1e-3,
                 "x_short": [0, 0], "forward_short": [GM2 / 100, 0]},
        "network": network,
        "network_short": copy.deepcopy(network),
        "trim": {"code00_ua": -31.5, "bit_weights_ua": [2 ** bit for bit in range(6)],
                 "code63_ua": 31.5},
        "comparator": {"noise_mv": 0.0},
        "noise": {"frequency_hz": 200e6, "gate": 1e-30, "x": 1e-30, "out": 1e-30},
    }


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_mid_band_gain_is_the_unit_ratio_times_the_loop_share():
    top = Model(blocks()).channel(channel.CODES - 1)
    # 16 at DC, 0.01 dB lower at 100 MHz for the 1 GHz pole
    expected = 20 * math.log10(16) - 10 * math.log10(1 + 0.1 ** 2)
    assert top.gain_db() == pytest.approx(expected, abs=1e-4)


def test_output_pole_gives_bandwidth_and_phase():
    top = Model(blocks()).channel(channel.CODES - 1)
    # -3 dB below the 100 MHz level: (f / fp)^2 = 2 (1 + 0.01) - 1
    assert top.bandwidth_hz() == pytest.approx(POLE_HZ * math.sqrt(1.02), rel=1e-4)
    # inverting, then one pole at 400 MHz
    assert top.phase_deg() == pytest.approx(180 - math.degrees(math.atan(0.4)), abs=1e-3)


def test_positive_feedback_is_not_mistaken_for_the_loop():
    figures = blocks()
    figures["load"]["reverse"] = [GM3, 0]
    top = Model(figures).channel(channel.CODES - 1)
    # LG = -4 gives 20 * 4/3 at DC and a pole at 0.6 GHz in the right half-plane
    expected = 20 * math.log10(20 * 4 / 3) - 10 * math.log10(1 + (0.1 / 0.6) ** 2)
    assert top.gain_db() == pytest.approx(expected, abs=1e-3)


def test_poles_hold_the_output_pole():
    top = Model(blocks()).channel(channel.CODES - 1)
    poles = top.poles_hz()
    assert any(abs(abs(p) - POLE_HZ) < 1e-3 * POLE_HZ and p.real < 0 for p in poles)


def test_trim_output_is_code_times_step():
    model = Model(blocks())
    # 1 uA a code into 1 mS is 1 mV a code, zero at mid-scale
    assert model.trim_output_mv(32) == pytest.approx(0)
    assert model.trim_output_mv(33) == pytest.approx(1.0)
    assert model.trim_output_mv(0) == pytest.approx(-32.0)


@pytest.mark.parametrize("span", [(-16.0, 15.5), (-64.0, 62.0)])
def test_trim_span_follows_the_channel_run(span):
    # The channel's own span scales every code of the block run's shape
    figures = blocks()
    figures["channel"]["trim_low_mv"], figures["channel"]["trim_high_mv"] = span
    model = Model(figures)
    scale = (span[1] - span[0]) / 63
    assert model.trim_scale == pytest.approx(scale)
    assert model.trim_output_mv(33) == pytest.approx(scale)
    assert model.trim_output_mv(0) == pytest.approx(-32.0 * scale)


def test_channel_run_without_trim_span_fails():
    figures = blocks()
    del figures["channel"]["trim_high_mv"]
    with pytest.raises(ModelError, match="trim_high_mv"):
        Model(figures)


def test_range_error_of_three_degrees():
    # 1550 nm * (3 deg in rad) / (4 pi)
    assert range_error_nm(3.0) == pytest.approx(6.4583, abs=1e-3)
    assert range_error_nm(-3.0) == pytest.approx(-6.4583, abs=1e-3)


# ---------------------------------------------------------------------------
# Worst over codes, both orders
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_lowest_bandwidth_is_picked_in_either_order(order):
    model = Model(blocks())
    for code in range(channel.CODES):
        model.codes[code].y22.coef[1] = 0
    # one code with twice the X capacitance path: put it first or last
    slow = 0 if order == 1 else channel.CODES - 1
    model.load.y22.coef[1] = C_OUT
    figures = blocks()
    figures["transconductor"][slow]["output"] = [G_X, 2 * C_OUT]
    bandwidths = Model(figures).bandwidths_hz()
    assert min(bandwidths) == pytest.approx(bandwidths[slow])
    assert bandwidths[slow] < 0.9 * bandwidths[channel.CODES - 1 - slow]


@pytest.mark.parametrize("order", [1, -1])
def test_phase_spread_takes_the_farthest_code_in_either_order(order):
    figures = blocks()
    odd = 0 if order == 1 else channel.CODES - 1
    figures["transconductor"][odd]["forward"] = [-GM, -2e-13]
    phases = Model(figures).phases_deg()
    distance = abs(phases - phases.mean())
    assert distance.argmax() == odd
    assert distance[odd] > 0.1


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_block_fails():
    figures = blocks()
    del figures["load"]
    with pytest.raises(ModelError, match="load"):
        Model(figures)


def test_garbled_admittance_fails():
    figures = blocks()
    figures["transconductor"][3]["forward"] = ["fast", 0]
    with pytest.raises(ModelError, match="transconductor code 3"):
        Model(figures)


def test_short_code_list_fails():
    figures = blocks()
    figures["transconductor"].pop()
    with pytest.raises(ModelError, match="16 codes"):
        Model(figures)


def coupled_blocks():
    """Coupling capacitors, gate bias and capacitance at X: four poles."""
    figures = blocks()
    coupling = 4e-12
    figures["network"] = {"input": [0, coupling], "reverse": [0, -coupling],
                          "forward": [0, -coupling], "gate": [1 / 8.5e3, coupling]}
    figures["network_short"] = copy.deepcopy(figures["network"])
    for code in figures["transconductor"]:
        code["input"] = [0, 0.4e-12]
        code["output"] = [G_X, 0.5e-12]
    return figures


def test_command_prints_agreement(tmp_path, capsys):
    figures = coupled_blocks()
    model_gain = Model(figures).channel(channel.CODES - 1).gain_db()
    figures["channel"]["gain_top_db"] = model_gain + 0.1
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(figures))
    assert main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_error_db"]) == pytest.approx(0.1, abs=1e-5)
    assert float(printed["model_gain_top_db"]) == pytest.approx(model_gain, abs=1e-4)
    # 1 mV a code at the output over the top-code gain
    gain = 10 ** (model_gain / 20)
    assert float(printed["model_trim_step_uv"]) == pytest.approx(1e3 / gain, rel=1e-4)


def test_command_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text('{"source_ohm": 50, "transconductor": [')
    assert main([str(path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model.channel" in captured.err


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert main([str(tmp_path / "absent.json")]) == 1
    assert capsys.readouterr().out == ""
