# ============================================================================
# plot_ramp.py    transfer plot of a ramp run
# ============================================================================

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(source, target):
    data = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if data.size == 0:
        sys.exit(f"plot_ramp: {source} holds no codes")
    rail, code = data[:, 0], data[:, 1]
    ideal = np.clip(np.floor((rail - 1.55) / 0.0125 + 1e-9), 0, 31)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.step(rail, code, where="post", label="transistors")
    axis.step(rail, ideal, where="post", linestyle="--", label="ideal")
    axis.set_xlabel("rail (V)")
    axis.set_ylabel("code")
    axis.grid(alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(target)
    for volts, value in zip(rail, code):
        print(f"{volts:.5f} {int(value)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_ramp.py CODES.csv PLOT.png")
    main(sys.argv[1], sys.argv[2])
