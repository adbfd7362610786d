# ============================================================================
# test_model.py    known-answer tests of the converter model
# ============================================================================

import math

import numpy as np
import pytest

from bucvtc import measure, model

LSB_TIME  = 56e-12               # s, TDC code width
GAIN      = LSB_TIME / 0.0125    # s/V of pulse width: one code per 12.5 mV
WORD      = 48                   # the vtc bench's own trim word
STEP      = 0.4 * LSB_TIME       # s a trim word
LAG       = 0.1e-9               # s, V1 to PWM and V2 to V2D
RAILS     = np.linspace(1.50, 2.00, 21)


# ---- a straight converter ------------------------------------------------------

def divider(cal_shift=0.0):
    """Taps at 0.9 and 0.36 of the rail; CAL adds cal_shift volts of rail to both."""
    return model.Divider(sense_rails=[1.50, 2.00], sense_vns=[1.35, 1.80], sense_vps=[0.54, 0.72],
                         cal_reference=1.75, cal_vns=0.9 * (1.75 + cal_shift),
                         cal_vps=0.36 * (1.75 + cal_shift))


def edges(slope=GAIN):
    """PW at the TDC inputs is 2.12 ns at 1.75 V and moves slope seconds a volt."""
    fall = 2.0e-9 - 0.4 * GAIN * (RAILS - 1.50)
    rise = fall + 2.12e-9 + slope * (RAILS - 1.75)
    return model.Edges(rails=RAILS, fall=fall, rise=rise, sample_lag=np.full(RAILS.size, LAG),
                       launch_rails=RAILS, launch_lag=np.full(RAILS.size, LAG), word=WORD)


def tdc(shift_lsb=0.0, width=LSB_TIME):
    """Flop k reads 1 above 2.12 ns + (k - 16) codes, so T16 sits at 1.75 V."""
    levels = 2.12e-9 + (np.arange(1, 33) - 16 + shift_lsb) * width
    return model.Tdc(thresholds=levels, unsampled=16)


def trim(step=STEP):
    words = np.array([0, 16, 32, 48, 63])
    return model.Trim(words=words, widths=2.12e-9 + step * (words - WORD))


def converter(shift_lsb=0.0, width=LSB_TIME, step=STEP, cal_shift=0.0):
    return model.Converter(divider(cal_shift), edges(), trim(step), tdc(shift_lsb, width))


# ---- transfer ---------------------------------------------------------------------

def test_pulse_is_delta_plus_tr_less_tf_with_the_lags():
    built = converter()
    assert built.sense_pulse(1.75, WORD) == pytest.approx(2.12e-9, abs=1e-15)
    assert built.sense_pulse(1.7625, WORD) - built.sense_pulse(1.75, WORD) == pytest.approx(LSB_TIME, rel=1e-9)
    assert built.sense_pulse(1.75, WORD + 5) - built.sense_pulse(1.75, WORD) == pytest.approx(5 * STEP, rel=1e-9)


def test_straight_converter_has_zero_inl_unit_gain_and_no_offset():
    values, _ = model.transfer_figures(converter(), WORD)
    assert values["inl_lsb"] < 0.01
    assert values["dnl_lsb"] < 0.02
    assert values["gain"] == pytest.approx(1.0, abs=0.002)
    assert values["offset_before_lsb"] < 0.01
    assert values["lsb_ps"] == pytest.approx(56.0)
    assert values["trim_step_lsb"] == pytest.approx(0.4)


@pytest.mark.parametrize("shift", [3.0, -3.0])
def test_offset_before_trim_keeps_its_size_and_sign(shift):
    built = converter(shift_lsb=shift)
    values, _ = model.transfer_figures(built, WORD)
    assert values["offset_before_lsb"] == pytest.approx(abs(shift), abs=0.01)
    assert values["offset_before_signed_lsb"] == pytest.approx(shift, abs=0.01)
    signed, bound = model.offset_lsb(*built.sweep(WORD))
    assert signed == pytest.approx(shift, abs=0.01)
    assert not bound


def test_search_leaves_a_known_residue():
    # Thresholds 3 codes up: the largest word whose pulse stays under flop 16
    # is 48 + 7, and there T16 lies 0.2 LSB above 1.75 V.
    built = converter(shift_lsb=3.0)
    assert built.search() == 55
    values, _ = model.transfer_figures(built, WORD)
    assert values["searched_word"] == 55
    assert values["offset_after_lsb"] == pytest.approx(0.2, abs=0.01)


