# ============================================================================
# test_converter.py    code readout and rail waveforms of the command benches
# ============================================================================

import math

import numpy as np
import pytest

from bucvtc import converter, droop, ramp


def bit_figures(codes, vdd=1.8, over=()):
    figures = {}
    for conversion, code in enumerate(codes):
        for bit in range(5):
            figures[f"c{conversion}b{bit}"] = vdd if code >> bit & 1 else 0.0
        figures[f"c{conversion}over"] = vdd if conversion in over else 0.0
    return figures


# ---- code readout ---------------------------------------------------------------

def test_codes_known_answer():
    found, over = converter.codes(bit_figures([0, 1, 16, 22, 31], over={4}), 5, 1.8)
    assert found == [0, 1, 16, 22, 31]
    assert over == [False, False, False, False, True]


def test_codes_bit_order():
    figures = bit_figures([1])
    assert converter.codes(figures, 1, 1.8)[0] == [1]
    figures["c0b0"], figures["c0b4"] = 0.0, 1.8
    assert converter.codes(figures, 1, 1.8)[0] == [16]


def test_codes_read_levels_near_the_rails():
    figures = bit_figures([0])
    figures["c0b2"] = 1.6
    assert converter.codes(figures, 1, 1.8)[0] == [4]
    figures["c0b2"] = 0.2
    assert converter.codes(figures, 1, 1.8)[0] == [0]


@pytest.mark.parametrize("name", ["c0b2", "c0over"])
def test_codes_unknown_level_is_an_error(name):
    # the output bridge drives an unknown to half the supply
    figures = bit_figures([5])
    figures[name] = 0.9
    with pytest.raises(ValueError, match="unknown"):
        converter.codes(figures, 1, 1.8)


def test_codes_missing_bit_fails():
    figures = bit_figures([3, 4])
    del figures["c1b2"]
    with pytest.raises(KeyError):
        converter.codes(figures, 2, 1.8)


def test_code_names_cover_every_bit():
    names = converter.code_names(2)
    assert len(names) == 12 and "c1b4" in names and "c1over" in names


# ---- rail waveforms ------------------------------------------------------------------

def test_ramp_rail_passes_each_value_at_its_edge():
    points, values = ramp.rail_points(4, 20)
    assert values[0] == pytest.approx(1.50 + 4 * ramp.STEP)
    times, volts = zip(*points)
    for index in (0, 7, 19):
        at = converter.edge(ramp.WARM_UP + index)
        assert np.interp(at, times, volts) == pytest.approx(values[index], abs=1e-9)
    assert np.interp(converter.edge(0), times, volts) == pytest.approx(values[0])


def test_ramp_covers_the_range_in_half_lsb_steps():
    assert ramp.POINTS == 81
    assert ramp.STEP == pytest.approx(0.0125 / 2)
    assert ramp.START + ramp.STEP * (ramp.POINTS - 1) == pytest.approx(2.00)


def test_step_rail_phase_sign():
    points = droop.step_rail([0.4, -0.6])
    times, volts = zip(*points)
    first, second = converter.edge(1), converter.edge(2)
    assert np.interp(first + 0.35e-9, times, volts) == pytest.approx(droop.LOW)
    assert np.interp(first + 0.45e-9, times, volts) == pytest.approx(droop.HIGH)
    assert np.interp(second - 0.65e-9, times, volts) == pytest.approx(droop.LOW)
    assert np.interp(second - 0.55e-9, times, volts) == pytest.approx(droop.HIGH)
    assert np.interp(first + droop.RETURN + 0.1e-9, times, volts) == pytest.approx(droop.LOW)


def test_sine_rail_peaks_one_aperture_after_an_edge():
    aperture = 1.2e-9
    times, volts = map(np.array, zip(*droop.sine_rail(aperture, 1, 1)))
    for offset, level in ((0, droop.HIGH), (1, droop.MID), (2, droop.LOW), (3, droop.MID)):
        at = converter.edge(1 + offset) + aperture
        assert np.interp(at, times, volts) == pytest.approx(level, abs=2e-3)
    assert volts.max() - volts.min() == pytest.approx(0.2, abs=1e-3)
    assert 1 / droop.SINE_HZ == pytest.approx(4 * converter.PERIOD)


# ---- trim search readout ---------------------------------------------------------

def word_figures(word, cal=0.0, done=1.8):
    figures = {f"wtrim{bit}": 1.8 if word >> bit & 1 else 0.0 for bit in range(6)}
    return figures | {"wcal": cal, "wdone": done}


@pytest.mark.parametrize("word", [0, 1, 22, 32, 63])
def test_search_result_known_words(word):
    assert converter.search_result(word_figures(word), 1.8) == word


def test_search_result_bit_order():
    figures = word_figures(1)
    figures["wtrim0"], figures["wtrim5"] = 0.0, 1.8
    assert converter.search_result(figures, 1.8) == 32


