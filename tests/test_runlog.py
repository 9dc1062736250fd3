# ---------------------------------------------------------------------------
# test_runlog.py    Figures read from run logs
# ---------------------------------------------------------------------------

import pytest

from measure.runlog import figure, figures
from measure.wrdata import DataError


def test_known_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: * bench\nx_cm = 6.120000e-01\nnote: x = y z\nout_cm = -0.55\n")
    assert figures(log) == {"x_cm": pytest.approx(0.612), "out_cm": pytest.approx(-0.55)}
    assert figure(log, "out_cm") == pytest.approx(-0.55)


@pytest.mark.parametrize("text, cause", [
    ("x_cm = 0.6\n",                  "no 'out_cm = ' line"),
    ("out_cm = 0.6V\n",               "is not a number"),
    ("out_cm = nan\n",                "is not finite"),
    ("out_cm = 0.6\nout_cm = 0.7\n",  "printed twice with different values"),
])
def test_bad_logs(tmp_path, text, cause):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(DataError, match=cause):
        figure(log, "out_cm")


def test_missing_log(tmp_path):
    with pytest.raises(DataError, match="file not found"):
        figure(tmp_path / "run.log", "x_cm")
