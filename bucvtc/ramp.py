# ============================================================================
# ramp.py    rail ramp through the whole converter, as parallel segments
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from bucvtc import converter, measure, spicerun

START, STOP = 1.50, 2.00
STEP        = measure.LSB / 4          # V a conversion
POINTS      = int(round((STOP - START) / STEP)) + 1
SEGMENTS    = 8
WARM_UP     = 1                        # conversions discarded at a segment start


def rail_points(first, count):
    """Held for the warm-up, then a straight ramp through one rail value at each later edge."""
    values = START + STEP * np.arange(first, first + count)
    return [(0.0, values[0]), (converter.edge(WARM_UP), values[0]),
            (converter.edge(WARM_UP + count - 1), values[-1]), (converter.edge(WARM_UP + count + 2), values[-1])], values


def margin_measures(conversion):
    """Timing margins of one conversion: sample to the fall of CKV, second pulse to the next edge."""
    start, after = converter.edge(conversion), converter.edge(conversion + 1)
    return [
        f".meas tran m_sample when v(xtop.xtdc.ck1)='vdd/2' rise=1 td={start:.6e}",
        f".meas tran m_ckvfall when v(xtop.ckv)='vdd/2' fall=1 td={start:.6e}",
        f".meas tran m_pwmfall2 when v(xtop.pwm)='vdd/2' fall=2 td={start:.6e}",
        f".meas tran m_next when v(clk)='vdd/2' rise=1 td={after - 0.5e-9:.6e}",
    ]


def main():
    inputs = converter.signoff_inputs()
    vdd = float(inputs["SIGNOFF_VDD"])
    folder = pathlib.Path(inputs["SIGNOFF_DIR"]) / "ramp"
    image = converter.logic_image(folder)
    chunks = np.array_split(np.arange(POINTS), SEGMENTS)

    jobs, plans = [], []
    for index, chunk in enumerate(chunks):
        points, values = rail_points(int(chunk[0]), len(chunk))
        count = WARM_UP + len(chunk)
        last = index == len(chunks) - 1
        extra = margin_measures(count - 1) if last else []
        run = folder / f"segment{index}"
        jobs.append((run, converter.deck(inputs, run, image, points, count, extra)))
        plans.append((values, count, last))

    # Codes at 1.75 V with the trim word at its ends
    for trim in (0, 63):
        run = folder / f"trim{trim}"
        image_trim = converter.logic_image(folder, trim)
        jobs.append((run, converter.deck(inputs, run, image_trim, [(0.0, 1.75)], 3, [])))

    cpu_before = spicerun.child_cpu_seconds()
    try:
        logs = spicerun.run_all(jobs)
    except spicerun.SimulationError as error:
        sys.exit(f"ramp: {error}")
    cpu = spicerun.child_cpu_seconds() - cpu_before

    rails, codes = [], []
    margins = {}
    for (values, count, last), log in zip(plans, logs):
        names = converter.code_names(count) + (["m_sample", "m_ckvfall", "m_pwmfall2", "m_next"] if last else [])
        try:
            figures = measure.read_figures(log, names)
        except ValueError as error:
            sys.exit(f"ramp: {error}")
        found, _ = converter.codes(figures, count, vdd)
        rails.extend(values)
        codes.extend(found[WARM_UP:])
        if last:
            margins = figures

    trim_codes = []
    for log in logs[len(plans):]:
        figures = measure.read_figures(log, converter.code_names(3))
        trim_codes.append(converter.codes(figures, 3, vdd)[0][2])

    rails, codes = np.array(rails), np.array(codes)
    np.savetxt(folder / "ramp_codes.csv", np.column_stack([rails, codes]), fmt=["%.6f", "%d"],
               delimiter=",", header="rail_v,code", comments="")

    levels = measure.transition_levels(rails, codes)
    results = {
        "code_reversals": measure.code_reversals(codes),
        "missing_codes":  measure.missing_codes(rails, codes),
        "endpoint_lsb":   measure.endpoint_lsb(levels),
        "max_error_lsb":  measure.max_error_lsb(rails, codes),
        "trim_word":      converter.trim_reset(),
        "code_175_trim0": trim_codes[0],
        "code_175_trim63": trim_codes[1],
        "margin_sample_ckv_ns": (margins["m_ckvfall"] - margins["m_sample"]) * 1e9,
        "margin_second_edge_ns": (margins["m_next"] - margins["m_pwmfall2"]) * 1e9,
        "cpu_s_per_conversion": cpu / (POINTS + WARM_UP * SEGMENTS + 6),
    }
    if np.isfinite(levels).all():
        results["inl_lsb"] = measure.inl_lsb(levels)
    else:
        print("note: INL is not computed because a transition lies outside the ramp")
    print("note: trim word is the reset value; the trim search is not built yet")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
