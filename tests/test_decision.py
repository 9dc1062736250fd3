# ---------------------------------------------------------------------------
# test_decision.py    Decision time on synthetic latch waveforms
# ---------------------------------------------------------------------------

from functools import partial
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.decision import main

from tests import cli

ROOT   = Path(__file__).resolve().parents[1]
VDD    = 1.2
PERIOD = 5e-9
HIGH   = 2.4e-9
EDGE   = 100e-12
SPLIT  = 150e-12
DELAYS = [0.30e-9, 0.42e-9, 0.35e-9, 0.38e-9]


# ---------------------------------------------------------------------------
# Synthetic latch
# ---------------------------------------------------------------------------

class Latch:
    """Piecewise-linear clock and outputs, with every corner on the time grid.

    After each rising edge both outputs droop together by 0.6 vdd, then one
    returns to its rail while the other goes to the opposite rail over SPLIT,
    so |a - b| passes vdd/2 at the split plus SPLIT/2. The loser resets after
    clk falls, or after its split when that comes later.
    """

    def __init__(self, delays=DELAYS, vdd=VDD, rail="high", first=1e-9):
        self.vdd = vdd
        self.rail = rail
        self.clock = [(0.0, 0.0)]
        self.a = [(0.0, 0.0)]
        self.b = [(0.0, 0.0)]
        self.edges = []
        for k, delay in enumerate(delays):
            start = first + k * PERIOD
            edge = start + EDGE / 2
            fall = start + EDGE + HIGH
            self.edges.append(edge)
            self.clock += [(start, 0.0), (start + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]

            # Outputs as distances from the reset rail, 1 being the opposite rail
            split = edge + delay - SPLIT / 2
            winner, loser = (self.a, self.b) if k % 2 else (self.b, self.a)
            for trace in (winner, loser):
                trace += [(edge, 0.0), (split - 50e-12, 0.6), (split, 0.6)]
            reset = max(fall + EDGE, split + SPLIT + EDGE)
            winner += [(split + SPLIT, 0.0)]
            loser += [(split + SPLIT, 1.0), (reset, 1.0), (reset + 2 * EDGE, 0.0)]

        self.end = first + len(delays) * PERIOD

    def knots(self):
        return sorted({t for trace in (self.clock, self.a, self.b) for t, _ in trace})

    def write(self, folder, end=None, swap=False, change=None, gap=None):
        end = self.end if end is None else end
        steps = np.random.default_rng(3).uniform(2e-12, 25e-12, size=int(end / 10e-12))
        time = np.concatenate(([0.0], np.cumsum(steps)))
        time = np.union1d(time[time < end], [t for t in self.knots() if t < end] + [end])
        if gap is not None:
            time = time[(time <= gap[0]) | (time >= gap[1])]

        def trace(points):
            return np.interp(time, [t for t, _ in points], [v for _, v in points])

        clock = self.vdd * trace(self.clock)
        a, b = trace(self.a), trace(self.b)
        if self.rail == "high":
            a, b = self.vdd * (1 - a), self.vdd * (1 - b)
        else:
            a, b = self.vdd * a, self.vdd * b
        if swap:
            a, b = b, a
        if change is not None:
            change(time, a, b)
        table = np.column_stack([time, clock, time, a, time, b])
        np.savetxt(folder / "comparator.txt", table, fmt="%.12e")
        return folder / "comparator.txt"


figures = partial(cli.figures, main)
failure = partial(cli.failure, main)


# ---------------------------------------------------------------------------
# Known pulses
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rail", ["high", "low"])
def test_known_pulses(tmp_path, capsys, rail):
    Latch(rail=rail).write(tmp_path)
    result = figures([tmp_path, "--vdd", VDD], capsys)
    assert list(result) == ["decision_count", "decision_ns_max", "decision_ns_mean"]
    assert result["decision_count"] == 4
    assert result["decision_ns_max"] == pytest.approx(0.42, abs=1e-4)
    assert result["decision_ns_mean"] == pytest.approx(np.mean(DELAYS) * 1e9, abs=1e-4)


@pytest.mark.parametrize("delays", [[0.61e-9, 0.30e-9, 0.33e-9], [0.30e-9, 0.33e-9, 0.61e-9]])
def test_slowest_pulse_first_and_last(tmp_path, capsys, delays):
    Latch(delays).write(tmp_path)
    result = figures([tmp_path, "--vdd", VDD], capsys)
    assert result["decision_count"] == 3
    assert result["decision_ns_max"] == pytest.approx(0.61, abs=1e-4)
    assert result["decision_ns_mean"] == pytest.approx(np.mean(delays) * 1e9, abs=1e-4)


def test_outputs_swapped(tmp_path, capsys):
    Latch().write(tmp_path, swap=True)
    result = figures([tmp_path, "--vdd", VDD], capsys)
    assert result["decision_ns_max"] == pytest.approx(0.42, abs=1e-4)


def test_threshold_follows_vdd(tmp_path, capsys):
    # A threshold fixed at 0.6 V would read 2.8 ps slow at 1.08 V
    Latch(vdd=1.08).write(tmp_path)
    result = figures([tmp_path, "--vdd", 1.08], capsys)
    assert result["decision_ns_max"] == pytest.approx(0.42, abs=1e-4)


def test_clock_high_at_the_start_is_not_a_pulse(tmp_path, capsys):
    latch = Latch()
    latch.clock[0] = (0.0, 1.0)
    latch.clock.insert(1, (0.4e-9, 1.0))
    latch.clock.insert(2, (0.5e-9, 0.0))
    latch.write(tmp_path)
    result = figures([tmp_path, "--vdd", VDD], capsys)
    assert result["decision_count"] == 4
    assert result["decision_ns_mean"] == pytest.approx(np.mean(DELAYS) * 1e9, abs=1e-4)


def test_data_ending_after_the_last_decision(tmp_path, capsys):
    latch = Latch()
    latch.write(tmp_path, end=latch.edges[-1] + 1e-9)
    result = figures([tmp_path, "--vdd", VDD], capsys)
    assert result["decision_count"] == 4
    assert result["decision_ns_max"] == pytest.approx(0.42, abs=1e-4)


# ---------------------------------------------------------------------------
# Pulses that must fail
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("late", [0, 3])
def test_no_decision_within_the_pulse(tmp_path, capsys, late):
    # The split comes 1 ns after clk has fallen
    delays = list(DELAYS)
    delays[late] = HIGH + 1e-9
    latch = Latch(delays)
    path = latch.write(tmp_path)
    message = failure([tmp_path, "--vdd", VDD], capsys)
    edge_ns = f"{latch.edges[late] * 1e9:.6g}"
    assert message == (f"measure.decision: {path}: clock pulse at {edge_ns} ns: |a - b| does not "
                       f"exceed 0.6 V before clk falls\n")


def test_decision_just_after_the_falling_edge(tmp_path, capsys):
    # With no samples from 20 ps to 120 ps into the clock's fall, |a - b| passes vdd/2
    # 12.5 ps after the interpolated falling crossing, yet before the next sample
    delays = list(DELAYS)
    delays[1] = HIGH + EDGE + 20e-12
    latch = Latch(delays)
    fall = latch.edges[1] - EDGE / 2 + EDGE + HIGH
    latch.write(tmp_path, gap=(fall + 20e-12, fall + 120e-12))
    message = failure([tmp_path, "--vdd", VDD], capsys)
    assert f"clock pulse at {latch.edges[1] * 1e9:.6g} ns: |a - b| does not exceed" in message
    assert message.endswith("before clk falls\n")


def test_data_ending_before_a_decision(tmp_path, capsys):
    latch = Latch()
    latch.write(tmp_path, end=latch.edges[-1] + 0.2e-9)
    assert "|a - b| does not exceed 0.6 V before the data ends" in failure([tmp_path, "--vdd", VDD], capsys)


def test_outputs_not_reset(tmp_path, capsys):
    # The loser of the second pulse, a, holds the opposite rail past the third edge
    latch = Latch()

    def hold(time, a, b):
        a[(time > latch.edges[1] + 1e-9) & (time < latch.edges[2] + 50e-12)] = 0.0

    latch.write(tmp_path, change=hold)
    message = failure([tmp_path, "--vdd", VDD], capsys)
    assert f"clock pulse at {latch.edges[2] * 1e9:.6g} ns: |a - b| is 1.2 V" in message
    assert "the outputs were not reset" in message


def test_no_rising_edge(tmp_path, capsys):
    Latch([]).write(tmp_path, end=20e-9)
    assert "comparator.txt: clk never rises through 0.6 V" in failure([tmp_path, "--vdd", VDD], capsys)


def test_supply_given_in_millivolts(tmp_path, capsys):
    Latch().write(tmp_path)
    assert "clk never rises through 600 V" in failure([tmp_path, "--vdd", 1200], capsys)


def test_missing_file(tmp_path, capsys):
    message = failure([tmp_path, "--vdd", VDD], capsys)
    assert message == f"measure.decision: {tmp_path}/comparator.txt: file not found\n"


@pytest.mark.parametrize("change, cause", [
    (lambda tokens: tokens[:5],                          "5 columns, expected 6"),
    (lambda tokens: tokens[:3] + ["1.2V"] + tokens[4:],  "'1.2V' is not a number"),
    (lambda tokens: tokens[:1] + ["nan"] + tokens[2:],   "'nan' is not a finite number"),
])
def test_garbled_row(tmp_path, capsys, change, cause):
    path = Latch().write(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = " ".join(change(lines[500].split()))
    path.write_text("\n".join(lines) + "\n")
    message = failure([tmp_path, "--vdd", VDD], capsys)
    assert message == f"measure.decision: {path}: line 501: {cause}\n"


# ---------------------------------------------------------------------------
# As a post script
# ---------------------------------------------------------------------------

def test_runs_as_module_from_signoff_dir(tmp_path):
    Latch().write(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    finished = subprocess.run([sys.executable, "-m", "measure.decision", "--vdd", "1.2"], cwd=ROOT,
                              env=environment, capture_output=True, text=True, timeout=60)
    assert finished.returncode == 0, finished.stderr
    assert finished.stdout.splitlines()[0] == "decision_count = 4"
