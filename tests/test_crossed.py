# ---------------------------------------------------------------------------
# test_crossed.py    Crossed-corner table on synthetic logs
# ---------------------------------------------------------------------------

import pytest

from measure.crossed import ROWS, main

GOOD = {
    "block_bias":        {"settle_ns": 310.0},
    "block_input_short": {"short_n_ohm": 30.0, "short_p_ohm": 35.0},
    "block_trim_dac":    {"idiff_code63_ua": 80.0, "lsb_ua": 2.7, "dnl_lsb": 0.2},
    "block_comparator":  {"wrong_decisions": 0.0, "decision_ns": 1.2},
    "ac":                {"gain_top_db": 26.9, "gain_bottom_db": 0.9, "bandwidth_min_mhz": 900.0,
                          "phase_spread_deg": 0.01, "switch_ron_ohm": 120.0},
    "loop":              {"phase_margin_deg": 66.0, "common_mode_gain_db": -12.0},
    "startup":           {"settle_ns": 300.0},
}
POST = {"ac", "loop", "startup"}


def write_corner(folder, changes=None):
    changes = changes or {}
    for bench, values in GOOD.items():
        run = folder / bench
        run.mkdir(parents=True)
        values = {**values, **changes.get(bench, {})}
        text = "".join(f"{name} = {value:.6e}\n" for name, value in values.items())
        if bench in POST:
            (run / "run.log").write_text("switch_ron_ohm = 1.2e2\n" if bench == "ac" else "")
            (run / "post.log").write_text(text)
        else:
            (run / "run.log").write_text(text)
    return folder


def verdicts(capsys):
    lines = capsys.readouterr().out.splitlines()
    rows = {}
    for line in lines[1:-1]:
        corner, bench, name, value, *rest = line.split()
        rows.setdefault((corner, bench, name), []).append((float(value), rest[-1]))
    return rows, lines[-1]


def test_all_rows_pass(tmp_path, capsys):
    main([str(write_corner(tmp_path / "slow_fast"))])
    rows, summary = verdicts(capsys)
    assert len(sum(rows.values(), [])) == len(ROWS)
    assert rows[("slow_fast", "ac", "gain_top_db")] == [(26.9, "pass"), (26.9, "pass")]
    assert rows[("slow_fast", "block_trim_dac", "lsb_ua")] == [(2.7, "reported")]
    assert summary == "0 of 19 judged rows missed"


@pytest.mark.parametrize("bench, name, value, expected", [
    ("ac",               "gain_top_db",         26.1,  ["pass", "miss"]),
    ("ac",               "gain_top_db",         25.9,  ["miss", "miss"]),
    ("ac",               "gain_top_db",         27.9,  ["pass", "miss"]),
    ("ac",               "gain_bottom_db",      -0.1,  ["miss"]),
    ("ac",               "gain_bottom_db",      2.1,   ["miss"]),
    ("loop",             "common_mode_gain_db", -8.0,  ["pass", "miss"]),
    ("loop",             "common_mode_gain_db", -5.0,  ["miss", "miss"]),
    ("block_comparator", "wrong_decisions",     1.0,   ["miss"]),
    ("startup",          "settle_ns",           800.0, ["pass", "miss"]),
])
def test_bounds_in_both_directions(tmp_path, capsys, bench, name, value, expected):
    main([str(write_corner(tmp_path / "fast_slow", {bench: {name: value}}))])
    rows, _ = verdicts(capsys)
    assert [verdict for _, verdict in rows[("fast_slow", bench, name)]] == expected


def test_two_corners_kept_apart(tmp_path, capsys):
    first = write_corner(tmp_path / "fast_low_hot", {"ac": {"bandwidth_min_mhz": 550.0}})
    second = write_corner(tmp_path / "slow_cold_bcs")
    main([str(first), str(second)])
    rows, summary = verdicts(capsys)
    assert [v for _, v in rows[("fast_low_hot", "ac", "bandwidth_min_mhz")]] == ["miss", "miss"]
    assert [v for _, v in rows[("slow_cold_bcs", "ac", "bandwidth_min_mhz")]] == ["pass", "pass"]
    assert summary == "2 of 38 judged rows missed"


def test_missing_figure(tmp_path, capsys):
    corner = write_corner(tmp_path / "slow_fast")
    (corner / "loop" / "post.log").write_text("phase_margin_deg = 60\n")
    with pytest.raises(SystemExit) as exit_info:
        main([str(corner)])
    assert exit_info.value.code == 1
    captured = capsys.readouterr()
    missing = [line for line in captured.out.splitlines() if line.endswith("missing")]
    assert [line.split()[2] for line in missing] == ["common_mode_gain_db"] * 2
    assert captured.err.count("no 'common_mode_gain_db = ' line") == 1


def test_missing_bench(tmp_path, capsys):
    corner = write_corner(tmp_path / "slow_fast")
    (corner / "startup" / "run.log").unlink()
    with pytest.raises(SystemExit) as exit_info:
        main([str(corner)])
    assert exit_info.value.code == 1
    assert "file not found" in capsys.readouterr().err


def test_garbled_log(tmp_path, capsys):
    corner = write_corner(tmp_path / "slow_fast")
    (corner / "block_bias" / "run.log").write_text("settle_ns = 3l0\n")
    with pytest.raises(SystemExit) as exit_info:
        main([str(corner)])
    assert exit_info.value.code == 1
    assert "is not a number" in capsys.readouterr().err
