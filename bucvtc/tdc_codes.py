# ============================================================================
# tdc_codes.py    TDC code widths from tap and clock arrivals
# ============================================================================

import math
import re

import numpy as np

TAP_COUNT        = 32
REPLICA_COUNT    = 4        # replica flops for each data edge sense
CAPTURE_MARGIN_S = 20e-12   # decision times closer to zero are not checked

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)", re.MULTILINE)


# ---- log reading -------------------------------------------------------------

def read_log(text):
    if text is None:
        raise ValueError("log text is missing")
    if not isinstance(text, str):
        raise ValueError(f"log text must be a string, got {type(text).__name__}")
    figures = {}
    for name, value in _FIGURE.findall(text):
        # ngspice prints names in lower case; a later value of a name wins
        figures[name.lower()] = value
    return figures


def _numbers(figures, names):
    values = []
    missing = []
    garbled = []
    for name in names:
        if name not in figures:
            missing.append(name)
            continue
        try:
            value = float(figures[name])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            garbled.append(f"{name} = {figures[name] or '(nothing)'}")
            continue
        values.append(value)
    problems = []
    if missing:
        problems.append("missing " + ", ".join(missing))
    if garbled:
        problems.append("not a number: " + ", ".join(garbled))
    if problems:
        raise ValueError("log figures " + "; ".join(problems))
    return np.array(values)


def tap_arrivals(figures):
    return _numbers(figures, [f"tap{k}" for k in range(1, TAP_COUNT + 1)])


def clock_arrivals(figures):
    return _numbers(figures, [f"clk{k}" for k in range(1, TAP_COUNT + 1)])


def captured_levels(figures):
    return _numbers(figures, [f"q{k}" for k in range(1, TAP_COUNT + 1)])


def half_supply(figures):
    return float(_numbers(figures, ["vhalf"])[0])


# ---- flop offsets --------------------------------------------------------------

def replica_setups(figures):
    """Setup offsets (clock minus data crossing, s) of the rising and falling replicas."""
    result = {}
    for sense in ("r", "f"):
        names = [f"rep_d{sense}{r}" for r in range(1, REPLICA_COUNT + 1)]
        brackets = _numbers(figures, [f"rep_bracket_{sense}{r}"
                                      for r in range(1, REPLICA_COUNT + 1)])
        unbracketed = [f"{sense}{i + 1}" for i, b in enumerate(brackets) if b != 1]
        if unbracketed:
            raise ValueError("replica search never saw both outcomes for "
                             + ", ".join(unbracketed))
        clock = _numbers(figures, ["rep_clk"])[0]
        result[sense] = clock - _numbers(figures, names)
    return result["r"], result["f"]


def tap_offsets(rise, fall, count=TAP_COUNT):
    """Odd taps fall and even taps rise as the edge passes."""
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.size == 0 or fall.size == 0:
        raise ValueError("replica offsets are empty")
    offsets = np.empty(count)
    for k in range(1, count + 1):
        pair = (k - 1) // 2
        offsets[k - 1] = fall[pair % fall.size] if k % 2 else rise[pair % rise.size]
    return offsets


# ---- code widths -------------------------------------------------------------

def decision_times(taps, clocks, offsets):
    taps = np.asarray(taps, dtype=float)
    clocks = np.asarray(clocks, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if not taps.size == clocks.size == offsets.size:
        raise ValueError(f"{taps.size} taps, {clocks.size} clocks and "
                         f"{offsets.size} offsets do not match")
    if taps.size < 3:
        raise ValueError(f"need at least 3 taps, got {taps.size}")
    for label, values in (("taps", taps), ("clocks", clocks), ("offsets", offsets)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{label} hold a value that is not finite")
    return taps - clocks + offsets


def code_widths(decisions):
    return np.diff(np.asarray(decisions, dtype=float))


def count_widths(decisions):
    """Code widths seen by a count of ones, which sorts out bubbles."""
    return np.diff(np.sort(np.asarray(decisions, dtype=float)))


def lsb(widths):
    mean = float(np.mean(widths))
    if mean <= 0:
        raise ValueError(f"mean code width {mean:.3g} s is not positive: "
                         "the taps are out of order")
    return mean


def dnl_lsb(widths):
    widths = np.asarray(widths, dtype=float)
    return float(np.max(np.abs(widths / lsb(widths) - 1.0)))


def missing_codes(widths):
    return int(np.count_nonzero(np.asarray(widths, dtype=float) <= 0))


def clock_skew(clocks):
    clocks = np.asarray(clocks, dtype=float)
    return float(np.max(clocks) - np.min(clocks))


# ---- cross-checks ------------------------------------------------------------

def passed_taps(levels, threshold):
    """Flops whose captured level says the edge had passed their tap."""
    levels = np.asarray(levels, dtype=float)
    high = levels > threshold
    odd = (np.arange(1, levels.size + 1) % 2) == 1
    return np.where(odd, ~high, high)


def check_capture(decisions, levels, threshold, margin=CAPTURE_MARGIN_S):
    """The captured word must agree with the decision times away from zero."""
    decisions = np.asarray(decisions, dtype=float)
    passed = passed_taps(levels, threshold)
    if passed.size != decisions.size:
        raise ValueError(f"{passed.size} captured levels for {decisions.size} flops")
    expected = decisions < 0
    clear = np.abs(decisions) > margin
    wrong = np.flatnonzero(clear & (passed != expected))
    if wrong.size:
        k = int(wrong[0])
        raise ValueError(
            f"flop {k + 1} captured {'passed' if passed[k] else 'not passed'} but its "
            f"decision time is {decisions[k] * 1e12:+.1f} ps from its clock")
    return int(np.count_nonzero(passed))


def line_clear(figures):
    """Time from the fall of CKV until the last tap is back at its idle level."""
    clears = _numbers(figures, [f"clear{k}" for k in range(1, TAP_COUNT + 1)])
    clock_fall = _numbers(figures, ["ckv_fall"])[0]
    early = np.flatnonzero(clears < clock_fall)
    if early.size:
        raise ValueError(f"tap {int(early[0]) + 1} went back to idle before CKV fell")
    return float(np.max(clears) - clock_fall)


def check_reset(figures):
    """The second PWM pulse, after CKV falls, must neither launch nor sample."""
    threshold = half_supply(figures)
    launch, sample = _numbers(figures, ["launch_after", "sample_after"])
    if launch > threshold:
        raise ValueError("the launch latch was set again after CKV fell")
    if sample > threshold:
        raise ValueError("the sample clock fired again after CKV fell")