def test_search_runs_to_the_ends_of_the_range():
    assert converter(shift_lsb=-40.0).search() == 0
    assert converter(shift_lsb=40.0).search() == 63


def test_search_reads_the_reference_through_cal():
    # CAL puts the taps one LSB of rail higher than the sense rail of 1.75 V,
    # so the search sees a pulse one code wider and stops 2.5 words lower.
    assert converter(shift_lsb=3.0, cal_shift=0.0125).search() == 52


def test_a_halved_code_width_doubles_the_gain():
    values, _ = model.transfer_figures(converter(width=LSB_TIME / 2), WORD)
    assert values["gain"] == pytest.approx(2.0, abs=0.005)
    assert values["lsb_ps"] == pytest.approx(28.0)
    assert values["trim_step_lsb"] == pytest.approx(0.8)


def test_codes_clamp_at_31_with_over_from_flop_32():
    built = converter()
    codes, over = built.codes(np.array([1.50, 1.7501, 1.945, 1.955, 2.00]), WORD)
    assert codes.tolist() == [0, 16, 31, 31, 31]
    assert over.tolist() == [False, False, False, True, True]


def test_offset_outside_the_sweep_is_a_bound():
    values, notes = model.transfer_figures(converter(shift_lsb=-40.0), WORD)
    assert values["offset_before_lsb"] == pytest.approx(20.0)
    assert any("at least" in note for note in notes)


def test_a_pulse_narrowing_with_the_rail_fails():
    with pytest.raises(ValueError, match="widen"):
        model.Converter(divider(), edges(slope=-GAIN), trim(), tdc())


def test_a_swapped_trim_sign_moves_the_search_the_other_way():
    assert converter(shift_lsb=3.0, step=-STEP).search() == 0


def test_rail_outside_the_bench_points_fails():
    with pytest.raises(ValueError, match="outside"):
        converter().sense_pulse(2.05, WORD)


# ---- divider --------------------------------------------------------------------

def test_divider_ratio_and_cal_rail():
    built = divider(cal_shift=0.0125)
    assert built.ratio("vns") == pytest.approx(0.9)
    assert built.ratio("vps") == pytest.approx(0.36)
    assert built.sense_rail("vns", 1.75) == pytest.approx(1.7625)


# ---- missing or garbled figures ---------------------------------------------------------

@pytest.mark.parametrize("make", [
    lambda: model.Divider([1.5, 2.0], [1.35, math.nan], [0.54, 0.72], 1.75, 1.575, 0.63),
    lambda: model.Divider([1.5, 2.0], [1.80, 1.35], [0.54, 0.72], 1.75, 1.575, 0.63),
    lambda: model.Divider([1.5, 2.0], [1.35], [0.54, 0.72], 1.75, 1.575, 0.63),
    lambda: model.Divider([1.5, 2.0], [1.35, 1.8], [0.54, 0.72], "garbled", 1.575, 0.63),
    lambda: model.Edges(RAILS, np.full(21, -1e-9), np.full(21, 3e-9), np.full(21, LAG), RAILS,
                        np.full(21, LAG), WORD),
    lambda: model.Edges(RAILS[::-1], np.full(21, 1e-9), np.full(21, 3e-9), np.full(21, LAG), RAILS,
                        np.full(21, LAG), WORD),
    lambda: model.Edges(RAILS, np.full(21, 1e-9), np.full(20, 3e-9), np.full(21, LAG), RAILS,
                        np.full(21, LAG), WORD),
    lambda: model.Edges(RAILS, np.full(21, 1e-9), np.full(21, 3e-9), np.full(21, LAG), RAILS,
                        np.full(21, LAG), 64),
    lambda: model.Trim([48, 48], [2e-9, 2.1e-9]),
    lambda: model.Trim([0, 63], [2e-9, math.inf]),
    lambda: model.Tdc(np.arange(31) * 1e-11, 16),
    lambda: model.Tdc(np.full(32, 1e-9), 16).lsb,
    lambda: model.Tdc(None, 16),
    lambda: model.Stage(1e-3, 0.0, 1e-5, 1e-9),
    lambda: model.Stage(math.nan, 1e9, 1e-5, 1e-9),
])
def test_missing_or_garbled_block_figures_fail(make):
    with pytest.raises(ValueError):
        make()


# ---- noise ----------------------------------------------------------------------

