# ============================================================================
# droop.py    aperture, droop step and rail sine through the whole converter
# ============================================================================

import math
import pathlib
import sys

import numpy as np

from bucvtc import converter, measure, spicerun

LOW, MID, HIGH = 1.65, 1.75, 1.85      # V: sine trough, zero crossing, peak
PHASES   = np.round(np.arange(-1.0, 3.0, 0.4), 3)      # ns, step time minus clock edge
PER_RUN  = 5                           # aperture phases a run
RETURN   = 8.5e-9                      # s after an edge, rail back low, after the sample
SINE_HZ  = 25e6
DROOP    = (1.85, 1.75)                # V, 100 mV droop between two conversions


def step_rail(phases_ns):
    """Rail low, a step to HIGH at each phase, back low after that conversion's sample."""
    points = [(0.0, LOW)]
    for index, phase in enumerate(phases_ns):
        at = converter.edge(index + 1) + phase * 1e-9
        back = converter.edge(index + 1) + RETURN
        points += [(at, LOW), (at + 20e-12, HIGH), (back, HIGH), (back + 20e-12, LOW)]
    return points


def sine_rail(aperture_s, periods, warm_up):
    """A 25 MHz, 200 mV pk-pk sine whose peak falls one aperture after an edge."""
    stop = converter.edge(warm_up + 4 * periods + 1) + converter.READ + 1e-9
    times = np.arange(0.0, stop, 50e-12)
    peak = converter.edge(warm_up) + aperture_s
    values = MID + 0.1 * np.cos(2 * math.pi * SINE_HZ * (times - peak))
    return list(zip(times, values))


def progress(finished, total, folder, seconds):
    print(f"droop: {finished} of {total} runs finished ({pathlib.Path(folder).name}, {seconds:.0f} s)", flush=True)


def run_wave(inputs, image, folder, plans, vdd):
    """Runs the plans side by side; returns their codes and the conversions checked."""
    jobs = [(folder / name, converter.deck(inputs, folder / name, image, rail, count, []))
            for name, rail, count in plans]
    try:
        logs = spicerun.run_all(jobs, progress)
    except spicerun.SimulationError as error:
        sys.exit(f"droop: {error}")
    found, conversions = [], 0
    try:
        for (run, _), (_, _, count), log in zip(jobs, plans, logs):
            conversions += converter.sample_check(run, count, vdd)
            found.append(converter.codes(measure.read_figures(log, converter.code_names(count)), count, vdd)[0])
    except ValueError as error:
        sys.exit(f"droop: {error}")
    return found, conversions


def unclipped(codes, runs):
    """A clipped code hides how far the transfer is off, so no row is judged on one."""
    clipped = measure.clipped_codes(codes)
    if clipped:
        sys.exit(f"droop: {clipped} of the {len(codes)} {runs} codes sit at 0 or 31 "
                 f"({' '.join(map(str, codes))}), so the rows can't be judged")


def main():
    inputs = converter.signoff_inputs()
    vdd = float(inputs["SIGNOFF_VDD"])
    folder = pathlib.Path(inputs["SIGNOFF_DIR"]) / "droop"
    image = converter.logic_image(folder)

    # Wave 1: DC codes and the aperture steps
    groups = [PHASES[start:start + PER_RUN] for start in range(0, len(PHASES), PER_RUN)]
    plans = [(f"dc{int(volts * 1000)}", [(0.0, volts)], 2) for volts in (LOW, MID, HIGH)]
    plans += [(f"aperture{index}", step_rail(group), len(group) + 1) for index, group in enumerate(groups)]
    found, conversions = run_wave(inputs, image, folder, plans, vdd)
    dc = {volts: codes[1] for volts, codes in zip((LOW, MID, HIGH), found)}
    step_codes = []
    for codes in found[3:]:
        step_codes += codes[1:]
    unclipped(list(dc.values()) + step_codes, "DC and aperture")
    try:
        aperture = measure.aperture_ns(PHASES, step_codes, dc[LOW], dc[HIGH])
    except ValueError as error:
        sys.exit(f"droop: no aperture from step codes {' '.join(map(str, step_codes))}: {error}")

    # Wave 2: sine locked to that aperture, and the droop step
    periods, warm_up = 2, 1
    droop_rail = [(0.0, DROOP[0]), (converter.edge(1) + RETURN, DROOP[0]),
                  (converter.edge(1) + RETURN + 20e-12, DROOP[1])]
    plans = [("sine", sine_rail(aperture * 1e-9, periods, warm_up), warm_up + 4 * periods),
             ("step", droop_rail, 3)]
    found, more = run_wave(inputs, image, folder, plans, vdd)
    conversions += more
    sine_codes = found[0][warm_up:]
    expected = [dc[level] for level in (HIGH, MID, LOW, MID) * periods]
    droop_codes = found[1]
    droop_dc = dc[DROOP[1]] if DROOP[1] in dc else None

    print(f"note: trim word {converter.trim_reset()}, the logic's reset value (no search)")
    print(f"note: DC codes {dc[LOW]} {dc[MID]} {dc[HIGH]} at {LOW} {MID} {HIGH} V; sine codes {' '.join(map(str, sine_codes))}")
    print(f"note: aperture step codes {' '.join(map(str, step_codes))}")

    unclipped(sine_codes + droop_codes[1:], "sine and droop")
    results = {
        "aperture_ns":    aperture,
        "sine_error_lsb": measure.sine_error_lsb(sine_codes, expected),
        "step_error_lsb": measure.step_error_lsb(droop_codes[2], droop_dc),
        "code_before_droop": droop_codes[1],
        "code_after_droop":  droop_codes[2],
        "conversions":       conversions,
    }
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
