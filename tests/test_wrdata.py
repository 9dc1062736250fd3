# ---------------------------------------------------------------------------
# test_wrdata.py    Reader checks on good and garbled wrdata files
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from measure.wrdata import DataError, Response, read, run, run_folder, split_folder

GOOD_COMPLEX = """\
 1.00000000e+07  9.96067682e-01 -6.25847783e-02 
 1.58489319e+07  9.90180842e-01 -9.86039670e-02 
 2.51188643e+07  9.75696191e-01 -1.53990695e-01 
"""


def write(folder, text, name="result.txt"):
    path = folder / name
    path.write_text(text)
    return path


# ---------------------------------------------------------------------------
# Good files
# ---------------------------------------------------------------------------

def test_complex_vector(tmp_path):
    scale, (value,) = read(write(tmp_path, GOOD_COMPLEX), complex_values=True)
    assert scale == pytest.approx([1e7, 1.58489319e7, 2.51188643e7])
    assert value[0] == pytest.approx(0.996067682 - 0.0625847783j)
    assert value[2].imag == pytest.approx(-0.153990695)


def test_two_real_vectors_keep_their_order(tmp_path):
    text = " 0.0  1.0  0.0  -2.0\n 1.0e-9  1.5  1.0e-9  -2.5\n"
    scale, (first, second) = read(write(tmp_path, text), vectors=2)
    assert list(scale) == [0.0, 1e-9]
    assert list(first) == [1.0, 1.5]
    assert list(second) == [-2.0, -2.5]


def test_name_line_is_skipped(tmp_path):
    text = " frequency       v(out)          v(out)\n" + GOOD_COMPLEX
    scale, (value,) = read(write(tmp_path, text), complex_values=True)
    assert scale.size == 3


# ---------------------------------------------------------------------------
# Garbled files
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, cause", [
    (GOOD_COMPLEX + " 3.98107171e+07  9.4e-01\n",                "line 4: 2 columns, expected 3"),
    (GOOD_COMPLEX.replace("9.90180842e-01", "0.99O"),           "line 2: '0.99O' is not a number"),
    (GOOD_COMPLEX.replace("9.75696191e-01", "nan"),             "line 3: 'nan' is not a finite number"),
    (GOOD_COMPLEX.replace("-9.86039670e-02", "-inf"),           "line 2: '-inf' is not a finite number"),
    (GOOD_COMPLEX.replace("2.51188643e+07", "1.58489319e+07"),  "line 3: scale does not increase"),
    (" 1.0e7 1.0 0.0\n",                                        "1 data rows, at least 2 needed"),
    ("",                                                        "0 data rows, at least 2 needed"),
    (" frequency v(out) v(out)\n frequency v(out) v(out)\n",    "line 2: 'frequency' is not a number"),
])
def test_garbled_file_names_line_and_cause(tmp_path, text, cause):
    path = write(tmp_path, text)
    with pytest.raises(DataError) as error:
        read(path, complex_values=True)
    assert str(error.value) == f"{path}: {cause}"


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="absent.txt: file not found"):
        read(tmp_path / "absent.txt")


def test_scale_columns_must_agree(tmp_path):
    text = " 0.0  1.0  0.0  2.0\n 1.0e-9  1.5  2.0e-9  2.5\n"
    with pytest.raises(DataError, match="line 2: scale columns differ"):
        read(write(tmp_path, text), vectors=2)


def test_coarse_sweep_is_refused(tmp_path):
    frequency = np.logspace(7, 10, 16)
    table = np.column_stack([frequency, np.ones_like(frequency), np.zeros_like(frequency)])
    path = tmp_path / "coarse.txt"
    np.savetxt(path, table, fmt="%.8e")
    with pytest.raises(DataError, match="coarser than 10 points a decade"):
        Response(path)


def test_response_refuses_frequency_outside_data(tmp_path):
    frequency = np.logspace(7, 10, 61)
    table = np.column_stack([frequency, np.ones_like(frequency), np.zeros_like(frequency)])
    path = tmp_path / "response.txt"
    np.savetxt(path, table, fmt="%.8e")
    response = Response(path)
    assert abs(response.at(1e8)) == pytest.approx(1.0)
    with pytest.raises(DataError, match="2e\\+10 Hz is outside the data"):
        response.at(2e10)


# ---------------------------------------------------------------------------
# Run folder and output
# ---------------------------------------------------------------------------

def test_run_folder_from_argument_or_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    assert run_folder(str(tmp_path)) == tmp_path
    with pytest.raises(DataError, match="SIGNOFF_DIR is not a directory"):
        run_folder()

    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(DataError, match="no DIR given and SIGNOFF_DIR is not set"):
        run_folder()

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run_folder() == tmp_path
    assert split_folder(["differential", "xcm"]) == (tmp_path, ["differential", "xcm"])
    assert split_folder([str(tmp_path), "xcm"]) == (tmp_path, ["xcm"])


def test_run_prints_nothing_when_a_figure_is_not_finite(capsys):
    with pytest.raises(SystemExit) as exit_info:
        run("probe", lambda: [("good", 1.0), ("bad", float("nan"))])
    assert exit_info.value.code == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err == "probe: bad: figure is not finite\n"


def test_run_prints_name_equals_number(capsys):
    run("probe", lambda: [("gain_top_db", 26.0123456), ("bandwidth_min_mhz", 812.5)])
    assert capsys.readouterr().out == "gain_top_db = 26.0123\nbandwidth_min_mhz = 812.5\n"
