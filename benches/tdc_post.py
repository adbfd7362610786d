#!/usr/bin/env python3
# ============================================================================
# tdc_post.py    TDC figures and conversion checks from the tdc bench
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bucvtc import tdc_codes  # noqa: E402

ODD_TAPS = range(1, tdc_codes.TAP_COUNT + 1, 2)

# Timeout run, which a mismatch sample runs alone
SCALARS = ["vhalf", "pwm_rise", "timeout_root", "timeout_far", "ckv_fall", "leaf_even", "leaf_odd"]
SERIES  = ["tap", "clear", "data", "clock", "full"]

# Launched, short and unlaunched runs
CHECK_SCALARS = ["ckv_next", "tdc_current", "launch_late", "short_launch", "none_launch", "none_v2d", "none_pwm"]
CHECK_SERIES  = ["clock_mid", "mid", "late", "short", "none"]

# Runs whose sample clock root must rise exactly once
SAMPLE_TABLES = [("timeout", "sample_timeout.txt"), ("launched", "sample_launched.txt"),
                 ("short", "sample_short.txt"), ("unlaunched", "sample_unlaunched.txt")]

NOTE = ("note: each flop enters with its own input stage, pass gate, master "
        "inverter and clock buffer; the feedback of its master latch is taken as "
        "common to all flops")
SAMPLE_NOTE = ("note: mismatch sample: the timeout run alone, so the launched, short and "
               "unlaunched checks and the figures that need them are left to the corner runs")


def figures(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None

    sample = tdc_codes.read_figures(text, ["mismatch_sample"])["mismatch_sample"]
    if sample not in (0, 1):
        raise ValueError(f"mismatch_sample reads {sample}, neither 0 nor 1")
    sample = bool(sample)
    series = SERIES if sample else SERIES + CHECK_SERIES
    scalars = SCALARS if sample else SCALARS + CHECK_SCALARS
    log = tdc_codes.read_series(text, series, scalars)
    odd = tdc_codes.read_figures(text, tdc_codes.tap_names("dpin", ODD_TAPS))
    threshold = log["vhalf"]

    # ---- conversion checks --------------------------------------------------
    for run, table in SAMPLE_TABLES[:1] if sample else SAMPLE_TABLES:
        edges = tdc_codes.sample_edges(os.path.join(folder, table), threshold)
        if edges != 1:
            raise ValueError(f"the sample clock rose {edges} times in the {run} conversion")

    full = tdc_codes.count(log["full"], threshold)
    if full != tdc_codes.TAP_COUNT:
        raise ValueError(f"the timeout conversion read {full} ones, expected {tdc_codes.TAP_COUNT}")

    # ---- code widths --------------------------------------------------------
    decisions = tdc_codes.decisions(log["data"], log["clock"])
    widths = tdc_codes.code_widths(decisions)
    in_line = tdc_codes.line_widths(decisions)
    inverter = np.array([odd[f"dpin{k}"] for k in ODD_TAPS]) - log["tap"][0::2]
    clear = tdc_codes.line_clear(log["clear"], log["ckv_fall"])

    results = [
        ("lsb_ps",                tdc_codes.lsb(widths) * 1e12),
        ("dnl_lsb",               tdc_codes.dnl_lsb(widths)),
        ("missing_codes",         tdc_codes.missing_codes(widths)),
        ("parity_error_lsb",      tdc_codes.parity_error_lsb(in_line)),
        ("bubbles",               tdc_codes.bubbles(decisions)),
        ("clock_skew_ps",         tdc_codes.clock_skew(log["clock"]) * 1e12),
        ("odd_clock_delay_ps",    tdc_codes.odd_clock_delay(log["clock"]) * 1e12),
        ("tap_inverter_ps",       float(inverter.mean()) * 1e12),
        ("line_full_ns",          (log["timeout_root"] - log["pwm_rise"]) * 1e9),
        ("timeout_margin_ns",     (log["ckv_fall"] - log["timeout_far"]) * 1e9),
        ("line_clear_ns",         clear * 1e9),
    ]
    if sample:
        return results, [NOTE, SAMPLE_NOTE]

    checks = [
        ("short launched", tdc_codes.count(log["short"], threshold), 0),
        ("unlaunched", tdc_codes.count(log["none"], threshold), 0),
    ]
    for run, found, expected in checks:
        if found != expected:
            raise ValueError(f"the {run} conversion read {found} ones, expected {expected}")
    if log["short_launch"] < threshold:
        raise ValueError("the short pulse did not set the launch latch")
    if log["none_launch"] > threshold:
        raise ValueError("the launch latch set although V2D rose with PWM")
    if log["launch_late"] > threshold:
        raise ValueError("the launch latch was set after CKV fell")
    if not np.array_equal(tdc_codes.word(log["mid"], threshold),
                          tdc_codes.word(log["late"], threshold)):
        raise ValueError("the flops changed after CKV fell")

    # ---- launch window and current -----------------------------------------
    low, high = tdc_codes.offset_window(log["data"], log["clock_mid"], log["mid"], threshold)
    return results + [
        ("code_launched",         tdc_codes.count(log["mid"], threshold)),
        ("latch_window_ps",       (high - low) * 1e12),
        ("clear_margin_ns",       (log["ckv_next"] - log["ckv_fall"] - clear) * 1e9),
        ("tdc_current_ua",        -log["tdc_current"] * 1e6),
        ("tdc_power_mw",          -log["tdc_current"] * 2 * threshold * 1e3),
    ], [NOTE]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("tdc_post: SIGNOFF_DIR is not set")
    try:
        results, notes = figures(folder)
    except ValueError as error:
        sys.exit(f"tdc_post: {folder}: {error}")

    for note in notes:
        print(note)
    for name, value in results:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
