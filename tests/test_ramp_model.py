# ============================================================================
# test_ramp_model.py    the ramp's model figures against known transfers
# ============================================================================

import numpy as np
import pytest

from bucvtc import blocks, measure, model, ramp

LSB_TIME = 56e-12                   # s, TDC code width
GAIN     = LSB_TIME / 0.0125        # s/V: one code per 12.5 mV
BOW      = 2e-9                     # s/V^2 of pulse width
WORD     = 40
RAILS    = np.linspace(1.50, 2.00, 41)
RAMP     = ramp.START + ramp.STEP * np.arange(ramp.POINTS)


def curved(bow=BOW):
    """PW = 2.12 ns + GAIN (V - 1.75) + bow (V - 1.75)^2 at the vtc edges word."""
    fall = 2.0e-9 - 0.4 * GAIN * (RAILS - 1.50)
    rise = fall + 2.12e-9 + GAIN * (RAILS - 1.75) + bow * (RAILS - 1.75) ** 2
    edges = model.Edges(rails=RAILS, fall=fall, rise=rise, sample_lag=np.full(RAILS.size, 0.1e-9),
                        launch_rails=RAILS, launch_lag=np.full(RAILS.size, 0.1e-9), word=48)
    divider = model.Divider(sense_rails=[1.50, 2.00], sense_vns=[1.35, 1.80], sense_vps=[0.54, 0.72],
                            cal_reference=1.75, cal_vns=0.9 * 1.75, cal_vps=0.36 * 1.75)
    words = np.array([0, 16, 32, 48, 63])
    trim = model.Trim(words=words, widths=2.12e-9 + 0.4 * LSB_TIME * (words - 48))
    tdc = model.Tdc(thresholds=2.12e-9 + (np.arange(1, 33) - 16) * LSB_TIME, unsampled=16)
    return model.Converter(divider, edges, trim, tdc)


def exact_levels(bow=BOW, word=WORD):
    """Transition levels of the curved transfer, solved in closed form."""
    shift = 0.4 * LSB_TIME * (word - 48)
    targets = (np.arange(1, 32) - 16) * LSB_TIME - shift
    return 1.75 + (-GAIN + np.sqrt(GAIN ** 2 + 4 * bow * targets)) / (2 * bow)


def figures(monkeypatch, levels, built=None):
    monkeypatch.setattr(blocks, "converter_model", lambda folder, inputs, vdd: built or curved())
    problems = []
    found = ramp.model_figures("blocks", {}, 1.8, RAMP, WORD, levels, problems)
    return found, problems


def ramp_levels(built):
    return measure.transition_levels(RAMP, built.codes(RAMP, WORD)[0])


def test_transistors_equal_to_the_model_agree_on_the_ramp(monkeypatch):
    exact = measure.inl_profile(exact_levels())
    found, problems = figures(monkeypatch, ramp_levels(curved()))
    assert not problems
    assert 0.5 < np.max(np.abs(exact)) < 2
    assert found["model_inl_agreement_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert found["model_inl_ramp_lsb"] == pytest.approx(np.max(np.abs(exact)), abs=0.3)
    # The sweep keeps the ramp's rounding out of the model, so that figure
    # holds the transistors' rounding of half a ramp step and its line fit.
    assert found["model_inl_fine_agreement_lsb"] < 0.4


def test_exact_transistor_levels_agree_with_the_sweep(monkeypatch):
    found, _ = figures(monkeypatch, exact_levels())
    assert found["model_inl_fine_agreement_lsb"] == pytest.approx(0.0, abs=0.02)


def test_transistor_inl_twice_the_model_disagrees_by_the_model_inl(monkeypatch):
    bent = ramp_levels(curved(2 * BOW))
    found, _ = figures(monkeypatch, bent)
    # the model's INL is about half of the transistors'
    transistor = np.max(np.abs(measure.inl_profile(bent)))
    assert found["model_inl_agreement_lsb"] == pytest.approx(transistor / 2, abs=0.3)
    assert found["model_inl_agreement_lsb"] > 0.5


def test_the_transfer_figures_are_named_as_the_model(monkeypatch):
    found, _ = figures(monkeypatch, exact_levels())
    for name in ("offset_before_lsb", "offset_after_lsb", "gain", "inl_lsb", "dnl_lsb", "searched_word",
                 "inl_ramp_lsb", "inl_agreement_lsb", "inl_fine_agreement_lsb"):
        assert f"model_{name}" in found
    assert not [name for name in found if not name.startswith("model_")]
    assert found["model_gain"] == pytest.approx(1.0, abs=0.05)


def test_transistor_levels_outside_the_ramp_give_no_agreement(monkeypatch):
    levels = exact_levels()
    levels[0] = np.nan
    found, problems = figures(monkeypatch, levels)
    assert not problems
    assert "model_inl_agreement_lsb" not in found


def test_a_block_figure_that_fails_is_a_problem(monkeypatch):
    def broken(folder, inputs, vdd):
        raise ValueError("tdc_thresholds: figure data7 is missing")
    monkeypatch.setattr(blocks, "converter_model", broken)
    problems = []
    found = ramp.model_figures("blocks", {}, 1.8, RAMP, WORD, exact_levels(), problems)
    assert found == {}
    assert problems and "data7" in problems[0]
