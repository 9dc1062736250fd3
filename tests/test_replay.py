# ---------------------------------------------------------------------------
# test_replay.py    trim search replay on a 1 mV-a-code channel
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from model import replay
from model.channel import Model
from tests.test_channel_model import blocks

GAIN = 16 / np.sqrt(1 + 0.1 ** 2)


def model():
    return Model(blocks())


def test_search_lands_on_the_hand_solved_code():
    # 10.4 mV at the output, 1 mV a code: decisions 32 16 24 20 22 21 end at
    # code 21, which leaves -0.6 mV
    codes, table = replay.search(model(), np.array([10.4]), np.array([0.0]), 0.0,
                                 np.random.default_rng(1))
    assert codes[0] == 21
    assert 10.4 + table[codes[0]] == pytest.approx(-0.6)


def test_search_follows_negative_offsets():
    codes, table = replay.search(model(), np.array([-7.3]), np.array([0.0]), 0.0,
                                 np.random.default_rng(1))
    assert codes[0] == 39
    assert -7.3 + table[codes[0]] == pytest.approx(-0.3)


def test_comparator_offset_shifts_the_result():
    codes, table = replay.search(model(), np.array([10.4]), np.array([2.0]), 0.0,
                                 np.random.default_rng(1))
    # the search nulls output minus comparator offset, so it stops near +2 mV
    assert 10.4 + table[codes[0]] == pytest.approx(1.4)


def test_residual_is_input_referred():
    outputs = [10.4] * 5
    residual, codes, _ = replay.replay(model(), outputs, [0.0] * 5, draws=50)
    assert np.all(codes == 21)
    assert np.allclose(residual, -0.6 / GAIN, rtol=1e-4)


def test_offsets_beyond_the_range_rail_and_count_over_the_limit():
    # 100 mV at the output is beyond the 32 mV range: code 0, 68 mV left
    figures = dict(replay.figures(model(), [100.0] * 4, [0.0] * 4, draws=20))
    assert figures["codes_at_rail"] == 20
    assert figures["residual_over_limit"] == 20
    assert figures["residual_max_mv"] == pytest.approx(68 / GAIN, rel=1e-4)


def test_percentiles_are_ordered_and_seeded():
    first = dict(replay.figures(model(), [0, 20, -20, 5], [0, 1, -1], draws=2000))
    second = dict(replay.figures(model(), [0, 20, -20, 5], [0, 1, -1], draws=2000))
    assert first == second
    assert first["residual_p50_mv"] <= first["residual_p90_mv"] <= first["residual_p99_mv"]
    assert first["residual_p99_mv"] <= first["residual_p99_9_mv"] <= first["residual_max_mv"]


@pytest.mark.parametrize("mean, expected", [(4.0, (32 - 4.0) / 5), (-6.0, (31 - 6.0) / 5)])
def test_coverage_counts_to_the_nearer_end(mean, expected):
    # 1 mV a code reaches offsets from -31 mV to +32 mV about mid-scale
    assert replay.coverage_sigma(model(), mean, 5.0) == pytest.approx(expected)


def test_too_few_samples_fail():
    with pytest.raises(replay.ModelError, match="at least 3"):
        replay.replay(model(), [1.0, 2.0], [0.0, 0.0, 0.0])


def test_command_fails_on_a_missing_run(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text(__import__("json").dumps(blocks()))
    status = replay.main([str(path), "--outputs", str(tmp_path / "absent"),
                          "--comparators", str(tmp_path / "absent")])
    assert status == 1
    assert capsys.readouterr().out == ""


def test_command_reads_run_logs(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text(__import__("json").dumps(blocks()))
    outputs, comparators = [], []
    for k, (output, comparator) in enumerate([(10.4, 0), (10.4, 0), (10.4, 0)]):
        for name, value, folders in (("out_diff_mv", output, outputs),
                                     ("offset_mv", comparator, comparators)):
            folder = tmp_path / f"{name}{k}"
            folder.mkdir()
            (folder / "run.log").write_text(f"{name} = {value}\n")
            folders.append(str(folder))
    assert replay.main([str(path), "--outputs", *outputs, "--comparators", *comparators,
                        "--draws", "10"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["residual_max_mv"]) == pytest.approx(0.6 / GAIN, rel=1e-4)
    assert float(printed["residual_over_limit"]) == 0


def test_command_reads_named_logs_and_figure(tmp_path, capsys):
    # Logs named directly, and the comparator's offset under its model-deck name
    path = tmp_path / "blocks.json"
    path.write_text(__import__("json").dumps(blocks()))
    outputs, comparators = [], []
    for k in range(3):
        output = tmp_path / f"output_seed{k}.log"
        output.write_text("out_diff_mv = 10.4\n")
        comparator = tmp_path / f"comparator_seed{k}.log"
        comparator.write_text("comparator_offset_mv = 2.0\ncomparator_noise_mv = 4.4\n")
        outputs.append(str(output))
        comparators.append(str(comparator))
    assert replay.main([str(path), "--outputs", *outputs, "--comparators", *comparators,
                        "--comparator-figure", "comparator_offset_mv", "--draws", "10"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["comparator_offset_mean_mv"]) == pytest.approx(2.0)
    # the search nulls the output less the comparator offset, which leaves 1.4 mV
    assert float(printed["residual_max_mv"]) == pytest.approx(1.4 / GAIN, rel=1e-4)


def test_command_fails_on_the_wrong_comparator_figure(tmp_path, capsys):
    path = tmp_path / "blocks.json"
    path.write_text(__import__("json").dumps(blocks()))
    logs = []
    for k in range(3):
        log = tmp_path / f"seed{k}.log"
        log.write_text("out_diff_mv = 10.4\ncomparator_offset_mv = 2.0\n")
        logs.append(str(log))
    assert replay.main([str(path), "--outputs", *logs, "--comparators", *logs, "--draws", "10"]) == 1
    assert "no 'offset_mv = ' line" in capsys.readouterr().err
