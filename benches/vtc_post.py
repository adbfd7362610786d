# ============================================================================
# vtc_post.py    VTC linearity and bypass figures from a vtc run
# ============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from bucvtc import measure  # noqa: E402

POINTS = 17
RAIL   = 1.55 + 0.025 * np.arange(POINTS)


def figures(text):
    names = [f"{kind}{k}" for k in range(1, POINTS + 1) for kind in ("clk", "rise", "fall", "one")]
    names += ["i_starve_n", "i_bypass_n", "i_starve_p", "i_bypass_p"]
    found = measure.read_figures(text, names)
    clock = np.array([found[f"clk{k}"] for k in range(1, POINTS + 1)])
    width = np.array([found[f"fall{k}"] - found[f"rise{k}"] for k in range(1, POINTS + 1)])
    single = np.array([found[f"one{k}"] for k in range(1, POINTS + 1)]) - clock
    if (width <= 0).any():
        raise ValueError(f"a pulse width is not positive: {width.min():.3e} s")
    vtc_pct = measure.linearity_pct(RAIL, width)
    single_pct = measure.linearity_pct(RAIL, single)
    return {
        "linearity_pct":        vtc_pct,
        "linearity_single_pct": single_pct,
        "linearity_ratio":      measure.linearity_ratio(single_pct, vtc_pct),
        "sensitivity_ps_mv":    measure.sensitivity_ps_mv(RAIL, width),
        "width_low_ns":         width[0] * 1e9,
        "width_high_ns":        width[-1] * 1e9,
        "bypass_share_n_pct":   100 * abs(found["i_bypass_n"] / found["i_starve_n"]),
        "bypass_share_p_pct":   100 * abs(found["i_bypass_p"] / found["i_starve_p"]),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("vtc_post: SIGNOFF_DIR is not set")
    log = pathlib.Path(folder) / "run.log"
    if not log.is_file():
        sys.exit(f"vtc_post: no run log at {log}")
    try:
        values = figures(log.read_text(errors="replace"))
    except ValueError as error:
        sys.exit(f"vtc_post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
