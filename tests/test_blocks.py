# ---------------------------------------------------------------------------
# test_blocks.py    block figures from model bench output
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from measure import blocks, operating_point
from measure.wrdata import DataError

FREQUENCY = np.logspace(3, 10, 71)


def test_lumped_reads_conductance_and_capacitance():
    s = 2j * np.pi * FREQUENCY
    admittance = 2e-3 + s * 0.5e-12
    g, c = blocks.lumped(FREQUENCY, admittance)
    assert g == pytest.approx(2e-3)
    assert c == pytest.approx(0.5e-12)


def test_lumped_keeps_the_sign_of_a_forward_transconductance():
    s = 2j * np.pi * FREQUENCY
    g, c = blocks.lumped(FREQUENCY, -30e-3 - s * 10e-15)
    assert g == pytest.approx(-30e-3)
    assert c == pytest.approx(-10e-15)


def test_lumped_needs_the_fit_point():
    with pytest.raises(DataError, match="no point"):
        blocks.lumped(np.array([1e8, 4e8]), np.array([1e-3, 1e-3]))


@pytest.mark.parametrize("corner", [1.3e6, 6.1e6])
def test_high_pass_corner_of_a_coupled_transconductance(corner):
    s = 2j * np.pi * FREQUENCY
    tau = 1 / (2 * math.pi * corner)
    admittance = 7.5e-3 * s * tau / (1 + s * tau)
    # within the 10-points-a-decade interpolation
    assert blocks.high_pass_corner(FREQUENCY, admittance, "test") == pytest.approx(corner, rel=0.02)


def test_high_pass_corner_needs_a_fall():
    with pytest.raises(DataError, match="no high-pass corner"):
        blocks.high_pass_corner(FREQUENCY, np.full(FREQUENCY.shape, 1e-3 + 0j), "test")


def test_printed_figures_must_be_there_and_numbers(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text("trim_code00_ua = -85.9\ncomparator_noise_mv = fast\n")
    assert blocks.printed(log, ["trim_code00_ua"]) == {"trim_code00_ua": -85.9}
    with pytest.raises(DataError, match="no line"):
        blocks.printed(log, ["trim_bit0_ua"])
    with pytest.raises(DataError, match="not a number"):
        blocks.printed(log, ["comparator_noise_mv"])


def test_trim_weights_are_each_bit_against_code_zero(tmp_path):
    lines = ["trim_code00_ua = -86"] + [f"trim_bit{bit}_ua = {-86 + 2.7 * 2 ** bit}"
                                        for bit in range(6)] + ["trim_code63_ua = 86"]
    (tmp_path / "blocks.log").write_text("\n".join(lines) + "\n")
    trim = blocks.trim(tmp_path)
    assert trim["bit_weights_ua"] == pytest.approx([2.7 * 2 ** bit for bit in range(6)])


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(DataError, match="not a directory"):
        blocks.figures(tmp_path / "absent")


def test_command_fails_on_an_empty_folder(tmp_path, capsys):
    assert blocks.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------------------
# operating point
# ---------------------------------------------------------------------------

def levels_text(skip=None, garble=None):
    lines = []
    for k, node in enumerate(operating_point.NODES):
        if node == skip:
            continue
        value = "0.6x" if node == garble else f"{0.1 * k:.3f}"
        lines.append(f"op_{node} = {value}")
    return "\n".join(lines) + "\n"


def test_operating_point_prints_parameters(tmp_path, capsys):
    log = tmp_path / "channel.log"
    log.write_text(levels_text())
    assert operating_point.main([str(log)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == ".param op_gp_n=0"
    assert ".param op_xp=0.4" in out
    assert len(out) == len(operating_point.NODES)


@pytest.mark.parametrize("skip, garble", [("cm_bias", None), (None, "xn")])
def test_operating_point_fails_on_missing_or_garbled_level(tmp_path, capsys, skip, garble):
    log = tmp_path / "channel.log"
    log.write_text(levels_text(skip, garble))
    assert operating_point.main([str(log)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "measure.operating_point" in captured.err


def test_operating_point_rejects_a_level_off_the_supply(tmp_path):
    log = tmp_path / "channel.log"
    log.write_text(levels_text().replace("op_xp = 0.400", "op_xp = 400"))
    with pytest.raises(DataError, match="off the supply"):
        operating_point.levels(log)
