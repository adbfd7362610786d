# ============================================================================
# test_tdc_codes.py    tests of the TDC measurements and checks
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from bucvtc import tdc_codes

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "tdc_post.py")

LSB   = 56e-12
START = 2.0e-9
CLOCK = 4.0e-9
VDD   = 1.8


# ---- synthetic runs ----------------------------------------------------------

def line(widths=None):
    widths = np.full(31, LSB) if widths is None else np.asarray(widths, dtype=float)
    return START + np.concatenate(([0.0], np.cumsum(widths)))


def levels(ones):
    return np.where(np.arange(32) < ones, VDD, 0.0)


def sample_table(path, edges):
    """wrdata table of a sample clock root with the given number of rising edges."""
    time = np.linspace(0, 10e-9, 401)
    value = np.zeros_like(time)
    for edge in range(edges):
        value[(time > (2 + 3 * edge) * 1e-9) & (time < (3 + 3 * edge) * 1e-9)] = VDD
    np.savetxt(path, np.column_stack([time, value]), fmt="%.6e")


CHECK_SERIES  = ("clock_mid", "mid", "late", "short", "none")
CHECK_SCALARS = ("ckv_next", "tdc_current", "launch_late", "short_launch", "none_launch",
                 "none_v2d", "none_pwm")


def run_folder(folder, data=None, clocks=None, mid_ones=16, full_ones=32, none_ones=0,
               short_ones=0, edges=None, drop=(), replace=None, sample=False):
    """Run folder of one tdc bench run: its log and its sample tables.

    A mismatch sample runs the timeout conversion alone.
    """
    data = line() if data is None else np.asarray(data)
    clocks = np.full(32, CLOCK) if clocks is None else np.asarray(clocks)
    # the launched run clocks the flops so that exactly mid_ones decide in time
    mid_clocks = clocks - CLOCK + (data[mid_ones - 1] + data[mid_ones]) / 2
    series = {
        "tap": data - 0.1e-9, "clear": np.full(32, 8.2e-9) + np.arange(32) * 1e-12,
        "data": data, "clock": clocks, "full": levels(full_ones),
        "clock_mid": mid_clocks, "mid": levels(mid_ones), "late": levels(mid_ones),
        "short": levels(short_ones), "none": levels(none_ones),
    }
    scalars = {
        "vhalf": VDD / 2, "pwm_rise": 1.5e-9, "timeout_root": 4.3e-9, "timeout_far": 4.5e-9,
        "ckv_fall": 7.8e-9, "ckv_next": 10.3e-9, "leaf_even": 4.45e-9, "leaf_odd": 4.5e-9,
        "tdc_current": -2.0e-4, "launch_late": 1e-8, "short_launch": 1.79,
        "none_launch": 7e-3, "none_v2d": 1.51e-9, "none_pwm": 1.50e-9,
    }
    if sample:
        series = {name: values for name, values in series.items() if name not in CHECK_SERIES}
        scalars = {name: value for name, value in scalars.items() if name not in CHECK_SCALARS}
    lines = [f"mismatch_sample = {int(sample)}"]
    for prefix, values in series.items():
        for k, value in enumerate(values, start=1):
            lines.append(f"{prefix}{k}              =  {value:.6e}")
    for k in range(1, 33, 2):
        lines.append(f"dpin{k}             =  {data[k - 1] - 0.05e-9:.6e}")
    for name, value in scalars.items():
        lines.append(f"{name}              =  {value:.6e}")
    text = "\n".join(line for line in lines if line.split()[0] not in drop) + "\n"
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    (folder / "run.log").write_text(text)

    edges = edges or {}
    for run in ("timeout",) if sample else ("timeout", "launched", "short", "unlaunched"):
        if run in drop:
            continue
        sample_table(folder / f"sample_{run}.txt", edges.get(run, 1))


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, POST], env=env, capture_output=True, text=True)


# ---- code widths -------------------------------------------------------------

def test_uniform_line_gives_lsb_and_no_dnl():
    widths = tdc_codes.code_widths(tdc_codes.decisions(line(), np.full(32, CLOCK)))
    assert tdc_codes.lsb(widths) == pytest.approx(56e-12, rel=1e-6)
    assert tdc_codes.dnl_lsb(widths) == pytest.approx(0.0, abs=1e-6)
    assert tdc_codes.missing_codes(widths) == 0
    assert tdc_codes.parity_error_lsb(widths) == pytest.approx(0.0, abs=1e-6)


