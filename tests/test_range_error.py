# ---------------------------------------------------------------------------
# test_range_error.py    range error of phase spreads
# ---------------------------------------------------------------------------

import pytest

from model.range_error import main


def test_three_degrees_is_six_and_a_half_nanometres(capsys):
    assert main(["limit=3", "typ=0.013"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["limit_range_error_nm"]) == pytest.approx(6.4583, abs=1e-3)
    assert float(printed["typ_range_error_nm"]) == pytest.approx(0.027986, rel=1e-3)


@pytest.mark.parametrize("item", ["typ", "typ=", "=0.1", "typ=-0.1", "typ=nan", "typ=0,1"])
def test_garbled_spread_fails(item, capsys):
    assert main([item]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "model.range_error" in captured.err
