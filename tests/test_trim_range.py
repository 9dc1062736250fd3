# ---------------------------------------------------------------------------
# test_trim_range.py    Final trim codes of mismatch samples
# ---------------------------------------------------------------------------

from functools import partial

import pytest

from measure.trim_range import main

from tests import cli

figures = partial(cli.figures, main)
failure = partial(cli.failure, main)


def write_run(folder, text):
    folder.mkdir()
    (folder / "run.log").write_text(text)
    return folder


@pytest.mark.parametrize("order", [(17, 44), (44, 17)])
def test_extremes_in_either_order(tmp_path, capsys, order):
    samples = [write_run(tmp_path / f"seed{k}", f"time_ns = 424.3\ntrim_code = {code}\n")
               for k, code in enumerate(order, start=1)]
    result = figures(samples, capsys)
    assert result["seed1_trim_code"] == order[0]
    assert result["trim_code_min"] == 17
    assert result["trim_code_max"] == 44
    assert result["codes_on_rail"] == 0


def test_codes_on_rail(tmp_path, capsys):
    samples = [write_run(tmp_path / f"seed{k}", f"trim_code = {code}\n")
               for k, code in enumerate((0, 31, 63), start=1)]
    assert figures(samples, capsys)["codes_on_rail"] == 2


@pytest.mark.parametrize("text, cause", [
    ("time_ns = 424.3\n",  "no 'trim_code = ' line"),
    ("trim_code = 31.5\n", "is not a code"),
    ("trim_code = 64\n",   "is not a code"),
    ("trim_code = x\n",    "is not a number"),
])
def test_bad_logs(tmp_path, capsys, text, cause):
    message = failure([write_run(tmp_path / "seed1", text)], capsys)
    assert cause in message
