# ============================================================================
# plot_datasheet.py    datasheet plots from a sign-off run
# ============================================================================

import argparse
import importlib.util
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bucvtc import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SIZE    = (6, 3.6)
DPI     = 100


def vtc_post():
    spec = importlib.util.spec_from_file_location("vtc_post", ROOT / "benches" / "vtc_post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ramp_codes(runs, corner):
    path = runs / "ramp" / corner / "ramp" / "ramp_codes.csv"
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2:
        raise ValueError(f"{path} holds no ramp codes")
    return data[:, 0], data[:, 1].astype(int)


def vtc_edges(runs, corner, post):
    path = runs / "vtc" / corner / "run.log"
    try:
        found = measure.read_figures(path.read_text(), post.names())
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    return [post.conversion(found, k, post.RAIL[k - 1]) for k in range(1, post.POINTS + 1)]


def save(figure, axis, target):
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)
    print(f"plot_datasheet: {target}")


# ---- transfer ------------------------------------------------------------------
def transfer(runs, target):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        rails, codes = ramp_codes(runs, corner)
        axis.step(rails, codes, where="post", label=corner)
    rails = np.linspace(measure.RAIL_LOW - 0.05, measure.RAIL_HIGH + 0.05, 401)
    axis.step(rails, measure.ideal_code(rails), where="post", linestyle="--", color="gray", label="ideal")
    axis.set_xlabel("rail (V)")
    axis.set_ylabel("code")
    save(figure, axis, target)


# ---- INL and DNL -----------------------------------------------------------------
def linearity(runs, target):
    figure, (inl_axis, dnl_axis) = plt.subplots(2, 1, figsize=(6, 5), dpi=DPI, sharex=True)
    for corner in CORNERS:
        rails, codes = ramp_codes(runs, corner)
        levels = measure.transition_levels(rails, codes)
        inl_axis.plot(np.arange(1, measure.LEVEL_COUNT + 1), measure.inl_profile(levels), marker=".", label=corner)
        dnl_axis.plot(np.arange(1, measure.LEVEL_COUNT), np.diff(levels) / measure.LSB - 1, marker=".", label=corner)
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("transition k (code k-1 to k)")
    inl_axis.grid(alpha=0.3)
    inl_axis.legend()
    save(figure, dnl_axis, target)


# ---- VTC curve -------------------------------------------------------------------
def vtc_curve(runs, target):
    post = vtc_post()
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        points = vtc_edges(runs, corner, post)
        axis.plot(post.RAIL, [p["width"] * 1e9 for p in points], marker=".", label=f"{corner} pulse width")
    axis.set_xlabel("rail (V)")
    axis.set_ylabel("first pulse width (ns)")
    save(figure, axis, target)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run")
    parser.add_argument("runs", type=pathlib.Path, help="the run's spec folder, e.g. build/signoff/bucvtc/spec")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    arguments = parser.parse_args()
    try:
        transfer(arguments.runs, arguments.out / "transfer.png")
        linearity(arguments.runs, arguments.out / "inl_dnl.png")
        vtc_curve(arguments.runs, arguments.out / "vtc_curve.png")
    except ValueError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main()
