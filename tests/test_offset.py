# ---------------------------------------------------------------------------
# test_offset.py    Offset and gain on synthetic calibration records
# ---------------------------------------------------------------------------

from functools import partial
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.offset import main

from tests import cli

ROOT     = Path(__file__).resolve().parents[1]
TONE     = 100e6
SOURCE   = 5e-3
GAIN_DB  = 26.0
BEFORE   = 14.0e-3
AFTER    = -0.9e-3
TONE_DC  = -0.6e-3
WINDOWS  = ["--before", "100e-9:240e-9", "--after", "610e-9:790e-9", "--tone", "820e-9:980e-9"]


# ---------------------------------------------------------------------------
# Synthetic records
# ---------------------------------------------------------------------------

def time_points(stop=1e-6, seed=2):
    """Steps from 20 ps to 300 ps, denser in bursts as a simulator's would be."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(20e-12, 300e-12, size=int(stop / 120e-12))
    steps[::5] = 2e-12
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def source(t):
    return np.where(t >= 800e-9, SOURCE * np.sin(2 * np.pi * TONE * (t - 800e-9)), 0.0)


def output(before=BEFORE, after=AFTER, after_slope=0.0, gain_db=GAIN_DB):
    """Settling to the mid-scale offset, trim steps, the trimmed offset, then the tone."""
    def signal(t):
        trim_steps = BEFORE * np.array([0.5, -0.25, 0.125, -0.0625, 0.03125])
        during = before - np.sum([np.where(t >= 250e-9 + 60e-9 * k, step, 0.0)
                                  for k, step in enumerate(trim_steps)], axis=0)
        return np.select(
            [t < 250e-9, t < 600e-9, t < 800e-9],
            [before * (1 - np.exp(-t / 10e-9)),
             during,
             after + after_slope * (t - 700e-9)],
            TONE_DC + 10 ** (gain_db / 20) * source(t))
    return signal


def write_record(folder, signal=None, time=None):
    time = time_points() if time is None else time
    signal = output() if signal is None else signal
    table = np.column_stack([time, signal(time), time, source(time)])
    np.savetxt(folder / "calibration.txt", table, fmt="%.10e")


figures = partial(cli.figures, main)
failure = partial(cli.failure, main)


# ---------------------------------------------------------------------------
# Known records
# ---------------------------------------------------------------------------

def test_known_record(tmp_path, capsys):
    write_record(tmp_path)
    result = figures([tmp_path] + WINDOWS, capsys)
    gain = 10 ** (GAIN_DB / 20)
    assert list(result) == ["gain_db", "output_offset_before_mv", "output_offset_mv",
                            "offset_before_mv", "offset_mv", "output_drift_mv"]
    assert result["gain_db"] == pytest.approx(GAIN_DB, abs=0.005)
    assert result["output_offset_before_mv"] == pytest.approx(14.0, abs=1e-4)
    assert result["output_offset_mv"] == pytest.approx(-0.9, abs=1e-4)
    assert result["offset_before_mv"] == pytest.approx(14.0 / gain, rel=1e-3)
    assert result["offset_mv"] == pytest.approx(0.9 / gain, rel=1e-3)
    assert result["output_drift_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("before, after", [(-14.0e-3, 0.9e-3), (3.0e-3, 2.0e-3)])
def test_signs_and_windows_kept_apart(tmp_path, capsys, before, after):
    write_record(tmp_path, output(before=before, after=after))
    result = figures([tmp_path] + WINDOWS, capsys)
    gain = 10 ** (GAIN_DB / 20)
    assert result["output_offset_before_mv"] == pytest.approx(before * 1e3, abs=1e-4)
    assert result["output_offset_mv"] == pytest.approx(after * 1e3, abs=1e-4)
    assert result["offset_before_mv"] == pytest.approx(abs(before) * 1e3 / gain, rel=1e-3)
    assert result["offset_mv"] == pytest.approx(abs(after) * 1e3 / gain, rel=1e-3)


def test_bottom_code_gain(tmp_path, capsys):
    write_record(tmp_path, output(gain_db=1.0))
    result = figures([tmp_path] + WINDOWS, capsys)
    assert result["gain_db"] == pytest.approx(1.0, abs=0.005)
    assert result["offset_mv"] == pytest.approx(0.9 / 10 ** (1.0 / 20), rel=1e-3)


def test_mean_is_weighted_by_time(tmp_path, capsys):
    # The first fifth of the window has 5 ps steps and a value far from the rest
    time = np.concatenate((np.arange(0, 120000, 100), np.arange(120000, 148000, 5),
                           np.arange(148000, 1000000, 100))) * 1e-12
    def signal(t):
        plain = output()(t)
        return np.where((t >= 120e-9) & (t < 148e-9), 10e-3, plain)

    write_record(tmp_path, signal, time)
    result = figures([tmp_path, "--before", "120e-9:245e-9"] + WINDOWS[2:], capsys)
    assert result["output_offset_before_mv"] == pytest.approx((28 * 10.0 + 97 * 14.0) / 125, abs=1e-3)


@pytest.mark.parametrize("slope", [2e-3 / 1e-6, -2e-3 / 1e-6])
def test_drift_over_the_after_window(tmp_path, capsys, slope):
    # Centred ramp: the mean stays put, the halves differ by slope times half the window
    write_record(tmp_path, output(after_slope=slope))
    result = figures([tmp_path] + WINDOWS, capsys)
    assert result["output_offset_mv"] == pytest.approx(-0.9, abs=1e-4)
    assert result["output_drift_mv"] == pytest.approx(slope * 90e-9 * 1e3, abs=1e-4)
    assert math.copysign(1, result["output_drift_mv"]) == math.copysign(1, slope)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    message = failure([tmp_path] + WINDOWS, capsys)
    assert message == f"measure.offset: {tmp_path}/calibration.txt: file not found\n"


@pytest.mark.parametrize("change, cause", [
    (lambda tokens: tokens[:3],                          "3 columns, expected 4"),
    (lambda tokens: tokens[:1] + ["0.4mV"] + tokens[2:], "'0.4mV' is not a number"),
    (lambda tokens: tokens[:3] + ["nan"],                "'nan' is not a finite number"),
])
def test_garbled_row(tmp_path, capsys, change, cause):
    write_record(tmp_path)
    path = tmp_path / "calibration.txt"
    lines = path.read_text().splitlines()
    lines[3000] = " ".join(change(lines[3000].split()))
    path.write_text("\n".join(lines) + "\n")
    message = failure([tmp_path] + WINDOWS, capsys)
    assert message == f"measure.offset: {path}: line 3001: {cause}\n"


@pytest.mark.parametrize("option, window, cause", [
    ("--before", "-1e-9:240e-9",  "before window -1e-09 to 2.4e-07 s is outside the data (0 to"),
    ("--after",  "610e-9:1.2e-6", "after window 6.1e-07 to 1.2e-06 s is outside the data (0 to"),
    ("--tone",   "820e-9:1.1e-6", "tone window 8.2e-07 to 1.1e-06 s is outside the data (0 to"),
    ("--after",  "790e-9:610e-9", "after window start 7.9e-07 s is not before its stop 6.1e-07 s"),
    ("--before", "100e-9:100.2e-9", "before window 1e-07 to 1.002e-07 s holds"),
])
def test_bad_window(tmp_path, capsys, option, window, cause):
    write_record(tmp_path)
    # The option and its window go as one word, as a window may start with a minus
    at = WINDOWS.index(option)
    arguments = WINDOWS[:at] + WINDOWS[at + 2:] + [f"{option}={window}"]
    message = failure([tmp_path] + arguments, capsys)
    assert f"calibration.txt: {cause}" in message


def test_too_few_points_names_the_count(tmp_path, capsys):
    write_record(tmp_path, time=np.arange(0, 1e-6, 0.1e-9))
    message = failure([tmp_path, "--before", "100.05e-9:100.95e-9"] + WINDOWS[2:], capsys)
    assert "holds 9 points, at least 10 needed" in message


def test_no_tone_at_the_output(tmp_path, capsys):
    write_record(tmp_path, output(gain_db=-400.0))
    message = failure([tmp_path] + WINDOWS, capsys)
    assert "calibration.txt: output is not a clean 1e+08 Hz tone" in message


def test_malformed_window_is_a_usage_error(tmp_path, capsys):
    write_record(tmp_path)
    with pytest.raises(SystemExit) as exit_info:
        main([str(tmp_path), "--before", "100e-9", "--after", "610e-9:790e-9", "--tone", "820e-9:980e-9"])
    assert exit_info.value.code == 2
    assert "'100e-9' is not START:STOP in seconds" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# As a post script
# ---------------------------------------------------------------------------

def test_runs_as_module_from_signoff_dir(tmp_path):
    write_record(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run([sys.executable, "-m", "measure.offset"] + WINDOWS, cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
    assert finished.returncode == 0, finished.stderr
    lines = finished.stdout.splitlines()
    assert lines[0].startswith("gain_db = ")
    assert lines[2].startswith("output_offset_mv = ")
    assert float(lines[2].split(" = ")[1]) == pytest.approx(-0.9, abs=1e-4)