@pytest.mark.parametrize("figures, message", [
    (word_figures(22, cal=1.8), "CAL is still high"),
    (word_figures(22, done=0.0), "CAL_DONE is low"),
    (word_figures(22, done=0.9), "unknown"),
    (word_figures(22) | {"wtrim3": 0.9}, "unknown"),
])
def test_search_result_rejects_an_unfinished_search(figures, message):
    with pytest.raises(ValueError, match=message):
        converter.search_result(figures, 1.8)


def test_search_result_missing_bit_fails():
    figures = word_figures(5)
    del figures["wtrim2"]
    with pytest.raises(KeyError):
        converter.search_result(figures, 1.8)


def test_search_run_ends_on_the_done_edge():
    # CAL_START seen on edge 1, six bits of two conversions, two waits
    assert converter.search_conversions() == 1 + 2 * converter.cal_wait() + 11
    assert ramp.START_AT < converter.edge(1) and ramp.START_AT > converter.edge(0) + 2e-9


# ---- sample check ------------------------------------------------------------------

def write_samples(folder, rises, conversions):
    """sample.dat as wrdata writes it, with a 2 ns pulse rising at each given time."""
    times = np.arange(0.0, converter.edge(conversions) + 1e-9, 50e-12)
    volts = np.zeros_like(times)
    for rise in rises:
        volts[(times >= rise) & (times < rise + 2e-9)] = 1.8
    (folder / converter.SAMPLES).write_text("".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(times, volts)))


def test_sample_check_passes_one_sample_a_conversion(tmp_path):
    write_samples(tmp_path, [converter.edge(k) + 3e-9 for k in range(4)], 4)
    assert converter.sample_check(tmp_path, 4, 1.8) == 4


@pytest.mark.parametrize("rises", [
    [converter.edge(0) + 3e-9, converter.edge(2) + 3e-9],                       # none in conversion 1
    [converter.edge(0) + 3e-9, converter.edge(1) + 1e-9, converter.edge(1) + 5e-9, converter.edge(2) + 3e-9],
])
def test_sample_check_fails_a_missing_or_second_sample(tmp_path, rises):
    write_samples(tmp_path, rises, 3)
    with pytest.raises(ValueError, match="conversion 1 sampled"):
        converter.sample_check(tmp_path, 3, 1.8)


def test_sample_check_fails_without_its_file(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        converter.sample_check(tmp_path, 3, 1.8)


def test_sample_check_fails_on_a_short_run(tmp_path):
    write_samples(tmp_path, [converter.edge(k) + 3e-9 for k in range(2)], 2)
    with pytest.raises(ValueError, match="beyond"):
        converter.sample_check(tmp_path, 4, 1.8)


# ---- deck ------------------------------------------------------------------------------

def signoff_files(folder, cells=""):
    (folder / "cells.spice").write_text(cells)
    (folder / "control.vvp").write_text("")
    return {"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8"}, folder / "control.vvp"


def test_deck_runs_once_and_writes_the_sample_clock(tmp_path):
    inputs, image = signoff_files(tmp_path)
    text = converter.deck(inputs, tmp_path / "run", image, [(0.0, 1.75)], 2, [], start=6e-9)
    control = text[text.index(".control"):]
    assert control.split("\n")[1:5] == ["set num_threads=1", "run", f"wrdata {converter.SAMPLES} {converter.SAMPLE}", "quit"]
    assert "v(xtop.xtdc.xline.sample)" in text.split(".control")[0]
    assert "VCAL  cal0   0  PWL(0 0 6.000000e-09 0 6.050000e-09 {vdd})" in text
    held = converter.deck(inputs, tmp_path / "held", image, [(0.0, 1.75)], 2, [])
    assert "VCAL  cal0   0  0\n" in held


def test_kit_cells_are_copied_once(tmp_path):
    inputs, image = signoff_files(tmp_path)
    converter.deck(inputs, tmp_path / "alone", image, [(0.0, 1.75)], 1, [])
    assert ".subckt sky130_fd_sc_hd__buf_2 " in (tmp_path / "alone" / "kit_cells.spice").read_text()
    inputs, image = signoff_files(tmp_path, ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    converter.deck(inputs, tmp_path / "shared", image, [(0.0, 1.75)], 1, [])
    assert "buf_2" not in (tmp_path / "shared" / "kit_cells.spice").read_text()


# ---- droop clipping --------------------------------------------------------------

def test_droop_stops_on_a_clipped_code():
    droop.unclipped([1, 12, 30], "test")
    for codes in ([0, 12, 30], [1, 12, 31]):
        with pytest.raises(SystemExit, match="1 of the 3 test codes sit at 0 or 31"):
            droop.unclipped(codes, "test")
