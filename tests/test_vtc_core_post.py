# ============================================================================
# test_vtc_core_post.py    linearity figures of the drawn-core bench
# ============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("vtc_core_post", ROOT / "benches" / "vtc_core_post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def log(width_of, fall=0.5e-9, window=7.5e-9, swap=None):
    """A bench log whose pulse at rail V is width_of(V) seconds."""
    lines = []
    for k, rail in enumerate(post.RAIL, start=1):
        edge = 1e-9 + 10e-9 * k
        width = width_of(rail)
        rise = fall + width
        values = {"ckv": edge, "ckvf": edge + window, "v1f": edge + fall, "v2r": edge + rise,
                  "pwr": edge + fall + 60e-12, "pwf": edge + rise + 60e-12}
        if swap == k:
            values["v1f"], values["v2r"] = values["v2r"], values["v1f"]
        lines += [f"{name}{k} = {value:.9e}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


# ---- known answers ---------------------------------------------------------

def test_straight_line_has_no_linearity_error():
    figures = post.figures(log(lambda rail: 0.4e-9 + 4.5e-12 * (rail - 1.55) * 1000))
    assert figures["linearity_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["sensitivity_ps_mv"] == pytest.approx(4.5, rel=1e-6)
    assert figures["width_low_ns"] == pytest.approx(0.4, rel=1e-6)
    assert figures["width_high_ns"] == pytest.approx(0.4 + 1.8, rel=1e-6)


def test_bow_gives_its_share_of_the_span():
    # a parabolic bow, checked against a least-squares fit made here
    bow = lambda rail: 0.4e-9 + 4.5e-9 * (rail - 1.55) + 0.2e-9 * ((rail - 1.75) / 0.2) ** 2
    figures = post.figures(log(bow))
    rails = post.RAIL
    widths = np.array([bow(rail) for rail in rails])
    slope, intercept = np.polyfit(rails, widths, 1)
    expected = 100 * np.max(np.abs(widths - (intercept + slope * rails))) / (slope * np.ptp(rails))
    assert figures["linearity_pct"] == pytest.approx(expected, rel=1e-6)
    assert 2.0 < figures["linearity_pct"] < 8.0


def test_falling_width_gives_negative_sensitivity():
    figures = post.figures(log(lambda rail: 2.2e-9 - 4.5e-9 * (rail - 1.55)))
    assert figures["sensitivity_ps_mv"] == pytest.approx(-4.5, rel=1e-6)


# ---- order and window checks -----------------------------------------------

def test_v2_rising_before_v1_falls_fails():
    with pytest.raises(ValueError, match="V1 falls"):
        post.figures(log(lambda rail: 0.5e-9 + 4.5e-9 * (rail - 1.55), swap=3))


def test_pulse_outside_the_window_fails():
    with pytest.raises(ValueError):
        post.figures(log(lambda rail: 0.5e-9 + 4.5e-9 * (rail - 1.55), window=1.0e-9))


# ---- missing or garbled input ----------------------------------------------

def test_missing_measure_fails():
    text = log(lambda rail: 0.5e-9 + 4.5e-9 * (rail - 1.55))
    text = "\n".join(line for line in text.splitlines() if not line.startswith("pwf17 "))
    with pytest.raises(ValueError, match="pwf17"):
        post.figures(text)


def test_garbled_measure_fails():
    text = log(lambda rail: 0.5e-9 + 4.5e-9 * (rail - 1.55)).replace("v1f5 = ", "v1f5 = failed")
    with pytest.raises(ValueError, match="v1f5"):
        post.figures(text)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        post.figures("")
