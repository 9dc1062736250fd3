# ---------------------------------------------------------------------------
# test_coupling.py    gate-net coupling figures from small netlists
# ---------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure.coupling import main
from tests.cli import failure, figures

CASES = Path(__file__).resolve().parent / "cases"


def run(path, capsys):
    """Figures and exit status of one run."""
    with pytest.raises(SystemExit) as exit_info:
        main([str(path)])
        raise SystemExit(0)
    captured = capsys.readouterr()
    values = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    return values, exit_info.value.code, captured.err


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_balanced_netlist(capsys):
    values, status, message = run(CASES / "coupling_balanced.spice", capsys)
    assert status == 0 and "met" in message
    assert values["delta_gp_n_ff"] == pytest.approx(1.0)
    assert values["delta_gp_p_ff"] == pytest.approx(-1.0)
    assert values["delta_gn_n_ff"] == pytest.approx(-3.0)
    assert values["delta_gn_p_ff"] == pytest.approx(1.0)
    assert values["forward_ff"] == pytest.approx(1.0)
    assert values["delta_worst_ff"] == pytest.approx(3.0)


def test_unbalanced_netlist_is_missed(capsys):
    # Node order, units, a continuation line, a gate-to-supply capacitor and
    # another subcircuit's capacitor all appear here.
    values, status, message = run(CASES / "coupling_unbalanced.spice", capsys)
    assert status == 2 and "missed" in message
    assert values["to_xp_gp_n_ff"] == pytest.approx(12.0)
    assert values["to_xn_gp_n_ff"] == pytest.approx(3.5)
    assert values["delta_gp_n_ff"] == pytest.approx(8.5)
    assert values["delta_gp_p_ff"] == pytest.approx(-4.0)
    assert values["delta_gn_n_ff"] == pytest.approx(0.0, abs=1e-9)
    assert values["delta_gn_p_ff"] == pytest.approx(3.0)
    assert values["forward_ff"] == pytest.approx(0.75)


def test_swapped_x_nets_flip_every_sign(tmp_path, capsys):
    text = (CASES / "coupling_balanced.spice").read_text()
    swapped = text.replace(" xp ", " x_tmp ").replace(" xn ", " xp ").replace(" x_tmp ", " xn ")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    values, status, _ = run(path, capsys)
    assert status == 0
    assert values["forward_ff"] == pytest.approx(-1.0)
    assert values["delta_gn_n_ff"] == pytest.approx(3.0)


def test_worst_is_found_in_either_order(tmp_path, capsys):
    text = (CASES / "coupling_balanced.spice").read_text()
    path = tmp_path / "reordered.spice"
    path.write_text(text.replace("C0 gp_n xp 10f", "C0 gp_n xp 14f"))
    values, _, _ = run(path, capsys)
    assert values["delta_worst_ff"] == pytest.approx(5.0)
    path.write_text(text.replace("C5 gn_n xn 9f", "C5 gn_n xn 5f"))
    values, _, _ = run(path, capsys)
    assert values["delta_worst_ff"] == pytest.approx(1.0)


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_missing_file(tmp_path, capsys):
    failure(main, [tmp_path / "absent.spice"], capsys)


def test_garbled_value(tmp_path, capsys):
    path = tmp_path / "garbled.spice"
    path.write_text((CASES / "coupling_balanced.spice").read_text().replace("C3 gp_p xn 11f", "C3 gp_p xn 1x1f"))
    failure(main, [path], capsys)


def test_missing_x_net(tmp_path, capsys):
    text = "".join(line for line in (CASES / "coupling_balanced.spice").read_text().splitlines(True)
                   if not (line.startswith("C") and " xn " in line))
    path = tmp_path / "without.spice"
    path.write_text(text)
    assert "no capacitor on xn" in failure(main, [path], capsys)


def test_missing_subcircuit(tmp_path, capsys):
    path = tmp_path / "renamed.spice"
    path.write_text((CASES / "coupling_balanced.spice").read_text().replace("transconductor", "array"))
    failure(main, [path], capsys)
