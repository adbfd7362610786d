# ============================================================================
# tdc_codes.py    TDC code widths and conversion checks
# ============================================================================

import numpy as np

from bucvtc.measure import read_figures, read_table

TAP_COUNT        = 32
MISSING_FRACTION = 0.1      # of the LSB: a narrower code counts as missing


# ---- log figures -------------------------------------------------------------

def tap_names(prefix, taps=range(1, TAP_COUNT + 1)):
    return [f"{prefix}{k}" for k in taps]


def series(figures, prefix, taps=range(1, TAP_COUNT + 1)):
    return np.array([figures[name] for name in tap_names(prefix, taps)])


def read_series(text, prefixes, scalars=()):
    """One array a prefix (tap 1 first) and the named scalars, from a bench log."""
    names = [name for prefix in prefixes for name in tap_names(prefix)] + list(scalars)
    figures = read_figures(text, names)
    result = {prefix: series(figures, prefix) for prefix in prefixes}
    result.update({name: figures[name] for name in scalars})
    return result


def _vector(values, label, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise ValueError(f"{label} needs at least 3 values in one row")
    if size is not None and array.size != size:
        raise ValueError(f"{label} has {array.size} values, expected {size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{label} holds a value that is not finite")
    return array


# ---- code widths -------------------------------------------------------------

def decisions(data, clocks):
    """Data crossing minus clock crossing at each flop (s).

    Both are taken inside the flop (master latch output and inner clock), so
    the flop's own input stage, pass gate and clock buffer enter its figure.
    """
    data = _vector(data, "data")
    clocks = _vector(clocks, "clocks", data.size)
    return data - clocks


def thresholds(data, launch, clocks, sample):
    """Pulse width at the TDC inputs above which each flop reads 1 (s).

    data are the flops' data crossings after a launch at time launch (PWM
    rising), and clocks their clock crossings after a sample at time sample
    (V2D rising), so both paths and each flop's own offset are in the figure.
    """
    data = _vector(data, "data")
    clocks = _vector(clocks, "clocks", data.size)
    for label, value in (("launch", launch), ("sample", sample)):
        if not np.isfinite(value):
            raise ValueError(f"the {label} time is not finite")
    return (data - launch) - (clocks - sample)


def code_widths(decisions_s):
    """Widths of the codes of a ones count, which sorts the decisions."""
    return np.diff(np.sort(_vector(decisions_s, "decisions")))


def line_widths(decisions_s):
    """Widths between neighbouring taps in line order."""
    return np.diff(_vector(decisions_s, "decisions"))


def lsb(widths):
    mean = float(np.mean(_vector(widths, "widths")))
    if mean <= 0:
        raise ValueError(f"mean code width {mean:.3g} s is not positive: "
                         "the taps are out of order")
    return mean


def dnl_lsb(widths):
    widths = _vector(widths, "widths")
    return float(np.max(np.abs(widths / lsb(widths) - 1.0)))


def missing_codes(widths, fraction=MISSING_FRACTION):
    widths = _vector(widths, "widths")
    return int(np.count_nonzero(widths < fraction * lsb(widths)))


def bubbles(decisions_s):
    """Taps that decide before the tap ahead of them."""
    return int(np.count_nonzero(line_widths(decisions_s) < 0))


def parity_error_lsb(widths):
    """Difference of the mean odd and mean even code width, in LSB.

    The first width lies between taps 1 and 2. Widths are taken in line order,
    where a delay that only one tap parity carries shows up.
    """
    widths = _vector(widths, "widths")
    return float(abs(widths[0::2].mean() - widths[1::2].mean()) / lsb(widths))


# ---- sample clock ------------------------------------------------------------

def _parities(values):
    values = _vector(values, "clocks")
    return values[0::2], values[1::2]        # taps 1, 3, ... and 2, 4, ...


def clock_skew(clocks):
    """Largest spread of clock arrivals among flops of one tap parity (s)."""
    odd, even = _parities(clocks)
    return float(max(np.ptp(odd), np.ptp(even)))


def odd_clock_delay(clocks):
    """Mean clock arrival of the odd flops less that of the even flops (s)."""
    odd, even = _parities(clocks)
    return float(odd.mean() - even.mean())


def rising_edges(values, threshold):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not np.all(np.isfinite(values)):
        raise ValueError("the waveform holds a value that is not finite")
    above = values >= threshold
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def sample_edges(path, threshold):
    """Rising crossings of the sample clock root in a wrdata table."""
    table = read_table(path, ["sample"], single_scale=True)
    return rising_edges(table["sample"], threshold)


# ---- captured words ----------------------------------------------------------

def word(levels, threshold):
    levels = _vector(levels, "levels", TAP_COUNT)
    return levels > threshold


def count(levels, threshold):
    return int(np.count_nonzero(word(levels, threshold)))


def offset_window(data, clocks, levels, threshold):
    """Range of the common latch offset that the captured word allows (s).

    A flop reads 1 when its data crossing plus the offset comes before its
    clock crossing. The data crossings come from a run with the same launch,
    the clock crossings and levels from the run that captured the word.
    """
    slack = _vector(clocks, "clocks", TAP_COUNT) - _vector(data, "data", TAP_COUNT)
    ones = word(levels, threshold)
    low = float(np.max(slack[~ones])) if (~ones).any() else -np.inf
    high = float(np.min(slack[ones])) if ones.any() else np.inf
    if not low < high:
        raise ValueError(f"the captured word {''.join('1' if b else '0' for b in ones)} "
                         "fits no common latch offset: it disagrees with the decision times")
    return low, high


# ---- line clear --------------------------------------------------------------

def line_clear(clears, clock_fall):
    """Time from the fall of CKV until the last tap is back at its idle level."""
    clears = _vector(clears, "clears", TAP_COUNT)
    early = np.flatnonzero(clears < clock_fall)
    if early.size:
        raise ValueError(f"tap {int(early[0]) + 1} went back to idle before CKV fell")
    return float(np.max(clears) - clock_fall)
