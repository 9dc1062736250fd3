# ---------------------------------------------------------------------------
# test_linearity.py    HD3 and amplitude on synthetic stepped tones
# ---------------------------------------------------------------------------

from functools import partial
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.linearity import main

from tests import cli

TONE     = 100e6
GAIN     = 22.0
CUBIC    = -2.0
LEVELS   = [3e-3, 4.5e-3, 6.75e-3, 10.125e-3, 15.1875e-3]
STEP     = 60e-9
WINDOWS  = [argument for k in range(len(LEVELS))
            for argument in ("--window", f"{k * STEP + 20e-9:g}:{(k + 1) * STEP:g}")]

figures = partial(cli.figures, main)
failure = partial(cli.failure, main)


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def amplifier(emf, cubic=CUBIC):
    """Output of a cubic amplifier for an EMF in volts."""
    linear = GAIN * emf
    return linear + cubic * linear ** 3


def expected(amplitude, cubic=CUBIC):
    """Output fundamental and HD3 in dBc for an EMF amplitude."""
    linear = GAIN * amplitude
    first = abs(linear + 0.75 * cubic * linear ** 3)
    third = abs(0.25 * cubic * linear ** 3)
    return first, 20 * math.log10(third / first)


def write_record(folder, levels=LEVELS, cubic=CUBIC, step=50e-12, stop=None):
    stop = len(levels) * STEP if stop is None else stop
    time = np.arange(0, stop + step / 2, step)
    index = np.minimum((time // STEP).astype(int), len(levels) - 1)
    emf = np.asarray(levels)[index] * np.sin(2 * np.pi * TONE * time)
    output = amplifier(emf, cubic) + 4e-3
    table = np.column_stack([time, output, time, emf])
    np.savetxt(folder / "linearity.txt", table, fmt="%.12e")


def amplitude_at_40dbc(cubic=CUBIC):
    emf = brentq(lambda a: expected(a, cubic)[1] + 40, 1e-4, 20e-3)
    return expected(emf, cubic)[0]


# ---------------------------------------------------------------------------
# Known records
# ---------------------------------------------------------------------------

def test_known_levels(tmp_path, capsys):
    write_record(tmp_path)
    result = figures([tmp_path] + WINDOWS, capsys)
    for k, level in enumerate(LEVELS, start=1):
        first, hd3 = expected(level)
        assert result[f"level{k}_source_mv"] == pytest.approx(level * 1e3, rel=1e-4)
        assert result[f"level{k}_output_mv"] == pytest.approx(first * 1e3, rel=1e-4)
        assert result[f"level{k}_hd3_dbc"] == pytest.approx(hd3, abs=0.01)
    assert result["output_at_hd3_mv"] == pytest.approx(amplitude_at_40dbc() * 1e3, rel=0.01)


def test_expanding_curve_gives_the_same_point(tmp_path, capsys):
    write_record(tmp_path, cubic=-CUBIC)
    result = figures([tmp_path] + WINDOWS, capsys)
    assert result["output_at_hd3_mv"] == pytest.approx(amplitude_at_40dbc(-CUBIC) * 1e3, rel=0.01)


def test_levels_in_falling_order(tmp_path, capsys):
    write_record(tmp_path, levels=LEVELS[::-1])
    result = figures([tmp_path] + WINDOWS, capsys)
    assert result["level1_source_mv"] == pytest.approx(LEVELS[-1] * 1e3, rel=1e-4)
    assert result["output_at_hd3_mv"] == pytest.approx(amplitude_at_40dbc() * 1e3, rel=0.01)


def test_other_target(tmp_path, capsys):
    write_record(tmp_path)
    result = figures([tmp_path, "--hd3", "-34"] + WINDOWS, capsys)
    emf = brentq(lambda a: expected(a)[1] + 34, 1e-4, 20e-3)
    assert result["output_at_hd3_mv"] == pytest.approx(expected(emf)[0] * 1e3, rel=0.01)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    message = failure([tmp_path] + WINDOWS, capsys)
    assert message == f"measure.linearity: {tmp_path}/linearity.txt: file not found\n"


def test_no_crossing(tmp_path, capsys):
    write_record(tmp_path, cubic=CUBIC / 100)
    assert "stays at or below" in failure([tmp_path] + WINDOWS, capsys)


def test_already_above(tmp_path, capsys):
    write_record(tmp_path, cubic=CUBIC * 30)
    assert "already above" in failure([tmp_path] + WINDOWS, capsys)


def test_window_outside_data(tmp_path, capsys):
    write_record(tmp_path, stop=250e-9)
    assert "outside the data" in failure([tmp_path] + WINDOWS, capsys)


def test_coarse_steps(tmp_path, capsys):
    write_record(tmp_path, step=500e-12)
    assert "coarser than 10 points" in failure([tmp_path] + WINDOWS, capsys)


def test_garbled_output(tmp_path, capsys):
    write_record(tmp_path)
    table = np.loadtxt(tmp_path / "linearity.txt")
    table[:, 1] = np.random.default_rng(3).normal(0, 0.1, table.shape[0])
    np.savetxt(tmp_path / "linearity.txt", table, fmt="%.12e")
    assert "not a clean" in failure([tmp_path] + WINDOWS, capsys)
