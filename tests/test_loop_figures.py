# ---------------------------------------------------------------------------
# test_loop_figures.py    Loop figures on loops of known margin
# ---------------------------------------------------------------------------

from functools import partial
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.loop_figures import main

from tests import cli

ROOT      = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(4, 10, 301)


# ---------------------------------------------------------------------------
# Synthetic loops
# ---------------------------------------------------------------------------

def laplace(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def two_pole(gain, first_hz, second_hz, sign=1.0):
    def loop(f):
        s = laplace(f)
        return sign * gain / ((1 + s / (2 * np.pi * first_hz)) * (1 + s / (2 * np.pi * second_hz)))
    return loop


def coupled(loop, coupling_hz, order):
    def coupled_loop(f):
        s = laplace(f)
        return loop(f) * (s / (s + 2 * np.pi * coupling_hz)) ** order
    return coupled_loop


def resonant(gain, f0, q):
    def loop(f):
        s = laplace(f)
        w0 = 2 * np.pi * f0
        return gain / (1 + s / (q * w0) + (s / w0) ** 2)
    return loop


def write_loop(folder, name, loop, frequency=FREQUENCY):
    value = loop(frequency)
    np.savetxt(folder / f"loop_{name}.txt", np.column_stack([frequency, value.real, value.imag]), fmt="%.8e")


figures = partial(cli.figures, main)
failure = partial(cli.failure, main)


# ---------------------------------------------------------------------------
# Analytic answers
# ---------------------------------------------------------------------------

def analytic_crossings(loop, low=1e4, high=1e10):
    """Each crossing of |L| = 1 as (frequency, margin, falling)."""
    grid = np.logspace(math.log10(low), math.log10(high), 60001)
    level = np.log(np.abs(loop(grid)))
    result = []
    for i in np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]:
        f = brentq(lambda x: math.log(abs(loop(x))), grid[i], grid[i + 1], xtol=1e-3)
        margin = 180 - abs(np.angle(loop(f), deg=True))
        result.append((f, margin, level[i] > 0))
    return result


# ---------------------------------------------------------------------------
# One loop
# ---------------------------------------------------------------------------

def test_two_pole_loop(tmp_path, capsys):
    loop = two_pole(100, 1e6, 100e6)
    write_loop(tmp_path, "differential", loop)
    result = figures([tmp_path, "differential"], capsys)

    [(unity, margin, falling)] = analytic_crossings(loop)
    assert falling
    assert 45 < margin < 60
    assert result["differential_dc_gain_db"] == pytest.approx(20 * math.log10(abs(loop(1e4))), abs=0.01)
    assert result["differential_peak_gain_db"] == pytest.approx(result["differential_dc_gain_db"])
    assert result["differential_unity_mhz"] == pytest.approx(unity / 1e6, rel=0.003)
    assert result["differential_phase_margin_deg"] == pytest.approx(margin, abs=0.2)
    assert result["phase_margin_deg"] == result["differential_phase_margin_deg"]
    assert "common_mode_gain_db" not in result


def test_swapped_feedback_sign_has_no_margin(tmp_path, capsys):
    write_loop(tmp_path, "differential", two_pole(100, 1e6, 250e6, sign=-1.0))
    result = figures([tmp_path, "differential"], capsys)
    assert result["differential_phase_margin_deg"] < 1.0


@pytest.mark.parametrize("order, worst", [(2, "low"), (1, "high")])
def test_coupled_loop_margin_at_both_crossings(tmp_path, capsys, order, worst):
    # Two couplings leave the rising crossing worst, a close second pole the falling one
    second_hz = 3e9 if order == 2 else 150e6
    loop = coupled(two_pole(100, 5e6, second_hz), 2e6, order)
    write_loop(tmp_path, "xcm", loop)
    result = figures([tmp_path, "xcm"], capsys)

    (low, low_margin, low_falling), (high, high_margin, high_falling) = analytic_crossings(loop)
    assert not low_falling and high_falling
    assert (low_margin < high_margin) == (worst == "low")
    assert abs(low_margin - high_margin) > 20
    assert result["xcm_unity_mhz"] == pytest.approx(high / 1e6, rel=0.003)
    assert result["xcm_phase_margin_deg"] == pytest.approx(min(low_margin, high_margin), abs=0.3)
    assert result["xcm_dc_gain_db"] == pytest.approx(20 * math.log10(abs(loop(1e4))), abs=0.01)
    assert result["xcm_dc_gain_db"] < -3


def test_unity_is_the_highest_falling_crossing(tmp_path, capsys):
    # A resonance at 300 MHz lifts |L| back above 1 after the first fall
    def loop(f):
        return two_pole(100, 1e6, 30e9)(f) * resonant(1.0, 300e6, 8)(f)

    frequency = np.logspace(4, 10, 601)
    write_loop(tmp_path, "outcm", loop, frequency)
    result = figures([tmp_path, "outcm"], capsys)

    crossings = analytic_crossings(loop)
    assert len(crossings) == 3
    highest = max(f for f, _, falling in crossings if falling)
    assert highest > 300e6
    assert result["outcm_unity_mhz"] == pytest.approx(highest / 1e6, rel=0.003)
    assert result["outcm_phase_margin_deg"] == pytest.approx(min(m for _, m, _ in crossings), abs=0.5)


