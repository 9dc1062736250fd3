# ---------------------------------------------------------------------------
# test_tone.py    Tone fit on non-uniform synthetic waveforms
# ---------------------------------------------------------------------------

from functools import partial
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.tone import main

from tests import cli

ROOT   = Path(__file__).resolve().parents[1]
TONE   = 100e6
SOURCE = 5e-3
START  = 20e-9
STOP   = 100e-9


# ---------------------------------------------------------------------------
# Synthetic waveforms
# ---------------------------------------------------------------------------

def time_points(stop=120e-9, seed=1):
    """Steps from 5 ps to 80 ps, denser in bursts as a simulator's would be."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(5e-12, 80e-12, size=int(stop / 20e-12))
    steps[::7] = 2e-12
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write_tone(folder, label, output, source=None, time=None):
    time = time_points() if time is None else time
    if source is None:
        source = lambda t: SOURCE * np.sin(2 * np.pi * TONE * t + 0.4)
    table = np.column_stack([time, output(time), time, source(time)])
    np.savetxt(folder / f"tone_{label}.txt", table, fmt="%.8e")


def amplified(gain_db, phase_deg, frequency=TONE, offset=0.6, drift=0.0):
    amplitude = SOURCE * 10 ** (gain_db / 20)
    return lambda t: (amplitude * np.sin(2 * np.pi * frequency * t + 0.4 + np.radians(phase_deg))
                      + offset + drift * t / 100e-9)


figures = partial(cli.figures, main)
failure = partial(cli.failure, main)


# ---------------------------------------------------------------------------
# Known tones
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("gain_db, phase_deg", [(26.0, -40.0), (0.9, 40.0), (20.0, 175.0), (6.0, -175.0)])
def test_gain_and_phase(tmp_path, capsys, gain_db, phase_deg):
    write_tone(tmp_path, "top", amplified(gain_db, phase_deg))
    result = figures([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    assert result["gain_top_db"] == pytest.approx(gain_db, abs=0.005)
    assert result["phase_top_deg"] == pytest.approx(phase_deg, abs=0.05)
    assert result["fit_residual_top"] < 1e-5


def test_inverted_output_reads_180_degrees(tmp_path, capsys):
    write_tone(tmp_path, "top", lambda t: 0.6 - 10 * SOURCE * np.sin(2 * np.pi * TONE * t + 0.4))
    result = figures([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    assert result["gain_top_db"] == pytest.approx(20.0, abs=0.005)
    assert abs(result["phase_top_deg"]) == pytest.approx(180.0, abs=0.05)


def test_labels_with_their_own_windows(tmp_path, capsys):
    # One record holding the top code early and the bottom code late
    def output(t):
        return np.where(t < 60e-9, amplified(26.0, -30.0)(t), amplified(1.0, -10.0)(t))

    write_tone(tmp_path, "top", output, time=time_points(stop=130e-9))
    write_tone(tmp_path, "bottom", output, time=time_points(stop=130e-9))
    result = figures([tmp_path, "top:10e-9:55e-9", "bottom:70e-9:125e-9"], capsys)
    assert result["gain_top_db"] == pytest.approx(26.0, abs=0.005)
    assert result["phase_top_deg"] == pytest.approx(-30.0, abs=0.05)
    assert result["gain_bottom_db"] == pytest.approx(1.0, abs=0.005)
    assert result["phase_bottom_deg"] == pytest.approx(-10.0, abs=0.05)


def test_drift_term(tmp_path, capsys):
    write_tone(tmp_path, "top", amplified(26.0, -40.0, drift=0.02))
    plain = figures([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    with_drift = figures([tmp_path, "top", "--start", START, "--stop", STOP, "--drift"], capsys)
    assert plain["fit_residual_top"] > 0.01
    assert with_drift["fit_residual_top"] < 1e-5
    assert with_drift["gain_top_db"] == pytest.approx(26.0, abs=0.005)


def test_dense_steps_do_not_bias_the_fit(tmp_path, capsys):
    # Dense steps over one quarter of each period and a distorted output
    period = 1 / TONE
    time = np.concatenate([
        k * period + np.concatenate((np.linspace(0, period / 4, 200, endpoint=False),
                                     np.linspace(period / 4, period, 10, endpoint=False)))
        for k in range(12)])
    omega = 2 * np.pi * TONE

    def output(t):
        return 0.6 + 20 * SOURCE * (np.sin(omega * t + 0.4) + 0.05 * np.sin(3 * omega * t)
                                    + 0.03 * np.cos(2 * omega * t))

    write_tone(tmp_path, "top", output, time=time)
    result = figures([tmp_path, "top", "--start", 0.0, "--stop", 110e-9], capsys)
    assert result["gain_top_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert result["phase_top_deg"] == pytest.approx(0.0, abs=0.1)
    assert 0.02 < result["fit_residual_top"] < 0.1


def test_frequency_option(tmp_path, capsys):
    write_tone(tmp_path, "top", amplified(12.0, 20.0, frequency=2 * TONE),
               source=lambda t: SOURCE * np.sin(2 * np.pi * 2 * TONE * t + 0.4))
    result = figures([tmp_path, "top", "--start", START, "--stop", STOP, "--freq", 2 * TONE], capsys)
    assert result["gain_top_db"] == pytest.approx(12.0, abs=0.005)
    assert result["phase_top_deg"] == pytest.approx(20.0, abs=0.05)


# ---------------------------------------------------------------------------
# Waveforms that must fail
# ---------------------------------------------------------------------------

def test_output_at_twice_the_frequency(tmp_path, capsys):
    write_tone(tmp_path, "top", amplified(26.0, 0.0, frequency=2 * TONE))
    message = failure([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    assert "tone_top.txt: output is not a clean 1e+08 Hz tone" in message


@pytest.mark.parametrize("shape", ["square", "clipped"])
def test_garbled_output_waveform(tmp_path, capsys, shape):
    sine = amplified(26.0, 0.0, offset=0.0)
    if shape == "square":
        output = lambda t: 0.6 + 0.1 * np.sign(sine(t))
    else:
        output = lambda t: 0.6 + np.clip(sine(t), -0.03, 0.03)
    write_tone(tmp_path, "top", output)
    message = failure([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    assert "output is not a clean 1e+08 Hz tone (residual" in message


def test_garbled_source_waveform(tmp_path, capsys):
    write_tone(tmp_path, "top", amplified(26.0, 0.0),
               source=lambda t: SOURCE * np.sign(np.sin(2 * np.pi * TONE * t)))
    message = failure([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    assert "source is not a clean 1e+08 Hz tone" in message


def test_dead_output(tmp_path, capsys):
    write_tone(tmp_path, "top", lambda t: np.full_like(t, 0.6))
    message = failure([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    assert "output is not a clean 1e+08 Hz tone" in message


def test_fewer_than_four_periods(tmp_path, capsys):
    write_tone(tmp_path, "top", amplified(26.0, 0.0))
    message = failure([tmp_path, "top", "--start", START, "--stop", 55e-9], capsys)
    assert "tone_top.txt: 3.4" in message
    assert "periods of 1e+08 Hz in the window, at least 4 needed" in message


def test_window_outside_the_data(tmp_path, capsys):
    write_tone(tmp_path, "top", amplified(26.0, 0.0))
    message = failure([tmp_path, "top", "--start", START, "--stop", 150e-9], capsys)
    assert "tone_top.txt: window 2e-08 to 1.5e-07 s is outside the data" in message


def test_coarse_time_steps(tmp_path, capsys):
    write_tone(tmp_path, "top", amplified(26.0, 0.0), time=np.arange(0, 120e-9, 1.5e-9))
    message = failure([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    assert "coarser than 10 points a period" in message


def test_missing_file(tmp_path, capsys):
    message = failure([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    assert message == f"measure.tone: {tmp_path}/tone_top.txt: file not found\n"


@pytest.mark.parametrize("change, cause", [
    (lambda tokens: tokens[:3],                          "3 columns, expected 4"),
    (lambda tokens: tokens[:1] + ["-nan"] + tokens[2:],  "'-nan' is not a finite number"),
    (lambda tokens: tokens[:3] + ["5.0e-3V"],            "'5.0e-3V' is not a number"),
])
def test_garbled_row(tmp_path, capsys, change, cause):
    write_tone(tmp_path, "top", amplified(26.0, 0.0))
    path = tmp_path / "tone_top.txt"
    lines = path.read_text().splitlines()
    lines[2000] = " ".join(change(lines[2000].split()))
    path.write_text("\n".join(lines) + "\n")
    message = failure([tmp_path, "top", "--start", START, "--stop", STOP], capsys)
    assert message == f"measure.tone: {path}: line 2001: {cause}\n"


def test_label_without_window(tmp_path, capsys):
    write_tone(tmp_path, "top", amplified(26.0, 0.0))
    with pytest.raises(SystemExit) as exit_info:
        main([str(tmp_path), "top"])
    assert exit_info.value.code == 2
    assert "label 'top' has no window" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# As a post script
# ---------------------------------------------------------------------------

def test_runs_as_module_from_signoff_dir(tmp_path):
    write_tone(tmp_path, "top", amplified(26.0, -40.0))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run(
        [sys.executable, "-m", "measure.tone", "top", "--start", "20e-9", "--stop", "100e-9"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert finished.returncode == 0, finished.stderr
    lines = finished.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["gain_top_db", "phase_top_deg", "fit_residual_top"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(26.0, abs=0.005)