def test_one_slow_stage():
    widths = np.full(31, LSB)
    widths[9] = 2 * LSB
    measured = tdc_codes.code_widths(line(widths))
    mean = 32 * LSB / 31
    assert tdc_codes.lsb(measured) == pytest.approx(mean, rel=1e-6)
    assert tdc_codes.dnl_lsb(measured) == pytest.approx(2 * LSB / mean - 1, rel=1e-6)


def test_clock_and_data_enter_with_their_signs():
    assert tdc_codes.decisions([1.0e-9, 1.1e-9, 1.2e-9], [1.1e-9, 1.1e-9, 1.0e-9]) == \
        pytest.approx([-0.1e-9, 0.0, 0.2e-9], abs=1e-18)
    # a late clock on the upper half narrows the code at the boundary
    clocks = np.full(32, CLOCK)
    clocks[16:] += 20e-12
    widths = tdc_codes.line_widths(tdc_codes.decisions(line(), clocks))
    assert widths[15] == pytest.approx(LSB - 20e-12, abs=1e-16)


def test_thresholds_take_both_paths_with_their_signs():
    # data 0.5 ns after a launch at 1 ns, clock 0.2 ns after a sample at 3 ns
    data = 1.5e-9 + np.arange(32) * LSB
    clocks = np.full(32, 3.2e-9)
    levels = tdc_codes.thresholds(data, 1.0e-9, clocks, 3.0e-9)
    assert levels[0] == pytest.approx(0.3e-9)
    assert np.diff(levels) == pytest.approx(np.full(31, LSB))
    assert tdc_codes.thresholds(data, 1.2e-9, clocks, 3.0e-9)[0] == pytest.approx(0.1e-9)
    assert tdc_codes.thresholds(data, 1.0e-9, clocks, 3.1e-9)[0] == pytest.approx(0.4e-9)


@pytest.mark.parametrize("launch, clocks", [(np.nan, np.full(32, 3e-9)), (1e-9, np.full(31, 3e-9)),
                                            (1e-9, np.full(32, np.nan))])
def test_thresholds_of_garbled_times_fail(launch, clocks):
    with pytest.raises(ValueError):
        tdc_codes.thresholds(np.full(32, 2e-9), launch, clocks, 3e-9)


def test_narrow_code_counts_as_missing():
    for narrow, missing in ((0.05, 1), (0.15, 0)):
        widths = np.full(31, LSB)
        widths[12] = narrow * LSB
        widths[13] = (2 - narrow) * LSB
        measured = tdc_codes.code_widths(line(widths))
        assert tdc_codes.missing_codes(measured) == missing


def test_swapped_taps_make_a_bubble_not_a_missing_code():
    decisions = line()
    decisions[[9, 10]] = decisions[[10, 9]]
    assert tdc_codes.bubbles(decisions) == 1
    assert tdc_codes.missing_codes(tdc_codes.code_widths(decisions)) == 0
    assert tdc_codes.line_widths(decisions)[9] == pytest.approx(-LSB, rel=1e-6)


def test_dnl_picks_the_worst_in_either_order():
    wide_first = np.full(31, LSB)
    wide_first[3], wide_first[20] = 1.5 * LSB, 0.2 * LSB
    narrow_first = wide_first[::-1].copy()
    for widths in (wide_first, narrow_first):
        assert tdc_codes.dnl_lsb(widths) == pytest.approx(1 - 0.2 * LSB / widths.mean(), rel=1e-6)


def test_parity_error_is_the_full_odd_even_difference():
    odd_wide = np.where(np.arange(31) % 2 == 0, 1.1 * LSB, 0.9 * LSB)
    even_wide = np.where(np.arange(31) % 2 == 0, 0.9 * LSB, 1.1 * LSB)
    for widths in (odd_wide, even_wide):
        assert tdc_codes.parity_error_lsb(widths) == pytest.approx(0.2 / widths.mean() * LSB,
                                                                  rel=1e-6)
    assert tdc_codes.parity_error_lsb(odd_wide) == pytest.approx(0.2 / (1 + 0.1 / 31), rel=1e-6)


