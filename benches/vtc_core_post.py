# ============================================================================
# vtc_core_post.py    linearity of the VTC core alone from its bench log
# ============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bucvtc import measure  # noqa: E402

POINTS = 17
RAIL   = 1.55 + 0.025 * np.arange(POINTS)
EVENTS = ("ckv", "ckvf", "v1f", "v2r", "pwr", "pwf")


def widths(found):
    """Pulse width of each conversion; V2 rising before V1 falls is an error."""
    result = []
    for k, rail in enumerate(RAIL, start=1):
        edge, window = found[f"ckv{k}"], found[f"ckvf{k}"] - found[f"ckv{k}"]
        fall, rise = found[f"v1f{k}"] - edge, found[f"v2r{k}"] - edge
        start, end = found[f"pwr{k}"] - edge, found[f"pwf{k}"] - edge
        if not 0 < window < 10e-9:
            raise ValueError(f"CKV window of {window:.3e} s at {rail:.3f} V")
        if not 0 < fall < rise < window:
            raise ValueError(f"V1 falls at {fall:.3e} s and V2 rises at {rise:.3e} s at {rail:.3f} V")
        if not 0 < start < end <= window:
            raise ValueError(f"no pulse at PWM inside the CKV window at {rail:.3f} V")
        result.append(end - start)
    return np.array(result)


def figures(text):
    found = measure.read_figures(text, [f"{event}{k}" for k in range(1, POINTS + 1) for event in EVENTS])
    width = widths(found)
    return {
        "linearity_pct":     measure.linearity_pct(RAIL, width),
        "sensitivity_ps_mv": measure.sensitivity_ps_mv(RAIL, width),
        "width_low_ns":      width[0] * 1e9,
        "width_high_ns":     width[-1] * 1e9,
    }


def main():
    text = measure.run_log("vtc_core_post")
    try:
        values = figures(text)
    except ValueError as error:
        sys.exit(f"vtc_core_post: {error}")
    measure.print_figures(values)


if __name__ == "__main__":
    main()
