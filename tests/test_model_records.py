# ============================================================================
# test_model_records.py    reading the model bench's runs for the records
# ============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)

LOG = """model: 4 of 4 block decks finished (tdc_thresholds, 79 s)
note: figures of the Python model, on parameters from the vtc edges decks at this corner
note: processor time of the block decks: vtc_edges 28 s, tdc_thresholds 51 s, divider_taps 0 s
searched_word = 37
offset_before_lsb = 1.916
offset_after_lsb = 0.06
offset_before_signed_lsb = -1.916
offset_after_signed_lsb = -0.06
gain = 1.00509
"""


def test_figures_and_processor_time_of_a_run():
    figures, seconds = records.read_run(LOG)
    assert figures["searched_word"] == 37
    assert figures["offset_before_signed_lsb"] == pytest.approx(-1.916)
    assert figures["gain"] == pytest.approx(1.00509)
    assert seconds == pytest.approx(79)


@pytest.mark.parametrize("text", ["", LOG.replace("searched_word = 37\n", ""),
                                  LOG.replace("gain = 1.00509", "gain = garbled")])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        records.read_run(text)


def test_runs_are_read_from_each_run_folder(tmp_path):
    for name, word in (("sample1", 37), ("sample2", 39)):
        folder = tmp_path / "spec" / "model_transfer" / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(LOG.replace("searched_word = 37", f"searched_word = {word}"))
    runs = records.read_runs(tmp_path, "model_transfer")
    assert {name: figures["searched_word"] for name, (figures, _) in runs.items()} == {"sample1": 37,
                                                                                      "sample2": 39}
    with pytest.raises(ValueError, match="no run"):
        records.read_runs(tmp_path, "model")


def test_spread_names_the_worst_sample_in_either_order():
    rows = [["a", 1.02] + [0.0] * 7, ["b", 0.90] + [0.0] * 7, ["c", 1.05] + [0.0] * 7]
    gain = records.spread(["a", "b", "c"], rows)[0]
    assert gain[0] == "gain" and gain[5] == "b"
    assert gain[3] == pytest.approx(0.90) and gain[4] == pytest.approx(1.05)
    reordered = records.spread(["c", "b", "a"], rows[::-1])[0]
    assert reordered[5] == "b"


def test_a_figure_missing_in_a_sample_is_counted():
    rows = [["a", 1.0, 0.5] + [0.0] * 6, ["b", np.nan, -0.7] + [0.0] * 6]
    table = records.spread(["a", "b"], rows)
    assert table[0][6] == 1
    assert table[1][5] == "b"


def test_rst_table_lines_up():
    text = records.rst_table(["Corner", "Gain"], [["tt", 1.0051], ["ss_cold", np.nan]])
    lines = text.splitlines()
    assert lines[0] == lines[2] == lines[-1] == "=======  ====="
    assert lines[1] == "Corner   Gain"
    assert lines[3] == "tt       1.005" and lines[4] == "ss_cold  none"


def test_a_word_is_worst_farthest_from_the_mean():
    words = records.SPREAD.index("searched_word") + 1
    rows = []
    for name, word in (("a", 30), ("b", 38), ("c", 36)):
        row = [name] + [0.0] * len(records.SPREAD)
        row[1] = 1.0
        row[words] = word
        rows.append(row)
    assert records.spread(["a", "b", "c"], rows)[words - 1][5] == "a"
    assert records.spread(["c", "b", "a"], rows[::-1])[words - 1][5] == "a"


def test_the_tables_need_no_new_runs(tmp_path):
    folder = tmp_path / "model_corners_tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(LOG)
    runs = records.simulate("model", "tt", 0, tmp_path / "model_corners_tt", again=False)
    assert runs["tt"][0]["searched_word"] == 37
