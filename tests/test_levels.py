# ---------------------------------------------------------------------------
# test_levels.py    X and OUT levels on run logs of known answer
# ---------------------------------------------------------------------------

from functools import partial

import pytest

from measure.levels import main

from tests import cli

figures = partial(cli.figures, main)
failure = partial(cli.failure, main)


def write_log(folder, xp=0.52, xn=0.52, outp=0.53, outn=0.53, supply=1.2, extra=""):
    folder.mkdir()
    (folder / "run.log").write_text(
        "Note: Starting source stepping\n"
        f"xp_v = {xp}\nxn_v = {xn}\noutp_v = {outp}\noutn_v = {outn}\n"
        f"supply_v = {supply}\n{extra}")
    return folder


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_differences_keep_their_sign(tmp_path, capsys):
    seed = write_log(tmp_path / "seed1", xp=0.530, xn=0.518, outp=0.520, outn=0.545)
    result = figures([seed], capsys)
    assert result["seed1_x_diff_mv"] == pytest.approx(12.0, abs=1e-6)
    assert result["seed1_out_diff_mv"] == pytest.approx(-25.0, abs=1e-6)


def test_headroom_is_taken_from_the_nearer_rail(tmp_path, capsys):
    low = write_log(tmp_path / "low", outn=0.31)
    high = write_log(tmp_path / "high", xp=0.95)
    assert figures([low], capsys)["worst_headroom_v"] == pytest.approx(0.31)
    assert figures([high], capsys)["worst_headroom_v"] == pytest.approx(0.25)


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_worst_is_found_in_either_order(tmp_path, capsys, order):
    folders = {
        "small": write_log(tmp_path / "small", xp=0.521, outn=0.40),
        "large": write_log(tmp_path / "large", xp=0.480, outn=0.45),
    }
    result = figures([folders[name] for name in order], capsys)
    assert result["worst_x_diff_mv"] == pytest.approx(40.0, abs=1e-6)
    assert result["worst_headroom_v"] == pytest.approx(0.40)


# ---------------------------------------------------------------------------
# Missing and garbled input
# ---------------------------------------------------------------------------

def test_missing_log_fails(tmp_path, capsys):
    (tmp_path / "seed1").mkdir()
    assert "file not found" in failure([tmp_path / "seed1"], capsys)


def test_missing_level_fails(tmp_path, capsys):
    seed = write_log(tmp_path / "seed1")
    text = (seed / "run.log").read_text().replace("outn_v = 0.53\n", "")
    (seed / "run.log").write_text(text)
    assert "outn_v" in failure([seed], capsys)


def test_repeated_level_fails(tmp_path, capsys):
    seed = write_log(tmp_path / "seed1", extra="xp_v = 0.6\n")
    assert "xp_v" in failure([seed], capsys)


def test_garbled_level_fails(tmp_path, capsys):
    seed = write_log(tmp_path / "seed1", xn="0.5.2")
    assert "not a number" in failure([seed], capsys)


def test_implausible_supply_fails(tmp_path, capsys):
    seed = write_log(tmp_path / "seed1", supply=0.0)
    assert "supply" in failure([seed], capsys)
