# ---------------------------------------------------------------------------
# test_admittance.py    gate-net admittance from synthetic ac results
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure.admittance import main
from tests.cli import failure, figures

FREQUENCY = np.array([350e6, 400e6, 450e6])
OMEGA     = 2 * math.pi * 400e6
NETS      = ("gp_n", "gp_p", "gn_n", "gn_p")


def write(folder, code, capacitance_ff, conductance_us=None, voltage=0.5 - 0.2j):
    """One result file: every net is a capacitor and a conductor to ground."""
    conductance_us = conductance_us or {net: 0.0 for net in NETS}
    columns = []
    for net in NETS:
        admittance = conductance_us[net] * 1e-6 + 2j * np.pi * FREQUENCY * capacitance_ff[net] * 1e-15
        current = admittance * voltage
        for vector in (current, np.full(3, voltage)):
            columns += [FREQUENCY, vector.real, vector.imag]
    np.savetxt(folder / f"admittance_code{code}.txt", np.column_stack(columns), fmt="%.10e")


BOTTOM = {"gp_n": 200.0, "gp_p": 210.0, "gn_n": 190.0, "gn_p": 205.0}
TOP    = {"gp_n": 250.0, "gp_p": 205.0, "gn_n": 190.0, "gn_p": 205.0}


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_capacitors(tmp_path, capsys):
    write(tmp_path, "00", BOTTOM, {"gp_n": 100.0, "gp_p": 0.0, "gn_n": 0.0, "gn_p": 0.0})
    write(tmp_path, "15", TOP)
    values = figures(main, [tmp_path], capsys)
    assert values["c_ff_gp_n_code00"] == pytest.approx(200.0, rel=1e-5)
    assert values["b_us_gp_n_code00"] == pytest.approx(OMEGA * 200e-15 * 1e6, rel=1e-5)
    assert values["g_us_gp_n_code00"] == pytest.approx(100.0, rel=1e-5)
    assert values["delta_c_ff_gp_n"] == pytest.approx(50.0, rel=1e-5)
    assert values["delta_b_us_gp_n"] == pytest.approx(OMEGA * 50e-15 * 1e6, rel=1e-5)
    assert values["delta_c_ff_gp_p"] == pytest.approx(-5.0, rel=1e-5)
    assert values["delta_c_ff_gn_n"] == pytest.approx(0.0, abs=1e-6)


def test_worst_change_in_either_order(tmp_path, capsys):
    write(tmp_path, "00", BOTTOM)
    write(tmp_path, "15", TOP)
    assert figures(main, [tmp_path], capsys)["delta_c_worst_ff"] == pytest.approx(50.0, rel=1e-5)
    write(tmp_path, "00", TOP)
    write(tmp_path, "15", BOTTOM)
    assert figures(main, [tmp_path], capsys)["delta_c_worst_ff"] == pytest.approx(-50.0, rel=1e-5)


def test_voltage_phase_does_not_matter(tmp_path, capsys):
    write(tmp_path, "00", BOTTOM, voltage=-0.3 + 0.9j)
    write(tmp_path, "15", TOP, voltage=0.01j)
    assert figures(main, [tmp_path], capsys)["c_ff_gn_p_code15"] == pytest.approx(205.0, rel=1e-5)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    write(tmp_path, "00", BOTTOM)
    failure(main, [tmp_path], capsys)


def test_garbled_file(tmp_path, capsys):
    write(tmp_path, "00", BOTTOM)
    write(tmp_path, "15", TOP)
    path = tmp_path / "admittance_code15.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    failure(main, [tmp_path], capsys)


def test_no_point_at_400_mhz(tmp_path, capsys):
    write(tmp_path, "00", BOTTOM)
    write(tmp_path, "15", TOP)
    path = tmp_path / "admittance_code00.txt"
    path.write_text(path.read_text().replace("4.0000000000e+08", "4.1000000000e+08"))
    failure(main, [tmp_path], capsys)