def test_reversed_line_fails():
    with pytest.raises(ValueError, match="out of order"):
        tdc_codes.lsb(np.full(31, -LSB))


# ---- sample clock ------------------------------------------------------------

def test_skew_is_taken_within_each_parity():
    clocks = np.where(np.arange(32) % 2 == 0, CLOCK + 40e-12, CLOCK)
    clocks[5] += 3e-12                          # tap 6, even
    clocks[30] -= 2e-12                         # tap 31, odd
    assert tdc_codes.clock_skew(clocks) == pytest.approx(3e-12, abs=1e-16)
    assert tdc_codes.odd_clock_delay(clocks) == pytest.approx(40e-12 - 2e-12 / 16 - 3e-12 / 16,
                                                              abs=1e-16)
    assert tdc_codes.odd_clock_delay(clocks[::-1]) < 0


def test_rising_edges_zero_one_two():
    ramp = np.array([0.0, 0.5, 1.0, 1.8, 1.8, 0.2])
    assert tdc_codes.rising_edges(np.zeros(10), 0.9) == 0
    assert tdc_codes.rising_edges(ramp, 0.9) == 1
    assert tdc_codes.rising_edges(np.concatenate([ramp, ramp]), 0.9) == 2
    assert tdc_codes.rising_edges(np.full(10, 1.8), 0.9) == 0


def test_rising_edges_of_garbled_waveform_fail():
    with pytest.raises(ValueError, match="not finite"):
        tdc_codes.rising_edges([0.0, np.nan, 1.8], 0.9)
    with pytest.raises(ValueError, match="two points"):
        tdc_codes.rising_edges([1.8], 0.9)


def test_sample_edges_from_a_table(tmp_path):
    sample_table(tmp_path / "two.txt", 2)
    assert tdc_codes.sample_edges(str(tmp_path / "two.txt"), 0.9) == 2
    with pytest.raises(ValueError, match="does not exist"):
        tdc_codes.sample_edges(str(tmp_path / "none.txt"), 0.9)
    (tmp_path / "bad.txt").write_text("0 0\n1e-9 zero\n")
    with pytest.raises(ValueError, match="not a"):
        tdc_codes.sample_edges(str(tmp_path / "bad.txt"), 0.9)


# ---- captured words ----------------------------------------------------------

def test_offset_window_of_a_consistent_word():
    data = line()
    clocks = np.full(32, (data[9] + data[10]) / 2)
    low, high = tdc_codes.offset_window(data, clocks, levels(10), VDD / 2)
    assert low == pytest.approx(-LSB / 2, abs=1e-16)
    assert high == pytest.approx(LSB / 2, abs=1e-16)
    assert tdc_codes.count(levels(10), VDD / 2) == 10


def test_offset_window_of_a_word_against_the_decisions_fails():
    data = line()
    clocks = np.full(32, (data[9] + data[10]) / 2)
    word = levels(10)
    word[[3, 12]] = word[[12, 3]]
    with pytest.raises(ValueError, match="fits no common latch offset"):
        tdc_codes.offset_window(data, clocks, word, VDD / 2)


def test_line_clear_time():
    clears = np.full(32, 8.0e-9)
    clears[20] = 8.3e-9
    assert tdc_codes.line_clear(clears, 7.8e-9) == pytest.approx(0.5e-9, abs=1e-15)
    clears[4] = 7.7e-9
    with pytest.raises(ValueError, match="tap 5 went back"):
        tdc_codes.line_clear(clears, 7.8e-9)


# ---- log reading -------------------------------------------------------------

def test_missing_and_garbled_figures_fail(tmp_path):
    run_folder(tmp_path, drop=("data17",))
    with pytest.raises(ValueError, match="missing data17"):
        tdc_codes.read_series((tmp_path / "run.log").read_text(), ["data"])
    run_folder(tmp_path, replace={"clock5              =  4.000000e-09":
                                  "clock5              =  4.0x0e-09"})
    with pytest.raises(ValueError, match="not a number: clock5"):
        tdc_codes.read_series((tmp_path / "run.log").read_text(), ["clock"])


# ---- post script -------------------------------------------------------------

