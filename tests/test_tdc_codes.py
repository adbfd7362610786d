# ============================================================================
# test_tdc_codes.py    tests of the TDC code-width measurement
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from bucvtc import tdc_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "tdc_post.py")

LSB    = 56e-12
START  = 2.0e-9
SAMPLE = 3.0e-9


# ---- synthetic runs ----------------------------------------------------------

def uniform_taps(widths=None):
    widths = np.full(31, LSB) if widths is None else np.asarray(widths)
    return START + np.concatenate(([0.0], np.cumsum(widths)))


def log_text(taps, clocks, rise=(30e-12,) * 4, fall=(30e-12,) * 4, vhalf=0.9,
             levels=None, drop=(), replace=None):
    """ngspice-style log of one tdc bench run."""
    lines = []
    for k, value in enumerate(taps, start=1):
        lines.append(f"tap{k}                =  {value:.6e}")
    for k, value in enumerate(clocks, start=1):
        lines.append(f"clk{k}                =  {value:.6e}")
    if levels is None:
        decisions = np.asarray(taps) - np.asarray(clocks) + tdc_codes.tap_offsets(rise, fall)
        passed = decisions < 0
        odd = np.arange(1, 33) % 2 == 1
        levels = np.where(passed != odd, 2 * vhalf, 0.0)
    for k, value in enumerate(levels, start=1):
        lines.append(f"q{k}                  =  {value:.6e}")
    for k in range(1, 33):
        lines.append(f"clear{k}              =  {7.8e-9 + k * 1e-13:.6e}")
    lines.append("ckv_fall            =  7.550000e-09")
    lines.append("launch_after        =  1.0e-05")
    lines.append("sample_after        =  3.0e-04")
    lines.append(f"vhalf = {vhalf:.6e}")
    clock = 0.9e-9
    lines.append(f"rep_clk             =  {clock:.6e}")
    for r, value in enumerate(rise, start=1):
        lines.append(f"rep_dr{r}             =  {clock - value:.6e}")
    for r, value in enumerate(fall, start=1):
        lines.append(f"rep_df{r}             =  {clock - value:.6e}")
    for sense in "rf":
        for r in range(1, 5):
            lines.append(f"rep_bracket_{sense}{r} = 1.000000e+00")
            lines.append(f"rep_span_{sense}{r} = 4.394531e-13")
    text = "\n".join(line for line in lines if line.split()[0] not in drop) + "\n"
    if replace:
        for old, new in replace.items():
            text = text.replace(old, new)
    return text


def widths_of(text):
    figures = tdc_codes.read_log(text)
    rise, fall = tdc_codes.replica_setups(figures)
    decisions = tdc_codes.decision_times(tdc_codes.tap_arrivals(figures),
                                         tdc_codes.clock_arrivals(figures),
                                         tdc_codes.tap_offsets(rise, fall))
    return tdc_codes.code_widths(decisions)


# ---- code widths -------------------------------------------------------------

def test_uniform_line_gives_lsb_and_no_dnl():
    widths = widths_of(log_text(uniform_taps(), np.full(32, SAMPLE)))
    assert tdc_codes.lsb(widths) == pytest.approx(56e-12, rel=1e-4)
    assert tdc_codes.dnl_lsb(widths) == pytest.approx(0.0, abs=1e-3)
    assert tdc_codes.missing_codes(widths) == 0


def test_one_slow_stage():
    widths = np.full(31, LSB)
    widths[9] = 2 * LSB
    measured = widths_of(log_text(uniform_taps(widths), np.full(32, SAMPLE)))
    mean = (30 + 2) * LSB / 31
    assert tdc_codes.lsb(measured) == pytest.approx(mean, rel=1e-4)
    assert tdc_codes.dnl_lsb(measured) == pytest.approx(2 * LSB / mean - 1, rel=1e-3)
    assert tdc_codes.dnl_lsb(measured) == pytest.approx(0.9375, rel=1e-3)


def test_swapped_taps_give_a_missing_code():
    taps = uniform_taps()
    taps[[9, 10]] = taps[[10, 9]]
    widths = widths_of(log_text(taps, np.full(32, SAMPLE)))
    assert tdc_codes.missing_codes(widths) == 1
    assert tdc_codes.lsb(widths) == pytest.approx(LSB, rel=1e-4)


def test_dnl_picks_the_worst_in_either_order():
    wide_first = np.full(31, LSB)
    wide_first[3], wide_first[20] = 1.5 * LSB, 0.2 * LSB
    narrow_first = np.full(31, LSB)
    narrow_first[3], narrow_first[20] = 0.2 * LSB, 1.5 * LSB
    for widths in (wide_first, narrow_first):
        mean = widths.mean()
        assert tdc_codes.dnl_lsb(widths) == pytest.approx(1 - 0.2 * LSB / mean, rel=1e-6)


def test_clock_arrival_and_offset_enter_with_their_signs():
    decisions = tdc_codes.decision_times([1.0e-9, 1.1e-9, 1.2e-9],
                                         [1.1e-9, 1.1e-9, 1.0e-9],
                                         [30e-12, 0.0, 10e-12])
    assert decisions == pytest.approx([-70e-12, 0.0, 210e-12], abs=1e-15)


def test_late_clock_branch_narrows_the_code_before_it():
    clocks = np.full(32, SAMPLE)
    clocks[16:] += 20e-12
    widths = widths_of(log_text(uniform_taps(), clocks))
    assert widths[15] == pytest.approx(LSB - 20e-12, abs=1e-15)
    assert tdc_codes.clock_skew(clocks) == pytest.approx(20e-12, abs=1e-15)


