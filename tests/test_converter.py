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


def test_codes_threshold_at_half_supply():
    figures = bit_figures([0])
    figures["c0b2"] = 0.95
    assert converter.codes(figures, 1, 1.8)[0] == [4]
    figures["c0b2"] = 0.85
    assert converter.codes(figures, 1, 1.8)[0] == [0]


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


def test_ramp_covers_the_range_in_quarter_lsb_steps():
    assert ramp.POINTS == 161
    assert ramp.STEP == pytest.approx(0.0125 / 4)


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
