# ---------------------------------------------------------------------------
# test_make_plots.py    datasheet plots from synthetic run folders
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from doc.plots.make_plots import BLOCKS, CORNERS, PNGS, footnote, main, trim_code
from measure.ac_figures import figures as ac_figures
from measure.wrdata import DataError

FREQUENCY    = np.logspace(7, 10, 121)
SUPPLY       = 1.2
COMMIT       = "0123abc"
FINAL_CODE   = 38
SEARCH_START = 260e-9
DONE_TIME    = 675.3e-9


# ---------------------------------------------------------------------------
# Synthetic run folders
# ---------------------------------------------------------------------------

def response(code, rotation_deg, f0, frequency=FREQUENCY, q=0.6):
    s = 2j * np.pi * frequency
    w0 = 2 * np.pi * f0
    gain = 10 ** ((0.9 + code * 26.02 / 15) / 20)
    return -gain * np.exp(1j * np.radians(rotation_deg)) / (1 + s / (q * w0) + (s / w0) ** 2)


def run_folder(runs, bench, corner, netlist="* transconductor, extracted by Magic\n"):
    run = runs / f"{bench}_{corner}"
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    (run / "netlists").mkdir()
    for block in BLOCKS:
        text = netlist.replace("transconductor", block)
        (run / "netlists" / f"{block}.spice").write_text(text + f".subckt {block}\n")
    (run / "commit").write_text(COMMIT + "\n")
    return folder


def natural_frequency(code, f0):
    return f0 * (1 + 0.001 * code)


def write_ac(runs, corner, rotations, f0=1.3e9):
    folder = run_folder(runs, "ac", corner)
    for code in range(16):
        h = response(code, rotations[code], natural_frequency(code, f0))
        np.savetxt(folder / f"ac_code{code:02d}.txt",
                   np.column_stack([FREQUENCY, h.real, h.imag]), fmt="%.10e")
    logged = "".join(f"{name} = {value:.6g}\n" for name, value in ac_figures(folder))
    (folder / "run.log").write_text("Circuit: * run\n")
    (folder / "post.log").write_text(logged)
    return folder


def search_codes(time):
    """SAR steps from mid-scale, one decision every 50 ns after the search starts."""
    code = np.zeros(len(time), dtype=int)
    trial = 0
    for bit in range(5, -1, -1):
        trial |= 1 << bit
        start = SEARCH_START + (5 - bit) * 50e-9
        code[time >= start] = trial
        if not FINAL_CODE & (1 << bit):
            trial &= ~(1 << bit)
            code[time >= start + 40e-9] = trial
    return code


def write_calibration(runs):
    folder = run_folder(runs, "calibration", "typ")
    time = np.arange(0, 1.1e-6 + 1e-12, 1e-9)
    output = 0.02 * np.exp(-time / 300e-9)
    source = np.zeros_like(time)
    np.savetxt(folder / "calibration.txt",
               np.column_stack([time, output, time, source]), fmt="%.10e")

    code = search_codes(time)
    done = np.where(time >= DONE_TIME, SUPPLY, 0.0)
    columns = [np.full_like(time, SUPPLY), done]
    columns += [np.where(code & (1 << bit), 0.97 * SUPPLY, 0.02) for bit in range(5, -1, -1)]
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(folder / "trim.txt", table, fmt="%.10e")

    (folder / "run.log").write_text(
        f"time_ns = {(DONE_TIME - 251e-9) * 1e9:.6g}\ntrim_code = {FINAL_CODE}\n")
    return folder


def ramp(scale):
    return [scale * (code - 7.5) + 40.0 for code in range(16)]


def spread_deg(rotations, f0=1.3e9):
    """Largest distance from the mean of the exact phases at 400 MHz."""
    phases = np.array([np.angle(response(code, rotations[code], natural_frequency(code, f0), 4e8),
                                deg=True) for code in range(16)])
    return np.max(np.abs(phases - phases.mean()))


