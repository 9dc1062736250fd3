# ---------------------------------------------------------------------------
# test_settle.py    Start-up settling on waveforms of known answer
# ---------------------------------------------------------------------------

from functools import partial
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.settle import main

from tests import cli

ROOT   = Path(__file__).resolve().parents[1]
SUPPLY = 1.2
RAMP   = 1e-6
STOP   = 3e-6
BAND   = 0.01 * SUPPLY


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------

def supply(time):
    return SUPPLY * np.clip(time / RAMP, 0, 1)


def ramp_to(final, start, settle_time):
    """Straight from start at 0.9 us to final at settle_time, then flat."""
    def node(time):
        fraction = np.clip((time - 0.9e-6) / (settle_time - 0.9e-6), 0, 1)
        return np.where(time < 0.9e-6, start * time / 0.9e-6, start + (final - start) * fraction)
    return node


def write_run(folder, nodes, step=1e-9, name="startup.txt"):
    time = np.arange(0, STOP + step / 2, step)
    vectors = [("vdd", supply(time))] + [(label, node(time)) for label, node in nodes]
    header = " ".join(f"time {label}" for label, _ in vectors)
    table = np.column_stack([column for _, values in vectors for column in (time, values)])
    np.savetxt(folder / name, table, fmt="%.10e", header=header, comments="")
    return folder / name


figures = partial(cli.figures, main)
failure = partial(cli.failure, main)


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_falling_ramp_settles_where_it_enters_the_band(tmp_path, capsys):
    # 0.8 V down to 0.4 V over 400 ns enters the 12 mV band 12 ns before its end
    write_run(tmp_path, [("bias_p", ramp_to(0.4, 0.8, 1.3e-6))])
    result = figures([tmp_path], capsys)
    assert result["bias_p_settle_ns"] == pytest.approx(400 - 12, abs=0.05)
    assert result["settle_ns"] == result["bias_p_settle_ns"]


def test_rising_ramp_uses_the_lower_edge(tmp_path, capsys):
    write_run(tmp_path, [("bias_n", ramp_to(0.45, 0.05, 1.3e-6))])
    result = figures([tmp_path], capsys)
    assert result["bias_n_settle_ns"] == pytest.approx(400 - 12, abs=0.05)


def test_coarse_samples_are_interpolated(tmp_path, capsys):
    # 6 ns samples put the band entry between two of them, 4 ns after the first
    step = 6e-9
    write_run(tmp_path, [("cm_bias", ramp_to(0.5, 0.1, 1.3e-6))], step=step)
    result = figures([tmp_path], capsys)
    assert result["cm_bias_settle_ns"] == pytest.approx(388, abs=0.1)


def test_exponential_settling(tmp_path, capsys):
    # 1.2 V of error decaying with 50 ns reaches 12 mV after 50 ns * ln(100)
    tau = 50e-9

    def node(time):
        return 0.6 + 1.2 * np.exp(-np.clip(time - 0.9e-6, 0, None) / tau)

    write_run(tmp_path, [("x_common", node)], step=0.5e-9)
    result = figures([tmp_path], capsys)
    assert result["x_common_settle_ns"] == pytest.approx(50 * np.log(100), abs=0.1)


def test_last_excursion_counts(tmp_path, capsys):
    # Inside the band by 1.1 us, out again from 1.6 to 1.7 us
    def node(time):
        base = ramp_to(0.6, 0.2, 1.1e-6)(time)
        return base + np.where((time > 1.6e-6) & (time < 1.7e-6), 0.05, 0.0)

    write_run(tmp_path, [("out_common", node)])
    result = figures([tmp_path], capsys)
    assert result["out_common_settle_ns"] == pytest.approx(800, abs=1.01)


def test_node_inside_from_the_start(tmp_path, capsys):
    write_run(tmp_path, [("out_difference", lambda time: 0.002 * np.sin(time * 1e7))])
    result = figures([tmp_path], capsys)
    assert result["out_difference_settle_ns"] == 0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_slowest_node_sets_the_figure(tmp_path, capsys, order):
    shapes = {"slow": ramp_to(0.6, 0.2, 1.6e-6), "fast": ramp_to(0.5, 0.2, 1.2e-6)}
    write_run(tmp_path, [(label, shapes[label]) for label in order])
    result = figures([tmp_path], capsys)
    assert result["slow_settle_ns"] == pytest.approx(700 - 0.012 / 0.4 * 700, abs=0.05)
    assert result["fast_settle_ns"] < result["slow_settle_ns"] - 300
    assert result["settle_ns"] == result["slow_settle_ns"]


def test_band_option(tmp_path, capsys):
    write_run(tmp_path, [("bias_p", ramp_to(0.4, 0.8, 1.3e-6))])
    result = figures([tmp_path, "--band", "0.02"], capsys)
    assert result["bias_p_settle_ns"] == pytest.approx(400 - 24, abs=0.05)