def test_odd_taps_take_the_falling_offsets():
    offsets = tdc_codes.tap_offsets([1, 2, 3, 4], [10, 20, 30, 40])
    assert list(offsets[:10]) == [10, 1, 20, 2, 30, 3, 40, 4, 10, 1]


def test_setup_difference_alternates_the_widths():
    # falling data needs 20 ps more setup, so odd-to-even codes narrow
    widths = widths_of(log_text(uniform_taps(), np.full(32, SAMPLE),
                                rise=(30e-12,) * 4, fall=(50e-12,) * 4))
    assert widths[0] == pytest.approx(LSB - 20e-12, abs=1e-15)
    assert widths[1] == pytest.approx(LSB + 20e-12, abs=1e-15)
    mean = (16 * 36 + 15 * 76) / 31
    assert tdc_codes.dnl_lsb(widths) == pytest.approx(76 / mean - 1, rel=1e-3)


def test_large_setup_difference_makes_bubbles_that_a_count_absorbs():
    widths = widths_of(log_text(uniform_taps(), np.full(32, SAMPLE),
                                rise=(30e-12,) * 4, fall=(100e-12,) * 4))
    assert tdc_codes.missing_codes(widths) == 16
    decisions = START + np.arange(32) * LSB + tdc_codes.tap_offsets([30e-12] * 4,
                                                                    [100e-12] * 4)
    counted = tdc_codes.count_widths(decisions)
    assert tdc_codes.missing_codes(counted) == 0
    assert counted[0] == pytest.approx(14e-12, abs=1e-15)


def test_reversed_line_fails():
    with pytest.raises(ValueError, match="out of order"):
        tdc_codes.lsb(np.full(31, -LSB))


# ---- cross-checks ------------------------------------------------------------

def test_captured_word_agrees_with_decisions():
    taps = uniform_taps()
    figures = tdc_codes.read_log(log_text(taps, np.full(32, SAMPLE)))
    decisions = tdc_codes.decision_times(taps, np.full(32, SAMPLE),
                                         tdc_codes.tap_offsets([30e-12] * 4, [30e-12] * 4))
    passed = tdc_codes.check_capture(decisions, tdc_codes.captured_levels(figures), 0.9)
    assert passed == int(np.count_nonzero(decisions < 0))
    assert 10 < passed < 32


def test_captured_word_that_disagrees_fails():
    taps = uniform_taps()
    decisions = taps - SAMPLE + 30e-12
    levels = np.where(np.arange(1, 33) % 2 == 1, 1.8, 0.0)    # idle word
    with pytest.raises(ValueError, match="flop 1 captured not passed"):
        tdc_codes.check_capture(decisions, levels, 0.9)


def test_latch_set_again_fails():
    text = log_text(uniform_taps(), np.full(32, SAMPLE),
                    replace={"launch_after        =  1.0e-05": "launch_after = 1.79"})
    with pytest.raises(ValueError, match="launch latch"):
        tdc_codes.check_reset(tdc_codes.read_log(text))


def test_line_clear_time():
    figures = tdc_codes.read_log(log_text(uniform_taps(), np.full(32, SAMPLE)))
    assert tdc_codes.line_clear(figures) == pytest.approx(0.25e-9 + 32e-13, abs=1e-15)


# ---- bad logs ----------------------------------------------------------------

def test_missing_tap_fails():
    text = log_text(uniform_taps(), np.full(32, SAMPLE), drop=("tap17",))
    with pytest.raises(ValueError, match="missing tap17"):
        tdc_codes.tap_arrivals(tdc_codes.read_log(text))


def test_missing_clock_fails():
    text = log_text(uniform_taps(), np.full(32, SAMPLE), drop=("clk32",))
    with pytest.raises(ValueError, match="missing clk32"):
        tdc_codes.clock_arrivals(tdc_codes.read_log(text))


def test_garbled_tap_fails():
    text = log_text(uniform_taps(), np.full(32, SAMPLE))
    text = text.replace("tap5                =  2.224000e-09", "tap5                =  2.2x4e-09")
    with pytest.raises(ValueError, match="not a number: tap5"):
        tdc_codes.tap_arrivals(tdc_codes.read_log(text))


def test_unbracketed_replica_fails():
    text = log_text(uniform_taps(), np.full(32, SAMPLE),
                    replace={"rep_bracket_f3 = 1.000000e+00": "rep_bracket_f3 = 0.000000e+00"})
    with pytest.raises(ValueError, match="f3"):
        tdc_codes.replica_setups(tdc_codes.read_log(text))


def test_empty_log_fails():
    with pytest.raises(ValueError, match="missing tap1"):
        tdc_codes.tap_arrivals(tdc_codes.read_log(""))
    with pytest.raises(ValueError, match="missing"):
        tdc_codes.read_log(None)


# ---- post script -------------------------------------------------------------

def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)


def test_post_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(log_text(uniform_taps(), np.full(32, SAMPLE)))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = tdc_codes.read_log(result.stdout)
    assert float(figures["lsb_ps"]) == pytest.approx(56.0, rel=1e-3)
    assert float(figures["dnl_lsb"]) == pytest.approx(0.0, abs=1e-3)
    assert figures["missing_codes"] == "0"


def test_post_fails_on_a_missing_clock(tmp_path):
    (tmp_path / "run.log").write_text(
        log_text(uniform_taps(), np.full(32, SAMPLE), drop=("clk9",)))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing clk9" in result.stderr
    assert "lsb_ps" not in result.stdout


def test_post_fails_without_a_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