@pytest.fixture
def runs(tmp_path):
    runs = tmp_path / "runs"
    for number, corner in enumerate(CORNERS):
        write_ac(runs, corner, ramp(0.02 * (number + 1)), f0=1.3e9 - 0.1e9 * number)
    write_calibration(runs)
    return runs


def plots(runs, png_dir, capsys):
    main([str(runs), "--png-dir", str(png_dir)])
    return capsys.readouterr().out


def failure(runs, png_dir, capsys):
    with pytest.raises(SystemExit) as exit_info:
        main([str(runs), "--png-dir", str(png_dir)])
    assert exit_info.value.code == 1
    captured = capsys.readouterr()
    assert captured.err.count("\n") == 1
    return captured.err


def spreads(output):
    found = {}
    for line in output.splitlines():
        words = line.split()
        found[words[0]] = (float(words[3]), float(words[6]))
    return found


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_trim_code_from_bits():
    supply = np.array([1.08, 1.2, 1.32])
    pattern = [1, 0, 0, 1, 1, 0]
    bits = [np.where(bit, 0.6, 0.4) * supply for bit in pattern]
    assert list(trim_code(supply, bits)) == [38, 38, 38]
    assert list(trim_code(supply, bits[::-1])) == [25, 25, 25]


def test_trim_code_needs_six_bits():
    supply = np.array([1.2])
    with pytest.raises(DataError, match="5 bits"):
        trim_code(supply, [supply] * 5)


def test_phase_and_bandwidth_per_corner(runs, tmp_path, capsys):
    output = plots(runs, tmp_path, capsys)
    found = spreads(output)
    assert list(found) == CORNERS

    for number, corner in enumerate(CORNERS):
        spread, lowest = found[corner]
        expected = spread_deg(ramp(0.02 * (number + 1)), f0=1.3e9 - 0.1e9 * number)
        assert spread == pytest.approx(expected, abs=2e-3)

    # lower natural frequency, lower bandwidth, always at code 0
    lowest = [found[corner][1] for corner in CORNERS]
    assert lowest == sorted(lowest, reverse=True)
    assert "(code 0)" in output


def test_phase_sign_is_kept(tmp_path, capsys):
    runs = tmp_path / "runs"
    for corner in CORNERS:
        write_ac(runs, corner, ramp(0.1) if corner != "slow_hot" else ramp(-0.3))
    write_calibration(runs)
    found = spreads(plots(runs, tmp_path, capsys))
    # the codes' own phase ramp adds to the rising ramp and cancels part of the falling one
    assert found["typ"][0] == pytest.approx(spread_deg(ramp(0.1)), abs=2e-3)
    assert found["slow_hot"][0] == pytest.approx(spread_deg(ramp(-0.3)), abs=2e-3)
    assert found["slow_hot"][0] != pytest.approx(spread_deg(ramp(0.3)), abs=0.05)


def test_small_plots_are_written(runs, tmp_path, capsys):
    plots(runs, tmp_path, capsys)
    for name in PNGS:
        png = tmp_path / name
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 120_000


# ---------------------------------------------------------------------------
# Missing or garbled input
# ---------------------------------------------------------------------------

def old_plots(png_dir):
    for name in PNGS:
        (png_dir / name).write_bytes(b"old")


def test_missing_code_file_fails_and_leaves_no_plot(runs, tmp_path, capsys):
    old_plots(tmp_path)
    (runs / "ac_slow_hot" / "spec" / "ac" / "slow_hot" / "ac_code07.txt").unlink()
    message = failure(runs, tmp_path, capsys)
    assert "ac_code07.txt: file not found" in message
    for name in PNGS:
        assert not (tmp_path / name).exists()


def test_missing_corner_fails(runs, tmp_path, capsys):
    benches = runs / "ac_fast_cold" / "spec" / "ac"
    (benches / "fast_cold").rename(benches / "typ")
    assert "no ac run at fast_cold" in failure(runs, tmp_path, capsys)


