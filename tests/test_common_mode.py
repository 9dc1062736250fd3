# ---------------------------------------------------------------------------
# test_common_mode.py    Common-mode errors of mismatch samples
# ---------------------------------------------------------------------------

from functools import partial

import pytest

from measure.common_mode import main

from tests import cli

figures = partial(cli.figures, main)
failure = partial(cli.failure, main)


def write_run(folder, x_cm, out_cm):
    folder.mkdir()
    (folder / "run.log").write_text(f"x_cm = {x_cm:.6e}\nout_cm = {out_cm:.6e}\n")
    return folder


def test_known_errors(tmp_path, capsys):
    nominal = write_run(tmp_path / "nominal", 0.600, 0.550)
    seed1 = write_run(tmp_path / "seed1", 0.612, 0.541)
    result = figures([nominal, seed1], capsys)
    assert result["x_cm_nominal_v"] == pytest.approx(0.600)
    assert result["seed1_x_cm_error_mv"] == pytest.approx(12.0, abs=1e-6)
    assert result["seed1_out_cm_error_mv"] == pytest.approx(-9.0, abs=1e-6)
    assert result["worst_cm_error_mv"] == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_in_either_order(tmp_path, capsys, order):
    nominal = write_run(tmp_path / "nominal", 0.600, 0.550)
    levels = {1: (0.605, 0.520), 2: (0.640, 0.552)}
    samples = [write_run(tmp_path / f"seed{k}", *levels[k]) for k in order]
    result = figures([nominal] + samples, capsys)
    assert result["worst_cm_error_mv"] == pytest.approx(40.0, abs=1e-6)
    assert result["seed1_out_cm_error_mv"] == pytest.approx(-30.0, abs=1e-6)


def test_missing_figure(tmp_path, capsys):
    nominal = write_run(tmp_path / "nominal", 0.600, 0.550)
    broken = tmp_path / "seed1"
    broken.mkdir()
    (broken / "run.log").write_text("x_cm = 0.6\nError: no convergence\n")
    message = failure([nominal, broken], capsys)
    assert "no 'out_cm = ' line" in message


def test_missing_folder(tmp_path, capsys):
    nominal = write_run(tmp_path / "nominal", 0.600, 0.550)
    message = failure([nominal, tmp_path / "seed9"], capsys)
    assert "run folder is not a directory" in message
