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


def margin_measures():
    """Timing of conversion 1 at 2.00 V in a run that stops on the next edge."""
    start, after = converter.edge(1), converter.edge(2)
    return [
        f".meas tran m_pulse_end when v(xtop.pwm)='vdd/2' fall=1 td={start:.6e}",
        f".meas tran m_ckv_fall when v(xtop.ckv)='vdd/2' fall=LAST",
        f".meas tran m_pwm_last when v(xtop.pwm)='vdd/2' fall=LAST",
        f".meas tran m_sample_peak max v(xtop.xtdc.ck1) from={start:.6e} to={after:.6e}",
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
        run = folder / f"segment{index}"
        jobs.append((run, converter.deck(inputs, run, image, points, count, [])))
        plans.append((values, count))

    # Codes at 1.75 V with the trim word at its ends
    for trim in (0, 63):
        run = folder / f"trim{trim}"
        image_trim = converter.logic_image(folder, trim)
        jobs.append((run, converter.deck(inputs, run, image_trim, [(0.0, 1.75)], 3, [])))

    # Timing margins at the top of the range
    run = folder / "margins"
    jobs.append((run, converter.deck(inputs, run, image, [(0.0, STOP)], 0, margin_measures(), stop=converter.edge(2))))

    cpu_before = spicerun.child_cpu_seconds()
    try:
        logs = spicerun.run_all(jobs)
    except spicerun.SimulationError as error:
        sys.exit(f"ramp: {error}")
    cpu = spicerun.child_cpu_seconds() - cpu_before

    rails, codes = [], []
    try:
        for (values, count), log in zip(plans, logs):
            found, _ = converter.codes(measure.read_figures(log, converter.code_names(count)), count, vdd)
            rails.extend(values)
            codes.extend(found[WARM_UP:])
        trim_codes = []
        for log in logs[len(plans):len(plans) + 2]:
            trim_codes.append(converter.codes(measure.read_figures(log, converter.code_names(3)), 3, vdd)[0][2])
        margins = measure.read_figures(logs[-1], ["m_pulse_end", "m_ckv_fall", "m_pwm_last", "m_sample_peak"])
    except ValueError as error:
        sys.exit(f"ramp: {error}")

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
        "margin_pulse_ckv_ns": (margins["m_ckv_fall"] - margins["m_pulse_end"]) * 1e9,
        "sample_fired_200":    int(margins["m_sample_peak"] > vdd / 2),
        "margin_second_edge_ns": (converter.edge(2) - margins["m_pwm_last"]) * 1e9,
        "cpu_s_per_conversion": cpu / (POINTS + WARM_UP * SEGMENTS + 6 + 2),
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
