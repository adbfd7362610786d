# ============================================================================
# test_model_records.py    reading the model figures that signoff sim prints
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_records", ROOT / "scripts" / "model_records.py")
records = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(records)


def test_figures_of_each_run():
    text = ("model tt_sample_1: gain=0.97, offset_after_lsb=0.12\n"
            "row model_jitter, met: 0.04 LSB rms (at most 0.1) at tt\n"
            "model tt_sample_2: gain=1.02, offset_after_lsb=-0.3\n")
    runs = records.parse(text)
    assert runs == {"tt_sample_1": {"gain": 0.97, "offset_after_lsb": 0.12},
                    "tt_sample_2": {"gain": 1.02, "offset_after_lsb": -0.3}}


@pytest.mark.parametrize("text", ["", "row model_jitter, met\n", "model tt: gain=garbled\n"])
def test_missing_or_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        records.parse(text)
