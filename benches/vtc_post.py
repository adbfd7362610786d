# ============================================================================
# vtc_post.py    VTC transfer, edge timing and TDC LSB from a vtc run
# ============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bucvtc import measure  # noqa: E402

POINTS     = 17
RAIL       = 1.55 + 0.025 * np.arange(POINTS)
LOW_POINT  = POINTS + 1     # 1.50 V
HIGH_POINT = POINTS + 2     # 2.00 V
TAPS       = 8            # replica line stages
EVENTS     = ("ckv", "ckvf", "v1f", "v2r", "pwr", "pwf", "one")
CURRENTS   = ("i_starve_n", "i_bypass_n", "i_starve_p", "i_bypass_p")
CODE_STEP  = 12.5           # mV, one converter LSB


def names():
    listed = [f"{event}{k}" for k in range(1, HIGH_POINT + 1) for event in EVENTS]
    listed += [f"tap{j}" for j in range(1, TAPS + 1)]
    return listed + list(CURRENTS)


def conversion(found, k, rail):
    """Edge times of conversion k, relative to its CKV edge, in seconds."""
    edge = found[f"ckv{k}"]
    window = found[f"ckvf{k}"] - edge
    fall = found[f"v1f{k}"] - edge
    rise = found[f"v2r{k}"] - edge
    start = found[f"pwr{k}"] - edge
    end = found[f"pwf{k}"] - edge
    single = found[f"one{k}"] - edge
    if not 0 < window < 10e-9:
        raise ValueError(f"CKV window of {window:.3e} s at {rail:.3f} V")
    if not 0 < fall < window:
        raise ValueError(f"V1 does not fall inside the CKV window at {rail:.3f} V")
    if not 0 < rise < window:
        raise ValueError(f"V2 does not rise inside the CKV window at {rail:.3f} V")
    if rise <= fall:
        raise ValueError(f"V2 rises {1e12 * (fall - rise):.1f} ps before V1 falls at {rail:.3f} V")
    if not 0 < single < window:
        raise ValueError(f"the single inverter does not fall inside the CKV window at {rail:.3f} V")
    if not 0 < start < end <= window:
        raise ValueError(f"no pulse at PWM inside the CKV window at {rail:.3f} V")
    return {"tf": fall, "tr": rise, "start": start, "end": end, "width": end - start, "single": single}


def tap_lsb(found):
    arrivals = np.array([found[f"tap{j}"] for j in range(1, TAPS + 1)])
    steps = np.diff(arrivals)
    if (steps <= 0).any():
        first = int(np.argmax(steps <= 0)) + 1
        raise ValueError(f"tap {first + 1} does not switch after tap {first}")
    return float(np.mean(steps))


def figures(text):
    """Figures of a run and notes on what it could not give.

    The rows judge the 17 points of the rail range and the 2.00 V point. The
    1.50 V point lies below the range: a missing pulse there leaves out
    width_150_ns alone (its own row then fails for want of the figure) and is
    told in a note, so the in-range figures are still printed.
    """
    found = measure.read_figures(text, names())
    points = [conversion(found, k, RAIL[k - 1]) for k in range(1, POINTS + 1)]
    high = conversion(found, HIGH_POINT, 2.00)
    notes = []
    try:
        low = conversion(found, LOW_POINT, 1.50)
    except ValueError as error:
        low = None
        notes.append(f"no first pulse at 1.50 V, so no width_150_ns: {error}")

    width = np.array([p["width"] for p in points])
    fall = np.array([p["tf"] for p in points])
    rise = np.array([p["tr"] for p in points])
    single = np.array([p["single"] for p in points])

    vtc_pct = measure.linearity_pct(RAIL, width)
    single_pct = measure.linearity_pct(RAIL, single)
    sensitivity = measure.sensitivity_ps_mv(RAIL, width)
    lsb = tap_lsb(found)
    if found["i_starve_n"] == 0 or found["i_starve_p"] == 0:
        raise ValueError("a starving replica carries no current")
    values = {
        "linearity_pct":        vtc_pct,
        "linearity_single_pct": single_pct,
        "linearity_ratio":      measure.linearity_ratio(single_pct, vtc_pct),
        "sensitivity_ps_mv":    sensitivity,
        "lsb_ps":               lsb * 1e12,
        "gain_ratio":           sensitivity * CODE_STEP / (lsb * 1e12),
        "width_low_ns":         width[0] * 1e9,
        "width_high_ns":        width[-1] * 1e9,
        "end_200_ns":           high["end"] * 1e9,
        "tf_mid_ns":            fall[POINTS // 2] * 1e9,
        "tr_mid_ns":            rise[POINTS // 2] * 1e9,
        "tf_span_ns":           (fall[0] - fall[-1]) * 1e9,
        "tr_span_ns":           (rise[-1] - rise[0]) * 1e9,
        "bypass_share_n_pct":   100 * abs(found["i_bypass_n"] / found["i_starve_n"]),
        "bypass_share_p_pct":   100 * abs(found["i_bypass_p"] / found["i_starve_p"]),
        "overlap_150_ps":       (found[f"v2r{LOW_POINT}"] - found[f"v1f{LOW_POINT}"]) * 1e12,
    }
    if low is not None:
        values["width_150_ns"] = low["width"] * 1e9
    return values, notes


def main():
    text = measure.run_log("vtc_post")
    try:
        values, notes = figures(text)
    except ValueError as error:
        sys.exit(f"vtc_post: {error}")
    measure.print_figures(values, notes)


if __name__ == "__main__":
    main()