def test_loop_below_unity(tmp_path, capsys):
    loop = resonant(0.3, 400e6, 2.0)
    write_loop(tmp_path, "cmpath", loop)
    result = figures([tmp_path, "cmpath", "--cm", "cmpath"], capsys)

    peak = 0.3 * 2.0 / math.sqrt(1 - 1 / (4 * 2.0 ** 2))
    assert "cmpath_unity_mhz" not in result
    assert result["cmpath_phase_margin_deg"] == 180
    assert result["cmpath_peak_gain_db"] == pytest.approx(20 * math.log10(peak), abs=0.02)
    assert result["common_mode_gain_db"] == result["cmpath_peak_gain_db"]


# ---------------------------------------------------------------------------
# Several loops
# ---------------------------------------------------------------------------

DIFFERENTIAL = two_pole(100, 1e6, 250e6)
XCM          = two_pole(30, 5e6, 80e6)
CMPATH       = resonant(0.3, 400e6, 2.0)


@pytest.fixture
def loops(tmp_path):
    """Write three loops and return the analytic margins of the two that cross."""
    write_loop(tmp_path, "differential", DIFFERENTIAL)
    write_loop(tmp_path, "xcm", XCM)
    write_loop(tmp_path, "cmpath", CMPATH)
    return {"differential": analytic_crossings(DIFFERENTIAL)[0][1], "xcm": analytic_crossings(XCM)[0][1]}


@pytest.mark.parametrize("names", [["xcm", "differential", "cmpath"], ["cmpath", "differential", "xcm"]])
def test_phase_margin_is_the_smallest(tmp_path, capsys, loops, names):
    assert loops["xcm"] < loops["differential"] - 10
    result = figures([tmp_path, *names], capsys)
    assert result["phase_margin_deg"] == pytest.approx(loops["xcm"], abs=0.2)


@pytest.mark.parametrize("names", [["xcm", "differential"], ["differential", "xcm"]])
def test_not_pm_leaves_a_loop_out(tmp_path, capsys, loops, names):
    result = figures([tmp_path, *names, "--not-pm", "xcm"], capsys)
    assert result["xcm_phase_margin_deg"] == pytest.approx(loops["xcm"], abs=0.2)
    assert result["phase_margin_deg"] == pytest.approx(loops["differential"], abs=0.2)


def test_cm_takes_the_named_loop(tmp_path, capsys, loops):
    result = figures([tmp_path, "differential", "cmpath", "--cm", "cmpath", "--not-pm", "cmpath"], capsys)
    assert result["common_mode_gain_db"] == result["cmpath_peak_gain_db"]
    assert result["common_mode_gain_db"] < 0 < result["differential_peak_gain_db"]


@pytest.mark.parametrize("arguments, says", [
    (["differential", "--cm", "outcm"],                      "loop 'outcm' is not among the loops named"),
    (["differential", "--not-pm", "differential"],           "every loop is left out of phase_margin_deg"),
    (["differential", "differential"],                       "a loop is named twice"),
])
def test_command_line_mistakes(tmp_path, capsys, loops, arguments, says):
    assert says in failure([tmp_path, *arguments], capsys, status=2)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_loop_file(tmp_path, capsys, loops):
    message = failure([tmp_path, "differential", "outcm"], capsys)
    assert message == f"measure.loop_figures: {tmp_path}/loop_outcm.txt: file not found\n"


def test_unity_crossing_beyond_the_data(tmp_path, capsys):
    write_loop(tmp_path, "differential", two_pole(100, 1e6, 250e6), np.logspace(4, 7.5, 176))
    message = failure([tmp_path, "differential"], capsys)
    assert "loop_differential.txt: |L| is still above 1 at 3.16228e+07 Hz" in message


def test_garbled_loop_file(tmp_path, capsys, loops):
    path = tmp_path / "loop_xcm.txt"
    lines = path.read_text().splitlines()
    tokens = lines[100].split()
    lines[100] = " ".join([tokens[0], "7.2.1", tokens[2]])
    path.write_text("\n".join(lines) + "\n")
    message = failure([tmp_path, "differential", "xcm"], capsys)
    assert message == f"measure.loop_figures: {path}: line 101: '7.2.1' is not a number\n"


# ---------------------------------------------------------------------------
# As a post script
# ---------------------------------------------------------------------------

def test_runs_as_module_from_signoff_dir(tmp_path, loops):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run(
        [sys.executable, "-m", "measure.loop_figures", "differential", "xcm", "cmpath",
         "--cm", "cmpath"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert finished.returncode == 0, finished.stderr
    assert "phase_margin_deg = " in finished.stdout
    assert "common_mode_gain_db = " in finished.stdout
