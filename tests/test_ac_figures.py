# ---------------------------------------------------------------------------
# test_ac_figures.py    AC figures on synthetic second-order channels
# ---------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.ac_figures import main

ROOT           = Path(__file__).resolve().parents[1]
FREQUENCY      = np.logspace(7, 10, 121)
NOMINAL_STEP   = 26.02 / 15
BOTTOM_GAIN_DB = 0.8


# ---------------------------------------------------------------------------
# Synthetic channel
# ---------------------------------------------------------------------------

class Code:
    """H = G e^(j theta) / (1 + s/(Q w0) + s^2/w0^2), optionally AC-coupled."""

    def __init__(self, gain_db, f0=1.3e9, q=0.6, rotation_deg=0.0, coupling_hz=None):
        self.gain_db = gain_db
        self.f0 = f0
        self.q = q
        self.rotation_deg = rotation_deg
        self.coupling_hz = coupling_hz

    def __call__(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        w0 = 2 * np.pi * self.f0
        h = 10 ** (self.gain_db / 20) / (1 + s / (self.q * w0) + (s / w0) ** 2)
        if self.coupling_hz is not None:
            h = h * s / (s + 2 * np.pi * self.coupling_hz)
        return h * np.exp(1j * np.radians(self.rotation_deg))


def channel(**changes):
    codes = [Code(BOTTOM_GAIN_DB + k * NOMINAL_STEP, f0=1.3e9 * (1 + 0.004 * k)) for k in range(16)]
    for code, code_changes in changes.items():
        for key, value in code_changes.items():
            setattr(codes[int(code[4:])], key, value)
    return codes


def write_channel(folder, codes, frequency=FREQUENCY):
    for k, code in enumerate(codes):
        h = code(frequency)
        table = np.column_stack([frequency, h.real, h.imag])
        np.savetxt(folder / f"ac_code{k:02d}.txt", table, fmt="%.8e")


def figures(folder, capsys):
    main([str(folder)])
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def failure(folder, capsys):
    with pytest.raises(SystemExit) as exit_info:
        main([str(folder)])
    assert exit_info.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.count("\n") == 1
    return captured.err


# ---------------------------------------------------------------------------
# Analytic answers
# ---------------------------------------------------------------------------

def gain_db(code):
    return 20 * math.log10(abs(code(1e8)))


def bandwidth_hz(code):
    target = abs(code(1e8)) * 10 ** (-3 / 20)
    grid = np.logspace(8, 10, 20001)
    below = np.nonzero(np.abs(code(grid)) <= target)[0][0]
    return brentq(lambda f: abs(code(f)) - target, grid[below - 1], grid[below], xtol=1.0)


def phases_deg(codes):
    """Phases at 400 MHz on the branch nearest the first code."""
    angles = np.array([np.angle(code(4e8), deg=True) for code in codes])
    return angles[0] + (angles - angles[0] + 180) % 360 - 180


# ---------------------------------------------------------------------------
# Known channel
# ---------------------------------------------------------------------------

def test_known_channel(tmp_path, capsys):
    codes = channel()
    write_channel(tmp_path, codes)
    result = figures(tmp_path, capsys)

    gains = np.array([gain_db(code) for code in codes])
    bandwidths = np.array([bandwidth_hz(code) for code in codes]) / 1e6
    phases = phases_deg(codes)

    assert result["gain_top_db"] == pytest.approx(gains[15], abs=0.005)
    assert result["gain_bottom_db"] == pytest.approx(gains[0], abs=0.005)
    assert result["bandwidth_min_mhz"] == pytest.approx(bandwidths.min(), rel=0.003)
    assert result["phase_spread_deg"] == pytest.approx(np.max(np.abs(phases - phases.mean())), abs=0.02)
    assert result["step_error_db"] == pytest.approx(np.max(np.abs(np.diff(gains) - NOMINAL_STEP)), abs=0.005)
    for k in range(16):
        assert result[f"gain_db_code{k:02d}"] == pytest.approx(gains[k], abs=0.005)
        assert result[f"phase_deg_code{k:02d}"] == pytest.approx(phases[k], abs=0.05)
        assert result[f"bandwidth_mhz_code{k:02d}"] == pytest.approx(bandwidths[k], rel=0.003)


def test_gain_is_the_level_at_100_mhz(tmp_path, capsys):
    codes = channel(code15={"gain_db": 26.3}, code00={"gain_db": 0.4, "f0": 0.4e9, "q": 0.5})
    write_channel(tmp_path, codes)
    result = figures(tmp_path, capsys)
    assert result["gain_top_db"] == pytest.approx(gain_db(codes[15]), abs=0.005)
    assert result["gain_bottom_db"] == pytest.approx(gain_db(codes[0]), abs=0.005)
    assert result["gain_bottom_db"] < 0.4 - 0.2


# ---------------------------------------------------------------------------
# Worst code first and last
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slow", ["code00", "code15"])
def test_bandwidth_takes_the_slowest_code(tmp_path, capsys, slow):
    codes = channel(**{slow: {"f0": 0.75e9}})
    write_channel(tmp_path, codes)
    result = figures(tmp_path, capsys)
    assert result["bandwidth_min_mhz"] == pytest.approx(bandwidth_hz(codes[int(slow[4:])]) / 1e6, rel=0.003)


def test_bandwidth_is_taken_above_100_mhz(tmp_path, capsys):
    # Coupling at 30 MHz puts the low end more than 3 dB down, and Q = 1.2 peaks before the roll-off
    codes = channel(**{f"code{k:02d}": {"coupling_hz": 30e6, "q": 1.2} for k in range(16)})
    write_channel(tmp_path, codes)
    result = figures(tmp_path, capsys)
    expected = bandwidth_hz(codes[0]) / 1e6
    assert expected > 1500
    assert result["bandwidth_mhz_code00"] == pytest.approx(expected, rel=0.003)


@pytest.mark.parametrize("outlier", ["code00", "code15"])
@pytest.mark.parametrize("rotation", [2.0, -2.0])
def test_phase_spread_takes_the_farthest_code(tmp_path, capsys, outlier, rotation):
    codes = [Code(BOTTOM_GAIN_DB + k * NOMINAL_STEP) for k in range(16)]
    codes[int(outlier[4:])].rotation_deg = rotation
    codes[7].rotation_deg = 0.5 * rotation
    write_channel(tmp_path, codes)
    result = figures(tmp_path, capsys)
    mean = (rotation + 0.5 * rotation) / 16
    assert result["phase_spread_deg"] == pytest.approx(abs(rotation - mean), abs=0.01)


@pytest.mark.parametrize("moved, change", [(0, -0.4), (15, 0.4)])
def test_step_error_takes_the_worst_step(tmp_path, capsys, moved, change):
    codes = [Code(k * NOMINAL_STEP) for k in range(16)]
    codes[7].gain_db += 0.1
    codes[moved].gain_db += change
    write_channel(tmp_path, codes)
    result = figures(tmp_path, capsys)
    assert result["step_error_db"] == pytest.approx(0.4, abs=0.002)


# ---------------------------------------------------------------------------
# Sign and wrapping
# ---------------------------------------------------------------------------

def test_inverting_codes_straddling_180_degrees(tmp_path, capsys):
    base = np.angle(Code(0.0)(4e8), deg=True)
    rotations = [180 - base + (1.0 if k % 2 else -1.0) for k in range(16)]
    codes = [Code(BOTTOM_GAIN_DB + k * NOMINAL_STEP, rotation_deg=rotations[k]) for k in range(16)]
    write_channel(tmp_path, codes)
    result = figures(tmp_path, capsys)
    assert result["phase_spread_deg"] == pytest.approx(1.0, abs=0.01)

    phases = np.array([result[f"phase_deg_code{k:02d}"] for k in range(16)])
    expected = np.array([181.0 if k % 2 else 179.0 for k in range(16)])
    assert np.ptp(phases) == pytest.approx(2.0, abs=0.02)
    assert (phases - expected + 180) % 360 - 180 == pytest.approx(np.zeros(16), abs=0.02)


@pytest.mark.parametrize("swapped", ["code00", "code15"])
def test_one_code_with_swapped_sign(tmp_path, capsys, swapped):
    codes = [Code(BOTTOM_GAIN_DB + k * NOMINAL_STEP) for k in range(16)]
    codes[int(swapped[4:])].rotation_deg = 180.0
    write_channel(tmp_path, codes)
    result = figures(tmp_path, capsys)
    assert result["phase_spread_deg"] == pytest.approx(180 * 15 / 16, abs=0.01)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_code_file(tmp_path, capsys):
    write_channel(tmp_path, channel())
    (tmp_path / "ac_code07.txt").unlink()
    assert failure(tmp_path, capsys) == f"measure.ac_figures: {tmp_path}/ac_code07.txt: file not found\n"


def replace_token(lines, row, column, text):
    tokens = lines[row].split()
    tokens[column] = text
    return lines[:row] + [" ".join(tokens)] + lines[row + 1:]


@pytest.mark.parametrize("garble, cause", [
    (lambda lines: lines[:40] + [lines[40][:30]],          "line 41: 2 columns, expected 3"),
    (lambda lines: replace_token(lines, 9, 1, "0.7l6"),    "line 10: '0.7l6' is not a number"),
    (lambda lines: replace_token(lines, 9, 2, "nan"),      "line 10: 'nan' is not a finite number"),
])
def test_garbled_code_file(tmp_path, capsys, garble, cause):
    write_channel(tmp_path, channel())
    path = tmp_path / "ac_code03.txt"
    path.write_text("\n".join(garble(path.read_text().splitlines())) + "\n")
    assert failure(tmp_path, capsys) == f"measure.ac_figures: {path}: {cause}\n"


def test_no_crossing_within_the_data(tmp_path, capsys):
    write_channel(tmp_path, channel(code09={"f0": 30e9, "q": 0.5}))
    message = failure(tmp_path, capsys)
    assert "ac_code09.txt: |H| does not fall 3 dB below its 100 MHz level" in message


def test_gain_frequency_outside_the_data(tmp_path, capsys):
    write_channel(tmp_path, channel(), frequency=np.logspace(8.5, 10, 61))
    assert "ac_code00.txt: 1e+08 Hz is outside the data" in failure(tmp_path, capsys)


def test_no_run_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_info:
        main([])
    assert exit_info.value.code == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# As a post script
# ---------------------------------------------------------------------------

def test_runs_as_module_from_signoff_dir(tmp_path):
    write_channel(tmp_path, channel())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run([sys.executable, "-m", "measure.ac_figures"], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
    assert finished.returncode == 0, finished.stderr
    assert finished.stdout.startswith("gain_top_db = ")
    assert len(finished.stdout.splitlines()) == 5 + 3 * 16
