# ============================================================================
# test_divider_step_post.py    known-answer tests of the tap settling count
# ============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("divider_step_post",
                                              ROOT / "benches" / "divider_step_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

LSB = 0.0125


# ---- synthetic reads -----------------------------------------------------------

def settling(final, start, ratio, reads=post.READS):
    """Exponential approach; read n is n conversions after the change."""
    return [final + (start - final) * ratio ** n for n in range(1, reads + 1)]


def log_values(slow_tap="vns", slow_segment=3, slow_ratio=0.5):
    values = {}
    for segment, (_, top) in post.SEGMENTS.items():
        for tap, share in post.TAPS.items():
            final = share * top
            ratio = slow_ratio if (tap, segment) == (slow_tap, slow_segment) else 0.01
            reads = settling(final, final - 0.25 * share, ratio)
            for n, value in enumerate(reads, start=1):
                values[f"{tap}_{segment}_{n}"] = value
    return values


def log_text(values):
    return "\n".join(f"{name:<20s}=  {value:.9e}" for name, value in values.items()) + "\n"


# ---- settle_count --------------------------------------------------------------

def test_settle_count_known_answer():
    # 0.1 V step halving each conversion: 0.1 * 0.5^n < 1 mV from n = 7
    reads = settling(1.0, 0.9, 0.5)
    assert post.settle_count(reads, 1e-3) == 7


def test_settle_count_ignores_an_early_pass():
    reads = [1.0, 1.05, 1.0, 1.0, 1.0]
    assert post.settle_count(reads, 1e-3) == 3


def test_settle_count_at_once():
    assert post.settle_count([1.0] * 5, 1e-3) == 1


def test_still_moving_fails():
    with pytest.raises(ValueError, match="still moving"):
        post.settle_count([1.0, 1.1, 1.2, 1.3], 1e-3)


def test_bad_tolerance_fails():
    with pytest.raises(ValueError):
        post.settle_count([1.0, 1.0], 0.0)


# ---- figures ---------------------------------------------------------------------

def test_figures_known_answer():
    # VNS at 2.00 V, CAL up: 0.25 V x 0.72 x 0.5^n within 0.1 LSB x 0.72 from n = 8
    result = post.figures(log_text(log_values()))
    assert result["settle_cal_up_200"] == 8
    assert result["settle_cal_up_150"] == 2
    assert result["settle_conversions"] == 8


@pytest.mark.parametrize("tap, segment", [("vns", 1), ("vps", 4)])
def test_worst_tap_and_segment_win(tap, segment):
    result = post.figures(log_text(log_values(tap, segment, 0.5)))
    assert result["settle_conversions"] == 8
    label = post.SEGMENTS[segment][0]
    assert result[f"settle_{label}"] == 8


def test_wrong_level_fails():
    values = log_values()
    for n in range(1, post.READS + 1):
        values[f"vps_2_{n}"] = 0.5
    with pytest.raises(ValueError, match="vps ends at"):
        post.figures(log_text(values))


def test_missing_read_fails():
    values = log_values()
    del values["vns_4_30"]
    with pytest.raises(ValueError, match="missing"):
        post.figures(log_text(values))


def test_garbled_read_fails():
    lines = log_text(log_values()).splitlines()
    lines = [line if not line.startswith("vps_1_5 ") else "vps_1_5             =  failed" for line in lines]
    with pytest.raises(ValueError, match="not a number"):
        post.figures("\n".join(lines))
