# ============================================================================
# model_records.py    model runs over corners and mismatch, for the datasheet
# ============================================================================

import argparse
import csv
import pathlib
import re
import subprocess
import sys

import numpy as np

CONFIG  = "signoff/bucvtc.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
LINE    = re.compile(r"^model (\S+): (.+)$")
SPREAD  = ("gain", "offset_before_lsb", "offset_after_lsb", "inl_lsb", "dnl_lsb", "jitter_lsb",
           "searched_word", "trim_step_lsb")


def parse(text):
    """Figures of each run that signoff sim printed, by run name (corner or sample)."""
    runs = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        figures = {}
        for part in match.group(2).split(","):
            name, _, value = part.strip().partition("=")
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"unreadable figure {part.strip()!r} in: {line.strip()}") from None
        runs[match.group(1)] = figures
    if not runs:
        raise ValueError("signoff sim printed no model figures")
    return runs


def simulate(corner, samples, out):
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", str(samples),
               "--out", str(out)]
    print("$ " + " ".join(command), flush=True)
    done = subprocess.run(command, capture_output=True, text=True)
    log = pathlib.Path(out).with_suffix(".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(done.stdout + done.stderr)
    print(done.stdout, end="", flush=True)
    # A missed row makes signoff sim exit non-zero, which is a record, not a
    # failure of the run; a run without figures fails in parse().
    return parse(done.stdout)


def write(path, rows, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"written {path}")


def corners(build):
    rows = []
    for corner in CORNERS:
        runs = simulate(corner, 0, build / f"model_corners_{corner}")
        figures = runs.get(corner) or next(iter(runs.values()))
        rows.append([corner] + [figures.get(name, float("nan")) for name in
                                ("offset_before_lsb", "searched_word", "offset_after_lsb", "jitter_lsb")])
    columns = ["corner", "offset_before_lsb", "searched_word", "offset_after_lsb", "jitter_lsb"]
    print("\nModel offsets before trim (logic's reset word) and after (model's searched word):")
    print("  ".join(f"{name:>18}" for name in columns))
    for row in rows:
        print("  ".join(f"{value:>18}" if isinstance(value, str) else f"{value:18.3f}" for value in row))
    write(build / "model_corners.csv", rows, columns)


def mismatch(build, samples):
    runs = simulate("tt", samples, build / "model_mismatch")
    runs = {name: figures for name, figures in runs.items() if "sample" in name} or runs
    if len(runs) != samples:
        raise ValueError(f"{len(runs)} of {samples} mismatch samples printed model figures")
    names = sorted(runs, key=lambda name: int(re.sub(r"\D", "", name) or 0))
    rows = [[name] + [runs[name].get(figure, float("nan")) for figure in SPREAD] for name in names]
    write(build / "model_mismatch.csv", rows, ["sample"] + list(SPREAD))

    print(f"\nModel figures over {samples} mismatch samples at tt:")
    print(f"{'figure':>18}  {'mean':>9}  {'sigma':>9}  {'min':>9}  {'max':>9}  worst sample")
    for index, figure in enumerate(SPREAD, start=1):
        values = np.array([row[index] for row in rows], dtype=float)
        if np.isnan(values).all():
            print(f"{figure:>18}  no figure in any sample")
            continue
        worst = names[int(np.nanargmax(np.abs(values - (1.0 if figure == "gain" else 0.0))))]
        print(f"{figure:>18}  {np.nanmean(values):9.3f}  {np.nanstd(values):9.3f}  {np.nanmin(values):9.3f}  "
              f"{np.nanmax(values):9.3f}  {worst}"
              + (f"  ({int(np.isnan(values).sum())} samples without it)" if np.isnan(values).any() else ""))


def main():
    parser = argparse.ArgumentParser(description="model runs over corners or mismatch")
    parser.add_argument("record", choices=["corners", "mismatch"])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--build", default="build")
    arguments = parser.parse_args()
    build = pathlib.Path(arguments.build)
    try:
        if arguments.record == "corners":
            corners(build)
        else:
            mismatch(build, arguments.samples)
    except ValueError as error:
        sys.exit(f"model_records: {error}")


if __name__ == "__main__":
    main()