def test_band_noise_of_a_white_density():
    frequencies = np.logspace(4, 10, 241)
    density = np.full(frequencies.size, 10e-9)
    assert model.band_noise(frequencies, density, 1e6, 1e9) == pytest.approx(10e-9 * math.sqrt(1e9 - 1e6), rel=1e-3)


def test_band_noise_of_a_one_pole_roll_off():
    # kT/C-like: a density of 1/(1 + (f/fp)^2) integrates to fp pi / 2 over all frequencies.
    frequencies = np.logspace(0, 12, 1201)
    pole = 1e6
    density = 1e-8 / np.sqrt(1 + (frequencies / pole) ** 2)
    expected = 1e-8 * math.sqrt(pole * (math.atan(1e12 / pole) - math.atan(1 / pole)))
    assert model.band_noise(frequencies, density, 1, 1e12) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("low, high", [(1e3, 1e9), (1e6, 1e11), (1e9, 1e6), (0, 1e9)])
def test_band_noise_outside_the_sweep_fails(low, high):
    frequencies = np.logspace(4, 10, 61)
    with pytest.raises(ValueError):
        model.band_noise(frequencies, np.full(61, 1e-9), low, high)


def test_band_edge_of_one_nanosecond():
    assert model.band_edge(1e-9) == pytest.approx(1 / (2 * math.pi ** 2 * 1e-9))
    with pytest.raises(ValueError):
        model.band_edge(-1e-9)


def stage(fast_ps=0.0, slow_ps=0.0):
    """A stage with the given fast and slow timing noise: 1 mV over 1 V/ns is 1 ps."""
    return model.Stage(fast_volts=fast_ps * 1e-3, slope=-1e9, tap_volts=1e-4, sensitivity=slow_ps * 1e-8)


def test_jitter_adds_independent_parts():
    total, parts = model.jitter(stage(3), stage(4), stage(0), stage(0), stage(0), 10)
    assert total == pytest.approx(5e-12)
    assert parts["tf"] == pytest.approx(3e-12)
    assert parts["tr"] == pytest.approx(4e-12)


def test_jitter_of_the_line_grows_with_the_stages_crossed():
    _, parts = model.jitter(stage(), stage(), stage(), stage(1), stage(2), 4)
    assert parts["line"] == pytest.approx(math.sqrt(2 * 1 + 2 * 4) * 1e-12)
    _, parts = model.jitter(stage(), stage(), stage(), stage(1), stage(2), 5)
    assert parts["line"] == pytest.approx(math.sqrt(3 * 1 + 2 * 4) * 1e-12)


def test_common_bias_noise_of_delta_and_line_subtracts():
    # Two delta stages of 1 ps each against two stage_n of 1 ps on the same tap
    total, parts = model.jitter(stage(), stage(), stage(slow_ps=1), stage(slow_ps=1), stage(), 3)
    assert parts["delta"] == pytest.approx(2e-12)
    assert parts["line"] == pytest.approx(2e-12)
    assert total == pytest.approx(0.0, abs=1e-18)


def test_jitter_figures_are_in_code_widths_of_the_top_code():
    stages = {"fall": stage(5.6), "rise": stage(), "delta": stage(), "stage_n": stage(), "stage_p": stage()}
    values = model.jitter_figures(stages, LSB_TIME, 16)
    assert values["jitter_lsb"] == pytest.approx(0.1)
    assert values["jitter_tf_lsb"] == pytest.approx(0.1)
    assert values["jitter_ps"] == pytest.approx(5.6)
    assert values["jitter_width_ps"] == pytest.approx(56)
    assert model.jitter_figures(stages, 2 * LSB_TIME, 16)["jitter_lsb"] == pytest.approx(0.05)


def test_the_top_code_crosses_the_unsampled_stages_too():
    stages = {"fall": stage(), "rise": stage(), "delta": stage(), "stage_n": stage(1), "stage_p": stage(1)}
    # 16 + 31 stages of 1 ps each
    assert model.jitter_figures(stages, 1e-12, 16)["jitter_line_lsb"] == pytest.approx(math.sqrt(47))
    assert model.jitter_figures(stages, 1e-12, 0)["jitter_line_lsb"] == pytest.approx(math.sqrt(31))


@pytest.mark.parametrize("width", [0.0, -56e-12, float("nan"), None])
def test_a_code_width_that_is_not_positive_fails(width):
    stages = {"fall": stage(), "rise": stage(), "delta": stage(), "stage_n": stage(), "stage_p": stage()}
    with pytest.raises(ValueError, match="code width"):
        model.jitter_figures(stages, width, 16)