def test_post_prints_figures(tmp_path):
    clocks = np.where(np.arange(32) % 2 == 0, CLOCK + 5e-12, CLOCK)
    run_folder(tmp_path, clocks=clocks)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = tdc_codes.read_figures(result.stdout, ["lsb_ps", "missing_codes",
                                                     "parity_error_lsb", "code_launched",
                                                     "timeout_margin_ns", "line_clear_ns",
                                                     "tdc_current_ua", "odd_clock_delay_ps"])
    # odd decisions 5 ps earlier: widths of 61 ps from odd taps, 51 ps from even
    mean = (16 * 61 + 15 * 51) / 31
    assert figures["lsb_ps"] == pytest.approx(mean, rel=1e-3)
    assert figures["missing_codes"] == 0
    assert figures["parity_error_lsb"] == pytest.approx(10 / mean, rel=2e-3)
    assert figures["odd_clock_delay_ps"] == pytest.approx(5.0, rel=1e-3)
    assert figures["code_launched"] == 16
    assert figures["timeout_margin_ns"] == pytest.approx(3.3, rel=1e-3)
    assert figures["line_clear_ns"] == pytest.approx(0.431, rel=1e-3)
    assert figures["tdc_current_ua"] == pytest.approx(200.0, rel=1e-3)


def test_post_fails_on_a_second_sample(tmp_path):
    run_folder(tmp_path, edges={"launched": 2})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "rose 2 times in the launched" in result.stderr
    assert "lsb_ps" not in result.stdout


def test_post_fails_on_a_missing_sample(tmp_path):
    run_folder(tmp_path, edges={"unlaunched": 0})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "rose 0 times in the unlaunched" in result.stderr


def test_post_fails_when_nothing_launched_reads_ones(tmp_path):
    run_folder(tmp_path, none_ones=3)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "unlaunched conversion read 3 ones" in result.stderr


def test_post_fails_when_the_timeout_reads_short(tmp_path):
    run_folder(tmp_path, full_ones=31)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "timeout conversion read 31 ones" in result.stderr


def test_post_fails_on_a_missing_figure_or_table(tmp_path):
    run_folder(tmp_path, drop=("clock_mid9",))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing clock_mid9" in result.stderr

    run_folder(tmp_path, drop=("short",))
    (tmp_path / "sample_short.txt").unlink(missing_ok=True)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "sample_short.txt does not exist" in result.stderr


def test_post_fails_without_a_log(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# ---- mismatch sample -----------------------------------------------------------

def test_sample_prints_the_timeout_figures_alone(tmp_path):
    clocks = np.where(np.arange(32) % 2 == 0, CLOCK + 5e-12, CLOCK)
    run_folder(tmp_path, clocks=clocks, sample=True)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = tdc_codes.read_figures(result.stdout, ["lsb_ps", "missing_codes", "parity_error_lsb"])
    mean = (16 * 61 + 15 * 51) / 31
    assert figures["lsb_ps"] == pytest.approx(mean, rel=1e-3)
    assert figures["parity_error_lsb"] == pytest.approx(10 / mean, rel=2e-3)
    assert "mismatch sample" in result.stdout
    assert "code_launched" not in result.stdout
    assert "tdc_current_ua" not in result.stdout


def test_sample_still_checks_its_timeout_conversion(tmp_path):
    run_folder(tmp_path, sample=True, edges={"timeout": 2})
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "rose 2 times in the timeout" in result.stderr

    run_folder(tmp_path, sample=True, full_ones=30)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "timeout conversion read 30 ones" in result.stderr


def test_corner_run_without_its_check_runs_fails(tmp_path):
    run_folder(tmp_path, sample=True)
    (tmp_path / "run.log").write_text((tmp_path / "run.log").read_text().replace(
        "mismatch_sample = 1", "mismatch_sample = 0"))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


@pytest.mark.parametrize("flag", ["mismatch_sample = 2", "mismatch_sample = one", ""])
def test_garbled_or_missing_sample_flag_fails(tmp_path, flag):
    run_folder(tmp_path)
    (tmp_path / "run.log").write_text((tmp_path / "run.log").read_text().replace(
        "mismatch_sample = 0", flag))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "mismatch_sample" in result.stderr
    assert "lsb_ps" not in result.stdout