def test_garbled_trim_file_fails(runs, tmp_path, capsys):
    old_plots(tmp_path)
    trim = runs / "calibration_typ" / "spec" / "calibration" / "typ" / "trim.txt"
    lines = trim.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    trim.write_text("\n".join(lines) + "\n")
    message = failure(runs, tmp_path, capsys)
    assert "trim.txt: line 301" in message
    assert not (tmp_path / "calibration.png").exists()


def test_trim_code_must_match_the_log(runs, tmp_path, capsys):
    log = runs / "calibration_typ" / "spec" / "calibration" / "typ" / "run.log"
    log.write_text(log.read_text().replace(f"trim_code = {FINAL_CODE}", "trim_code = 25"))
    assert "trim_code = 25 in the log, 38 from the data" in failure(runs, tmp_path, capsys)


def test_phase_spread_must_match_the_log(runs, tmp_path, capsys):
    log = runs / "ac_typ" / "spec" / "ac" / "typ" / "post.log"
    text = log.read_text()
    start = text.index("phase_spread_deg = ")
    end = text.index("\n", start)
    log.write_text(text[:start] + "phase_spread_deg = 0.3" + text[end:])
    assert "phase_spread_deg = 0.3 in the log" in failure(runs, tmp_path, capsys)


def test_missing_log_figure_fails(runs, tmp_path, capsys):
    log = runs / "ac_slow_cold" / "spec" / "ac" / "slow_cold" / "post.log"
    log.write_text("measure.ac_figures: ac_code03.txt: file not found\n")
    assert "no 'phase_spread_deg = ' line" in failure(runs, tmp_path, capsys)


def test_missing_commit_fails(runs, tmp_path, capsys):
    (runs / "ac_typ" / "commit").unlink()
    assert "ac_typ/commit: file not found" in failure(runs, tmp_path, capsys)


def test_unlabelled_netlist_fails(runs, tmp_path, capsys):
    netlist = runs / "calibration_typ" / "netlists" / "load.spice"
    netlist.write_text(".subckt load\n")
    assert "does not say the netlist is extracted" in failure(runs, tmp_path, capsys)


# ---------------------------------------------------------------------------
# Footnote
# ---------------------------------------------------------------------------

def test_footnote_names_each_commit(runs):
    (runs / "ac_slow_hot" / "commit").write_text("fedc987+changes\n")
    text = footnote(runs, "ac", CORNERS)
    assert text.splitlines() == [
        "signoff sim signoff/pga.toml ac --corner C, one run for each C in "
        "typ, slow_cold, slow_hot, fast_cold, fast_hot",
        "every block extracted, commit "
        "0123abc (typ, slow_cold, fast_cold, fast_hot) and fedc987+changes (slow_hot)",
    ]


def test_footnote_of_a_schematic_run(runs):
    netlists = runs / "calibration_typ" / "netlists"
    for block in BLOCKS:
        (netlists / f"{block}.spice").rename(netlists / f"{block}.schematic.spice")
    assert footnote(runs, "calibration", ["typ"], " --samples 0").splitlines() == [
        "signoff sim signoff/pga.toml calibration --corner typ --samples 0",
        "schematic, commit 0123abc",
    ]


def test_footnote_of_a_run_with_some_blocks_drawn(runs):
    netlists = runs / "calibration_typ" / "netlists"
    for block in ("load", "bias"):
        (netlists / f"{block}.spice").rename(netlists / f"{block}.schematic.spice")
    assert footnote(runs, "calibration", ["typ"], " --samples 0").splitlines()[1] == (
        "extracted input_network, transconductor, trim_dac, comparator, other blocks "
        "schematic, commit 0123abc")


def test_missing_block_netlist_fails(runs, tmp_path, capsys):
    (runs / "calibration_typ" / "netlists" / "trim_dac.spice").unlink()
    assert "no trim_dac netlist" in failure(runs, tmp_path, capsys)
