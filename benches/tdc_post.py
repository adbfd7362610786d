#!/usr/bin/env python3
# ============================================================================
# tdc_post.py    TDC code widths from the tdc bench log
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from bucvtc import tdc_codes  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("tdc_post: SIGNOFF_DIR is not set")
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"tdc_post: cannot read {path}: {error}")

    try:
        figures = tdc_codes.read_log(text)
        taps = tdc_codes.tap_arrivals(figures)
        clocks = tdc_codes.clock_arrivals(figures)
        rise, fall = tdc_codes.replica_setups(figures)

        # flop offsets from the replicas
        offsets = tdc_codes.tap_offsets(rise, fall)
        decisions = tdc_codes.decision_times(taps, clocks, offsets)
        widths = tdc_codes.code_widths(decisions)

        count_widths = tdc_codes.count_widths(decisions)

        # line and clock tree alone
        line_widths = tdc_codes.code_widths(
            tdc_codes.decision_times(taps, clocks, taps * 0.0))

        sampled = tdc_codes.check_capture(decisions, tdc_codes.captured_levels(figures),
                                          tdc_codes.half_supply(figures))
        tdc_codes.check_reset(figures)
        clear = tdc_codes.line_clear(figures)

        results = [
            ("lsb_ps",               tdc_codes.lsb(widths) * 1e12),
            ("dnl_lsb",              tdc_codes.dnl_lsb(count_widths)),
            ("missing_codes",        tdc_codes.missing_codes(count_widths)),
            ("dnl_order_lsb",        tdc_codes.dnl_lsb(widths)),
            ("missing_codes_order",  tdc_codes.missing_codes(widths)),
            ("dnl_line_lsb",         tdc_codes.dnl_lsb(line_widths)),
            ("missing_codes_line",   tdc_codes.missing_codes(line_widths)),
            ("flop_setup_rise_ps",   float(rise.mean()) * 1e12),
            ("flop_setup_fall_ps",   float(fall.mean()) * 1e12),
            ("flop_setup_diff_ps",   float(fall.mean() - rise.mean()) * 1e12),
            ("clock_skew_ps",        tdc_codes.clock_skew(clocks) * 1e12),
            ("line_clear_ns",        clear * 1e9),
            ("sampled_taps",         sampled),
        ]
    except ValueError as error:
        sys.exit(f"tdc_post: {path}: {error}")

    for name, value in results:
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
