# ============================================================================
# test_measure.py    known-answer tests of the converter measurements
# ============================================================================

import math

import numpy as np
import pytest

from bucvtc import measure

STEP       = measure.LSB / 4
RAMP_COUNT = 161        # 1.50 to 2.00 V
HALF_STEP  = 0.125      # LSB, largest error of the histogram method here


# ---- ramp helpers ----------------------------------------------------------

def ramp(first=1.50, count=RAMP_COUNT):
    return first + STEP * np.arange(count)


def ideal_ramp_codes(offset=0):
    # exact integer codes, since ramp samples sit on the ideal transitions
    index = np.arange(RAMP_COUNT)
    return np.clip((index - 16) // 4 + offset, 0, measure.CODE_MAX)


def codes_from_levels(volts, levels):
    return np.searchsorted(levels, volts, side="right")


# ---- constants -------------------------------------------------------------

def test_ideal_levels_sit_on_the_stated_transitions():
    assert measure.IDEAL_LEVELS[0] == pytest.approx(1.5625)
    assert measure.IDEAL_LEVELS[15] == pytest.approx(1.75)
    assert measure.IDEAL_LEVELS[-1] == pytest.approx(1.9375)
    assert measure.IDEAL_LEVELS.size == 31


# ---- ideal converter -------------------------------------------------------

def test_ideal_converter_on_quarter_lsb_ramp():
    volts = ramp()
    codes = ideal_ramp_codes()
    levels = measure.transition_levels(volts, codes)

    assert np.max(np.abs(levels - measure.IDEAL_LEVELS)) / measure.LSB <= HALF_STEP + 1e-9
    assert measure.endpoint_lsb(levels) < 0.2
    assert measure.inl_lsb(levels) < 0.2
    assert measure.missing_codes(volts, codes) == 0
    assert measure.code_reversals(codes) == 0
    assert measure.max_error_lsb(volts, codes) == 0


def test_levels_follow_a_ramp_off_the_transition_grid():
    volts = ramp(first=1.50 + STEP * 0.3)
    levels = measure.transition_levels(volts, codes_from_levels(volts, measure.IDEAL_LEVELS))
    assert np.max(np.abs(levels - measure.IDEAL_LEVELS)) / measure.LSB <= HALF_STEP + 1e-9


def test_transition_level_uses_the_midpoint_of_the_step():
    volts = [1.0, 1.1, 1.2, 1.3]
    codes = [0, 0, 1, 1]
    levels = measure.transition_levels(volts, codes)
    assert levels[0] == pytest.approx(1.15)
    assert np.isnan(levels[1:]).all()


# ---- gain and offset -------------------------------------------------------

def test_ten_percent_gain_error_gives_hand_endpoint():
    # T_k = 1.55 V + 1.1 k LSB, so T31 sits 0.1 x 31 = 3.1 LSB high
    volts = ramp()
    levels_true = measure.RAIL_LOW + 1.1 * measure.LSB * np.arange(1, 32)
    levels = measure.transition_levels(volts, codes_from_levels(volts, levels_true))

    assert measure.endpoint_lsb(levels) == pytest.approx(3.1, abs=HALF_STEP + 1e-9)
    assert measure.inl_lsb(levels) < 0.2


@pytest.mark.parametrize("offset", [3, -3])
def test_offset_of_three_lsb_gives_three_lsb(offset):
    levels = measure.transition_levels(ramp(), ideal_ramp_codes(offset))
    assert measure.endpoint_lsb(levels) == pytest.approx(3.0, abs=HALF_STEP + 1e-9)
    assert measure.max_error_lsb(ramp(), ideal_ramp_codes(offset)) == 3


def test_transition_outside_the_ramp_counts_six_lsb():
    # +3 LSB offset on a ramp starting at 1.55 V: T1..T3 lie below its start
    volts = ramp(first=1.55, count=129)
    codes = np.clip((np.arange(129)) // 4 + 3, 0, 31)
    levels = measure.transition_levels(volts, codes)

    assert np.isnan(levels[:3]).all()
    assert np.isfinite(levels[3:]).all()
    assert measure.endpoint_lsb(levels) == 6.0
    with pytest.raises(ValueError, match="T1, T2, T3"):
        measure.inl_lsb(levels)


def test_transition_above_the_ramp_is_nan():
    volts = ramp(count=140)
    levels = measure.transition_levels(volts, ideal_ramp_codes()[:140])
    assert np.isnan(levels[-1])
    assert measure.endpoint_lsb(levels) == 6.0


def test_endpoint_picks_the_worse_end_in_both_orders():
    low_worse = measure.IDEAL_LEVELS.copy()
    low_worse[0] += 4 * measure.LSB
    low_worse[-1] -= 2 * measure.LSB
    high_worse = measure.IDEAL_LEVELS.copy()
    high_worse[0] -= 2 * measure.LSB
    high_worse[-1] += 4 * measure.LSB

    assert measure.endpoint_lsb(low_worse) == pytest.approx(4.0)
    assert measure.endpoint_lsb(high_worse) == pytest.approx(4.0)


# ---- INL -------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_inl_of_one_displaced_level(sign):
    # T16 moved by half an LSB: the fit keeps its slope and rises by 0.5/31
    levels = measure.IDEAL_LEVELS.copy()
    levels[15] += sign * 0.5 * measure.LSB
    profile = measure.inl_profile(levels)

    assert profile[15] == pytest.approx(sign * (0.5 - 0.5 / 31))
    assert profile[0] == pytest.approx(-sign * 0.5 / 31)
    assert measure.inl_lsb(levels) == pytest.approx(0.5 - 0.5 / 31)


def test_inl_is_in_lsb_of_the_fitted_slope():
    # a 2x gain with T16 moved by one ideal LSB is half a fitted LSB
    levels = measure.RAIL_LOW + 2 * measure.LSB * np.arange(1, 32)
    levels[15] += measure.LSB
    assert measure.inl_lsb(levels) == pytest.approx(0.5 - 0.5 / 31)


def test_inl_picks_the_larger_magnitude_in_both_orders():
    # the same shifts with both signs, so the worst level is negative then positive
    shift = np.zeros(31)
    shift[10] = 0.3
    shift[20] = -0.6
    for sign in (1, -1):
        levels = measure.IDEAL_LEVELS + sign * shift * measure.LSB
        profile = measure.inl_profile(levels)
        assert np.sign(profile[20]) == -sign
        assert 0.55 < abs(profile[20]) < 0.65
        assert measure.inl_lsb(levels) == pytest.approx(abs(profile[20]))


@pytest.mark.parametrize("sign", [1, -1])
def test_dnl_of_one_displaced_level(sign):
    # T16 moved by a quarter LSB widens one code and narrows the next
    levels = measure.IDEAL_LEVELS.copy()
    levels[15] += sign * 0.25 * measure.LSB
    profile = measure.dnl_profile(levels)
    assert profile.size == 30
    assert profile[14] == pytest.approx(sign * 0.25)
    assert profile[15] == pytest.approx(-sign * 0.25)
    assert abs(profile[0]) < 1e-9


def test_dnl_is_in_lsb_of_the_fitted_slope():
    levels = measure.RAIL_LOW + 2 * measure.LSB * np.arange(1, 32)
    levels[15] += measure.LSB
    assert measure.dnl_profile(levels)[14] == pytest.approx(0.5)


def test_dnl_needs_every_level():
    levels = measure.IDEAL_LEVELS.copy()
    levels[3] = np.nan
    with pytest.raises(ValueError):
        measure.dnl_profile(levels)


def test_model_agreement_picks_the_larger_difference_in_both_orders():
    first = [0.1, -0.2, 0.3]
    second = [0.0, 0.4, 0.2]
    assert measure.model_inl_agreement_lsb(first, second) == pytest.approx(0.6)
    assert measure.model_inl_agreement_lsb(second, first) == pytest.approx(0.6)
    assert measure.model_inl_agreement_lsb(first[::-1], second[::-1]) == pytest.approx(0.6)


# ---- missing codes and reversals -------------------------------------------

def test_one_removed_code_is_missing():
    codes = ideal_ramp_codes()
    codes[codes == 10] = 11
    assert measure.missing_codes(ramp(), codes) == 1
    assert measure.code_reversals(codes) == 0


def test_code_seen_only_off_the_rail_range_is_still_missing():
    codes = ideal_ramp_codes()
    codes[codes == 10] = 11
    codes[2] = 10
    assert measure.missing_codes(ramp(), codes) == 1


def test_missing_codes_range_ends_at_the_rail_codes():
    codes = ideal_ramp_codes()
    codes[codes == 31] = 30
    assert measure.missing_codes(ramp(), codes) == 0


def test_a_reversal_is_counted():
    codes = ideal_ramp_codes()
    codes[60] = codes[59] - 1
    assert measure.code_reversals(codes) == 1
    assert measure.code_reversals([3, 4, 4, 2, 5, 1]) == 2


def test_max_error_picks_the_larger_in_both_orders():
    volts = ramp()
    codes = ideal_ramp_codes()
    codes[40] += 2
    codes[100] -= 5
    assert measure.max_error_lsb(volts, codes) == 5
    assert measure.max_error_lsb(volts[::-1], codes[::-1]) == 5


def test_max_error_ignores_samples_off_the_rail_range():
    volts = ramp()
    codes = ideal_ramp_codes()
    codes[:10] = 7
    assert measure.max_error_lsb(volts, codes) == 0


# ---- pulse width -----------------------------------------------------------

def test_linearity_of_a_straight_line_is_zero():
    volts = np.linspace(1.55, 1.95, 17)
    widths = 0.3e-9 + 4.5e-9 * (volts - 1.55)
    assert measure.linearity_pct(volts, widths) == pytest.approx(0.0, abs=1e-9)
    assert measure.sensitivity_ps_mv(volts, widths) == pytest.approx(4.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_of_a_parabola(sign):
    # w = i^2 on i = 0..4: fit 4i - 2, residuals 2, -1, -2, -1, 2, span 16
    index = np.arange(5)
    volts = 1.55 + 0.1 * index
    widths = 1e-9 + sign * 0.1e-9 * index ** 2
    assert measure.linearity_pct(volts, widths) == pytest.approx(12.5)


def test_falling_sensitivity_keeps_its_sign():
    volts = np.linspace(1.55, 1.95, 5)
    widths = 2e-9 - 3e-9 * (volts - 1.55)
    assert measure.sensitivity_ps_mv(volts, widths) == pytest.approx(-3.0)


def test_linearity_ratio():
    assert measure.linearity_ratio(6.0, 2.0) == pytest.approx(3.0)
    assert measure.linearity_ratio(2.0, 6.0) == pytest.approx(1 / 3)
    with pytest.raises(ValueError, match="zero"):
        measure.linearity_ratio(6.0, 0.0)


# ---- aperture --------------------------------------------------------------

def test_aperture_interpolates_the_midpoint():
    # midpoint 16 lies 3/4 of the way from 13 to 17
    phases = [0.0, 1.0, 2.0, 3.0]
    codes = [12, 13, 17, 20]
    assert measure.aperture_ns(phases, codes, 12, 20) == pytest.approx(1.75)
    assert measure.aperture_ns(phases[::-1], codes[::-1], 12, 20) == pytest.approx(1.75)


def test_aperture_with_the_code_falling_over_phase():
    phases = [-1.0, 0.5, 0.0, 1.0, -0.5]
    codes = [20, 20, 20, 12, 20]
    assert measure.aperture_ns(phases, codes, 12, 20) == pytest.approx(0.75)
    assert measure.aperture_ns(phases, codes, 20, 12) == pytest.approx(0.75)


def test_aperture_on_a_code_at_the_midpoint():
    assert measure.aperture_ns([0, 1, 2], [12, 16, 20], 12, 20) == pytest.approx(1.0)


def test_aperture_fails_without_a_crossing():
    with pytest.raises(ValueError, match="never cross"):
        measure.aperture_ns([0, 1, 2], [12, 13, 14], 12, 20)
    with pytest.raises(ValueError, match="equals"):
        measure.aperture_ns([0, 1, 2], [12, 13, 14], 12, 12)
    with pytest.raises(ValueError, match="3 times"):
        measure.aperture_ns([0, 1, 2, 3], [12, 20, 12, 20], 12, 20)


# ---- dynamic code errors ---------------------------------------------------

def test_step_and_sine_errors_pick_the_larger_in_both_orders():
    assert measure.step_error_lsb(14, 12) == 2
    assert measure.step_error_lsb(12, 14) == 2
    assert measure.sine_error_lsb([10, 12], [11, 15]) == 3
    assert measure.sine_error_lsb([12, 10], [15, 11]) == 3


# ---- bad inputs ------------------------------------------------------------

@pytest.mark.parametrize("call", [
    lambda: measure.transition_levels(None, [0, 1]),
    lambda: measure.transition_levels([], []),
    lambda: measure.transition_levels([1.5, float("nan")], [0, 1]),
    lambda: measure.transition_levels([1.5, 1.6, 1.7], [0, 1]),
    lambda: measure.transition_levels([1.5, 1.6, 1.8], [0, 1, 2]),
    lambda: measure.transition_levels([1.7, 1.6, 1.5], [0, 1, 2]),
    lambda: measure.transition_levels([1.5, 1.6], [0, 32]),
    lambda: measure.transition_levels([1.5, 1.6], [0, 1.5]),
    lambda: measure.endpoint_lsb(measure.IDEAL_LEVELS[:30]),
    lambda: measure.endpoint_lsb(np.append(measure.IDEAL_LEVELS[:30], np.inf)),
    lambda: measure.missing_codes(ramp(first=1.56), ideal_ramp_codes()),
    lambda: measure.missing_codes(np.linspace(1.5, 2.0, 21), np.arange(21)),
    lambda: measure.code_reversals([5]),
    lambda: measure.code_reversals(["a", "b"]),
    lambda: measure.max_error_lsb([1.0, 1.1], [0, 0]),
    lambda: measure.model_inl_agreement_lsb([0.1], [0.1, 0.2]),
    lambda: measure.model_inl_agreement_lsb([], []),
    lambda: measure.linearity_pct([1.6, 1.7], [1e-9, 2e-9]),
    lambda: measure.linearity_pct([1.6, 1.7, 1.8], [1e-9, 1e-9, 1e-9]),
    lambda: measure.linearity_pct([1.6, 1.7, 1.8], [1e-9, float("nan"), 1e-9]),
    lambda: measure.sensitivity_ps_mv([1.6, 1.6], [1e-9, 2e-9]),
    lambda: measure.linearity_ratio(float("nan"), 2.0),
    lambda: measure.aperture_ns([0, 0, 1], [12, 20, 20], 12, 20),
    lambda: measure.sine_error_lsb([10, 11], [10]),
    lambda: measure.step_error_lsb(None, 12),
])
def test_bad_input_raises(call):
    with pytest.raises(ValueError):
        call()


# ---- simulator output ------------------------------------------------------

LOG = """
Circuit: vtc bench
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
pw                  =  1.234567e-09 at=  3.100000e-09
tf = 2.5e-10
pw = 1.5e-09
"""


def test_read_figures_takes_the_last_value():
    figures = measure.read_figures(LOG, ["pw", "TF"])
    assert figures == {"pw": 1.5e-09, "TF": 2.5e-10}


def test_read_figures_names_every_missing_figure():
    with pytest.raises(ValueError, match="missing lsb_ps, dnl_lsb"):
        measure.read_figures(LOG, ["pw", "lsb_ps", "dnl_lsb"])


@pytest.mark.parametrize("line", ["pw = failed", "pw = nan", "pw =", "pw = 1.2e-9x"])
def test_read_figures_rejects_a_garbled_number(line):
    with pytest.raises(ValueError, match="not a number"):
        measure.read_figures(LOG + line + "\n", ["pw"])


def test_read_figures_rejects_missing_text():
    with pytest.raises(ValueError):
        measure.read_figures(None, ["pw"])
    with pytest.raises(ValueError):
        measure.read_figures(LOG, [])


def write(tmp_path, text):
    path = tmp_path / "table.dat"
    path.write_text(text)
    return str(path)


def test_read_table_splits_wrdata_pairs(tmp_path):
    path = write(tmp_path, " 0.0 1.0 0.0 5.0\n 1e-9 2.0 1e-9 6.0\n")
    table = measure.read_table(path, ["a", "b"])
    assert table["time"].tolist() == [0.0, 1e-9]
    assert table["a"].tolist() == [1.0, 2.0]
    assert table["b"].tolist() == [5.0, 6.0]


def test_read_table_single_scale_with_names(tmp_path):
    path = write(tmp_path, "time a b\n0 1 5\n1 2 6\n")
    table = measure.read_table(path, ["a", "b"], single_scale=True)
    assert table["b"].tolist() == [5.0, 6.0]


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("\n\n", "no data"),
    ("0 1 0 5\n1 2 1\n", "line 2 has 3 fields"),
    ("0 1 0 5\n1 2 1 x\n", "not a"),
    ("0 1 0 5\n1 nan 1 6\n", "non-finite"),
    ("0 1 0 5\n1 2 7 6\n", "scale column"),
    ("time b time a\n0 1 0 5\n", "expected a, b"),
])
def test_read_table_rejects_bad_files(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(ValueError, match=message):
        measure.read_table(path, ["a", "b"])


def test_read_table_rejects_a_missing_file(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        measure.read_table(str(tmp_path / "absent.dat"), ["a"])


# ---- logic levels ----------------------------------------------------------

def test_logic_level_bands():
    assert measure.logic_level(0.0, 1.8) == 0
    assert measure.logic_level(0.35, 1.8) == 0
    assert measure.logic_level(1.45, 1.8) == 1
    assert measure.logic_level(1.8, 1.8) == 1


@pytest.mark.parametrize("volts", [0.9, 0.5, 1.3])
def test_logic_level_between_the_bands_is_unknown(volts):
    with pytest.raises(ValueError, match="unknown"):
        measure.logic_level(volts, 1.8, "CODE[2]")


@pytest.mark.parametrize("volts, vdd", [(None, 1.8), (float("nan"), 1.8), ("x", 1.8), (0.0, 0.0)])
def test_logic_level_rejects_garbled_input(volts, vdd):
    with pytest.raises(ValueError):
        measure.logic_level(volts, vdd)


# ---- sample count ----------------------------------------------------------

PERIOD = 10e-9


def sample_wave(pulses, periods=3, points=3001):
    """A 1.8 V clock waveform with the given (start, stop) pulses."""
    times = np.linspace(0.0, periods * PERIOD, points)
    volts = np.zeros_like(times)
    for start, stop in pulses:
        volts[(times >= start) & (times < stop)] = 1.8
    return times, volts


def windows(periods=3):
    return PERIOD * np.arange(periods + 1)


def test_sample_counts_zero_one_and_two_edges():
    # one sample in the first period, none in the second, two in the third
    times, volts = sample_wave([(4e-9, 8e-9), (23e-9, 24e-9), (25e-9, 27e-9)])
    counts = measure.sample_counts(times, volts, 0.9, windows())
    assert counts.tolist() == [1, 0, 2]
    with pytest.raises(ValueError, match="conversion 1 sampled 0 times, conversion 2 sampled 2 times"):
        measure.one_sample_each(counts)


def test_sample_counts_each_conversion_once():
    times, volts = sample_wave([(4e-9, 8e-9), (14e-9, 18e-9), (26e-9, 28e-9)])
    counts = measure.sample_counts(times, volts, 0.9, windows())
    assert counts.tolist() == [1, 1, 1]
    assert measure.one_sample_each(counts) == 3


def test_sample_counts_take_rising_edges_only():
    # a pulse high across a window boundary counts in the window where it rose
    times, volts = sample_wave([(8e-9, 13e-9), (24e-9, 26e-9)])
    assert measure.sample_counts(times, volts, 0.9, windows()).tolist() == [1, 0, 1]
    assert measure.sample_counts(times, 1.8 - volts, 0.9, windows()).tolist() == [0, 1, 1]


def test_sample_counts_use_the_threshold():
    times, volts = sample_wave([(4e-9, 8e-9)])
    volts = volts * 0.4                                   # a runt reaching 0.72 V
    assert measure.sample_counts(times, volts, 0.9, windows()).tolist() == [0, 0, 0]
    assert measure.sample_counts(times, volts, 0.5, windows()).tolist() == [1, 0, 0]


@pytest.mark.parametrize("call", [
    lambda: measure.sample_counts([], [], 0.9, windows()),
    lambda: measure.sample_counts([0, 1e-9], [0.0], 0.9, [0, 1e-9]),
    lambda: measure.sample_counts([0, 1e-9, 0.5e-9], [0, 1, 0], 0.9, [0, 0.5e-9]),
    lambda: measure.sample_counts([0, 1e-9], [0, float("nan")], 0.9, [0, 1e-9]),
    lambda: measure.sample_counts(*sample_wave([]), 0.9, windows(4)),
    lambda: measure.sample_counts(*sample_wave([]), 0.9, windows()[::-1]),
    lambda: measure.one_sample_each([]),
    lambda: measure.one_sample_each(None),
])
def test_sample_count_rejects_bad_input(call):
    with pytest.raises(ValueError):
        call()


# ---- trim words and clipping -----------------------------------------------

def test_word_steps_known_answer_in_both_orders():
    assert measure.word_steps(30, 31) == 1
    assert measure.word_steps(31, 30) == 1
    assert measure.word_steps(40, 37) == 3
    assert measure.word_steps(22, 22) == 0


@pytest.mark.parametrize("first, second", [(64, 3), (-1, 3), (2.5, 3), (None, 3), ("x", 3), (float("nan"), 1)])
def test_word_steps_rejects_bad_words(first, second):
    with pytest.raises(ValueError):
        measure.word_steps(first, second)
    with pytest.raises(ValueError):
        measure.word_steps(second, first)


def test_words_at_end():
    assert measure.words_at_end([30, 31]) == 0
    assert measure.words_at_end([0, 31]) == 1
    assert measure.words_at_end([31, 63]) == 1
    assert measure.words_at_end([63, 0]) == 2
    with pytest.raises(ValueError):
        measure.words_at_end([12, 70])


def test_clipped_codes():
    assert measure.clipped_codes([1, 15, 30]) == 0
    assert measure.clipped_codes([0, 15, 30]) == 1
    assert measure.clipped_codes([1, 15, 31]) == 1
    assert measure.clipped_codes([31, 0, 0]) == 3
    with pytest.raises(ValueError):
        measure.clipped_codes([1, 32])
    with pytest.raises(ValueError):
        measure.clipped_codes([])


# ---- ramp step limit -------------------------------------------------------

def test_missing_codes_accepts_half_lsb_steps_built_by_arange():
    volts = 1.50 + (measure.LSB / 2) * np.arange(81)
    assert measure.missing_codes(volts, measure.ideal_code(volts)) == 0


def test_missing_codes_refuses_a_step_just_over_half_an_lsb():
    volts = 1.50 + (0.51 * measure.LSB) * np.arange(80)
    with pytest.raises(ValueError, match="coarser than half an LSB"):
        measure.missing_codes(volts, measure.ideal_code(volts))


# ---- rest margin: later restore of V1 and V2 to the next clock edge ------------

def test_rest_margin_takes_the_later_restore_in_either_order():
    # conversion from 10 ns, next edge at 20 ns; restores at 17.5 and 18.5 ns
    assert measure.rest_margin_ns(17.5e-9, 18.5e-9, 20e-9, 10e-9) == pytest.approx(1.5)
    assert measure.rest_margin_ns(18.5e-9, 17.5e-9, 20e-9, 10e-9) == pytest.approx(1.5)


def test_rest_margin_is_negative_past_the_next_edge():
    assert measure.rest_margin_ns(17.5e-9, 20.4e-9, 20e-9, 10e-9) == pytest.approx(-0.4)


@pytest.mark.parametrize("v1, v2, edge, start", [
    (None, 18e-9, 20e-9, 10e-9),          # a restore that was not measured
    (17e-9, "x", 20e-9, 10e-9),           # a garbled value
    (float("nan"), 18e-9, 20e-9, 10e-9),
    (9e-9, 18e-9, 20e-9, 10e-9),          # an edge of the conversion before
    (17e-9, 18e-9, 10e-9, 20e-9),         # next edge and start swapped
])
def test_rest_margin_rejects_missing_or_wrong_edges(v1, v2, edge, start):
    with pytest.raises(ValueError):
        measure.rest_margin_ns(v1, v2, edge, start)


# ---- bench run logs --------------------------------------------------------

def test_run_log_needs_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR is not set"):
        measure.run_log("bench_post")


def test_run_log_needs_its_log(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="no run log"):
        measure.run_log("bench_post")


def test_run_log_reads_the_log(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("width = 1.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.run_log("bench_post") == "width = 1.5\n"


def test_print_figures_puts_notes_first(capsys):
    measure.print_figures({"gain_ratio": 0.97412345}, ["no pulse"])
    assert capsys.readouterr().out.splitlines() == ["note: no pulse", "gain_ratio = 0.974123"]