# ---------------------------------------------------------------------------
# Operating state and release case
# ---------------------------------------------------------------------------

def write_release(folder, nodes, release=0.1e-6, step=1e-9):
    """A case whose start signal is a release line stepping to the supply."""
    time = np.arange(0, 2.1e-6 + step / 2, step)
    vectors = [("release", np.where(time < release, 0.0, SUPPLY))] + [(label, node(time)) for label, node in nodes]
    header = " ".join(f"time {label}" for label, _ in vectors)
    table = np.column_stack([column for _, values in vectors for column in (time, values)])
    np.savetxt(folder / "release.txt", table, fmt="%.10e", header=header, comments="")


def write_log(folder, operating, tolerance=0.01):
    lines = [f"state_tolerance = {tolerance}"] + [f"op_{name} = {value}" for name, value in operating.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def started(final, start_time, settle_time):
    """Flat at 0.2 V until start_time, then straight to final at settle_time."""
    def node(time):
        fraction = np.clip((time - start_time) / (settle_time - start_time), 0, 1)
        return 0.2 + (final - 0.2) * fraction
    return node


CASES = ["--file", "startup.txt:ramp", "--file", "release.txt:release", "--state"]


@pytest.mark.parametrize("order", [("ramp", "release"), ("release", "ramp")])
def test_release_case_measured_from_the_release(tmp_path, capsys, order):
    # The release crosses 90 % at 99.9 ns, between the 99 and 100 ns samples.
    # The node ramps from 0.2 V at 100 ns to 0.72 V at 700 ns and enters the
    # 12 mV band 13.85 ns before its end, 586.25 ns after the release.
    write_run(tmp_path, [("bias_n", ramp_to(0.72, 0.2, 1.2e-6)), ("supply_ma", lambda time: 6.6 + 0 * time)])
    write_release(tmp_path, [("bias_n", started(0.72, 0.1e-6, 0.7e-6)), ("supply_ma", lambda time: 6.62 + 0 * time)])
    write_log(tmp_path, {"bias_n": 0.72, "supply_ma": 6.6})
    files = {"ramp": CASES[0:2], "release": CASES[2:4]}
    result = figures([tmp_path] + files[order[0]] + files[order[1]] + ["--state"], capsys)
    assert result["ramp_bias_n_settle_ns"] == pytest.approx(300 - 0.012 / 0.52 * 300, abs=0.05)
    assert result["release_bias_n_settle_ns"] == pytest.approx(586.25, abs=0.05)
    assert result["settle_ns"] == result["release_bias_n_settle_ns"]
    assert "release_supply_ma_settle_ns" not in result


def test_settling_is_judged_against_the_operating_point(tmp_path, capsys):
    # Final value 0.73 V, 10 mV above the operating point: the 12 mV band
    # about 0.72 V is entered 22 mV before the end of the ramp.
    write_run(tmp_path, [("bias_n", ramp_to(0.73, 0.2, 1.2e-6))])
    write_release(tmp_path, [("bias_n", started(0.73, 0.1e-6, 0.7e-6))])
    write_log(tmp_path, {"bias_n": 0.72})
    result = figures([tmp_path] + CASES, capsys)
    assert result["ramp_bias_n_settle_ns"] == pytest.approx(300 - 0.022 / 0.53 * 300, abs=0.05)


def test_reference_that_never_starts(tmp_path, capsys):
    # bias_n stays at 0.2155 V: unsettled, given the 2000.1 ns from the
    # release (99.9 ns) to the end of the run, with a warning
    write_run(tmp_path, [("bias_n", ramp_to(0.72, 0.2, 1.2e-6))])
    write_release(tmp_path, [("bias_n", lambda time: 0.2155 + 0 * time)])
    write_log(tmp_path, {"bias_n": 0.7211})
    result = figures([tmp_path] + CASES, capsys)
    assert result["release_bias_n_settle_ns"] == pytest.approx(2000.1, abs=0.01)
    assert result["settle_ns"] == result["release_bias_n_settle_ns"]


def test_unsettled_node_is_reported(tmp_path, capsys):
    write_run(tmp_path, [("bias_n", ramp_to(0.72, 0.2, 1.2e-6))])
    write_release(tmp_path, [("bias_n", lambda time: 0.2155 + 0 * time)])
    write_log(tmp_path, {"bias_n": 0.7211})
    main([str(tmp_path)] + CASES)
    error = capsys.readouterr().err
    assert "release.txt: bias_n ends at 0.2155 V against 0.7211 V at the operating point" in error


@pytest.mark.parametrize("order", [("low", "right"), ("right", "low")])
def test_supply_current_off_its_operating_point(tmp_path, capsys, order):
    # 2 % low against a tolerance of 1 %, in either case: the run's length
    # from the supply's 90 % (0.9 us) to the end (3 us) in the ramp case
    currents = {"low": 6.468, "right": 6.6}
    write_run(tmp_path, [("bias_n", ramp_to(0.72, 0.2, 1.2e-6)),
                         ("supply_ma", lambda time: currents[order[0]] + 0 * time)])
    write_release(tmp_path, [("bias_n", started(0.72, 0.1e-6, 0.7e-6)),
                             ("supply_ma", lambda time: currents[order[1]] + 0 * time)])
    write_log(tmp_path, {"bias_n": 0.72, "supply_ma": 6.6})
    result = figures([tmp_path] + CASES, capsys)
    case = "ramp" if order[0] == "low" else "release"
    expected = 2100 if case == "ramp" else 2000.1
    assert result[f"{case}_supply_ma_settle_ns"] == pytest.approx(expected, abs=0.01)
    assert result["settle_ns"] == result[f"{case}_supply_ma_settle_ns"]


def test_node_without_operating_point(tmp_path, capsys):
    write_run(tmp_path, [("bias_n", ramp_to(0.72, 0.2, 1.2e-6)), ("cm_bias", ramp_to(0.5, 0.2, 1.2e-6))])
    write_release(tmp_path, [("bias_n", started(0.72, 0.1e-6, 0.7e-6))])
    write_log(tmp_path, {"bias_n": 0.72})
    assert "cm_bias has no operating point (op_cm_bias)" in failure([tmp_path] + CASES, capsys)


def test_log_without_tolerance(tmp_path, capsys):
    write_run(tmp_path, [("bias_n", ramp_to(0.72, 0.2, 1.2e-6))])
    write_release(tmp_path, [("bias_n", started(0.72, 0.1e-6, 0.7e-6))])
    (tmp_path / "run.log").write_text("op_bias_n = 0.72\n")
    assert "no 'state_tolerance = ' line" in failure([tmp_path] + CASES, capsys)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    message = failure([tmp_path], capsys)
    assert message == f"measure.settle: {tmp_path}/startup.txt: file not found\n"


def test_garbled_file(tmp_path, capsys):
    path = write_run(tmp_path, [("bias_n", ramp_to(0.45, 0.05, 1.3e-6))])
    lines = path.read_text().splitlines()
    tokens = lines[500].split()
    tokens[3] = "4.5e-1e"
    lines[500] = " ".join(tokens)
    path.write_text("\n".join(lines) + "\n")
    message = failure([tmp_path], capsys)
    assert message == f"measure.settle: {path}: line 501: '4.5e-1e' is not a number\n"


def test_truncated_row(tmp_path, capsys):
    path = write_run(tmp_path, [("bias_n", ramp_to(0.45, 0.05, 1.3e-6))])
    with path.open("a") as stream:
        stream.write("3.001e-06 1.2 3.001e-06\n")
    assert "3 columns, expected 4" in failure([tmp_path], capsys)


def test_file_without_names(tmp_path, capsys):
    path = write_run(tmp_path, [("bias_n", ramp_to(0.45, 0.05, 1.3e-6))])
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert "no vector names" in failure([tmp_path], capsys)


def test_node_that_never_settles(tmp_path, capsys):
    # Drifting 0.4 mV/ns until 2.9 us
    write_run(tmp_path, [("bias_n", ramp_to(0.45, 0.05, 1.3e-6)),
                         ("cm_bias", ramp_to(0.9, 0.1, 2.9e-6))])
    message = failure([tmp_path], capsys)
    assert "cm_bias settles within 12 mV of its final value only at 2870 ns" in message
    assert "never settles inside the run" in message


def test_supply_that_never_ramps(tmp_path, capsys):
    path = write_run(tmp_path, [("bias_n", ramp_to(0.45, 0.05, 1.3e-6))])
    table = np.loadtxt(path, skiprows=1)
    table[:, 1] = SUPPLY
    np.savetxt(path, table, fmt="%.10e", header="time vdd time bias_n", comments="")
    assert "the supply does not ramp up" in failure([tmp_path], capsys)


def test_folder_that_is_not_a_directory(tmp_path, capsys):
    assert "run folder is not a directory" in failure([tmp_path / "missing"], capsys)


# ---------------------------------------------------------------------------
# As a post script
# ---------------------------------------------------------------------------

def test_runs_as_module_from_signoff_dir(tmp_path):
    write_run(tmp_path, [("bias_n", ramp_to(0.45, 0.05, 1.3e-6))])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run(
        [sys.executable, "-m", "measure.settle"],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert finished.returncode == 0, finished.stderr
    assert finished.stdout.endswith("settle_ns = 388\n")
