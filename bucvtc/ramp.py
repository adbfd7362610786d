# ============================================================================
# ramp.py    trim search and rail ramp through the whole converter
# ============================================================================

import pathlib
import sys

import numpy as np

from bucvtc import blocks, converter, measure, model, spicerun

START, STOP  = 1.50, 2.00
STEP         = measure.LSB / 2          # V a conversion, the coarsest that still shows a missing code
POINTS       = int(round((STOP - START) / STEP)) + 1
WARM_UP      = 1                        # conversions discarded at a segment start
SEARCH_RAILS = (1.55, 1.95)             # V, rail during the two searches
OVER_RANGE   = (1.40, 2.30)             # V
OVER_RUN     = 3                        # conversions at each over-range point

# A conversion costs 11 to 15 s of one thread at tt (a segment of 24 in 317 to
# 350 s). Seven segments share eight cores with the three short runs, so the
# second wave lasts about 24 conversions and the search wave 22: 8 to 11
# minutes on 8 cores. An eighth segment would only queue the short runs.
SEGMENTS     = 7

# CAL_START rises halfway through conversion 0, so the search starts on edge 1
START_AT     = converter.edge(0) + converter.PERIOD / 2


def rail_points(first, count):
    """Held for the warm-up, then a straight ramp through one rail value at each later edge."""
    values = START + STEP * np.arange(first, first + count)
    return [(0.0, values[0]), (converter.edge(WARM_UP), values[0]),
            (converter.edge(WARM_UP + count - 1), values[-1]), (converter.edge(WARM_UP + count + 2), values[-1])], values


def margin_measures():
    """Edges of conversion 1 at 2.00 V, each taken by its own count from that edge:
    the end of the first pulse, the fall of CKV, and the restores of V1 and V2
    that open and close the second pulse (which may be too narrow to reach PWM)."""
    start = converter.edge(1)
    return [
        f".meas tran m_first_fall when v(xtop.pwm)='vdd/2' fall=1 td={start:.6e}",
        f".meas tran m_ckv_fall when v(xtop.ckv)='vdd/2' fall=1 td={start:.6e}",
        f".meas tran m_v1_restore when {converter.V1}='vdd/2' rise=1 td={start:.6e}",
        f".meas tran m_v2_restore when {converter.V2}='vdd/2' fall=1 td={start:.6e}",
    ]


MARGIN_NAMES = ["m_first_fall", "m_ckv_fall", "m_v1_restore", "m_v2_restore"]


def progress(finished, total, folder, seconds):
    print(f"ramp: {finished} of {total} runs finished ({pathlib.Path(folder).name}, {seconds:.0f} s)", flush=True)


def run_wave(jobs):
    try:
        return spicerun.run_all(jobs, progress)
    except spicerun.SimulationError as error:
        sys.exit(f"ramp: {error}")


def main():
    inputs = converter.signoff_inputs()
    vdd = float(inputs["SIGNOFF_VDD"])
    folder = pathlib.Path(inputs["SIGNOFF_DIR"]) / "ramp"
    cpu_before = spicerun.child_cpu_seconds()
    conversions = 0

    # ---- trim search at both ends of the rail range ----------------------------
    searched = converter.search_conversions()
    reset_image = converter.logic_image(folder)
    jobs = []
    for rail in SEARCH_RAILS:
        run = folder / f"search{int(round(rail * 100))}"
        measures = converter.word_measures(converter.edge(searched) + converter.READ)
        jobs.append((run, converter.deck(inputs, run, reset_image, [(0.0, rail)], searched, measures, start=START_AT)))
    searches = len(jobs)

    # The model's block decks share the search wave, whose two runs leave
    # most of the machine's slots free.
    try:
        jobs += blocks.jobs(inputs, folder / "blocks", blocks.TRANSFER_DECKS)
    except ValueError as error:
        sys.exit(f"ramp: model decks: {error}")
    print(f"ramp: trim search at {SEARCH_RAILS[0]} and {SEARCH_RAILS[1]} V, {searched} conversions each, "
          f"beside the model's {len(blocks.TRANSFER_DECKS)} block decks", flush=True)
    logs = run_wave(jobs)

    words = []
    try:
        for (run, _), log in zip(jobs[:searches], logs[:searches]):
            conversions += converter.sample_check(run, searched, vdd)
            converter.codes(measure.read_figures(log, converter.code_names(searched)), searched, vdd)
            words.append(converter.search_result(measure.read_figures(log, converter.word_names()), vdd))
    except ValueError as error:
        sys.exit(f"ramp: search: {error}")
    word = words[0]
    print(f"note: searched trim words {words[0]} at {SEARCH_RAILS[0]} V and {words[1]} at {SEARCH_RAILS[1]} V; "
          f"the ramp runs with the word searched at {SEARCH_RAILS[0]} V", flush=True)

    # ---- ramp segments, over-range points and margins --------------------------
    image = converter.logic_image(folder, word)
    chunks = np.array_split(np.arange(POINTS), SEGMENTS)
    jobs, plans = [], []
    for index, chunk in enumerate(chunks):
        points, values = rail_points(int(chunk[0]), len(chunk))
        count = WARM_UP + len(chunk)
        run = folder / f"segment{index}"
        jobs.append((run, converter.deck(inputs, run, image, points, count, [])))
        plans.append((values, count))

    for rail in OVER_RANGE:
        run = folder / f"over{int(round(rail * 100))}"
        jobs.append((run, converter.deck(inputs, run, image, [(0.0, rail)], OVER_RUN, [])))

    # The run goes past the next edge, so a pulse that has not ended reads
    # as a negative margin and a pulse that never ends fails its measure.
    run = folder / "margins"
    jobs.append((run, converter.deck(inputs, run, image, [(0.0, STOP)], 1, margin_measures(),
                                     stop=converter.edge(2) + 2e-9)))

    print(f"ramp: {SEGMENTS} ramp segments, {len(OVER_RANGE)} over-range points and the margin run", flush=True)
    logs = run_wave(jobs)

    # A run that fails a check gives no figure, but the others are still
    # printed before the bench exits non-zero.
    problems, results = [], {}
    readings = [checked(run, log, count, vdd, problems)
                for (run, _), log, count in zip(jobs, logs, [count for _, count in plans] + [OVER_RUN] * len(OVER_RANGE))]
    margin_reading = checked(jobs[-1][0], logs[-1], 1, vdd, problems, sampled=2, names=MARGIN_NAMES)
    conversions += sum(count for _, count in plans) + OVER_RUN * len(OVER_RANGE) + 2
    model_cpu = blocks.cpu_seconds(folder / "blocks", blocks.TRANSFER_DECKS)
    cpu = spicerun.child_cpu_seconds() - cpu_before - model_cpu

    results["trim_word_155"] = words[0]
    results["trim_word_195"] = words[1]
    results["trim_word_steps"] = measure.word_steps(words[0], words[1])
    results["trim_words_at_end"] = measure.words_at_end(words)

    if all(reading is not None for reading in readings[:len(plans)]):
        rails = np.concatenate([values for values, _ in plans])
        codes = np.concatenate([reading[0][WARM_UP:] for reading in readings[:len(plans)]])
        np.savetxt(folder / "ramp_codes.csv", np.column_stack([rails, codes]), fmt=["%.6f", "%d"],
                   delimiter=",", header="rail_v,code", comments="")
        print("note: codes " + " ".join(str(code) for code in codes), flush=True)
        levels = measure.transition_levels(rails, codes)
        results["code_reversals"] = measure.code_reversals(codes)
        results["missing_codes"] = measure.missing_codes(rails, codes)
        results["endpoint_lsb"] = measure.endpoint_lsb(levels)
        results["max_error_lsb"] = measure.max_error_lsb(rails, codes)
        if np.isfinite(levels).all():
            results["inl_lsb"] = measure.inl_lsb(levels)
        else:
            print("note: INL is not computed because a transition lies outside the ramp")
        results.update(model_figures(folder / "blocks", inputs, vdd, rails, word, levels, problems))

    for rail, reading in zip(OVER_RANGE, readings[len(plans):]):
        if reading is not None:
            label = int(round(rail * 100))
            results[f"over_code_{label}"] = reading[0][-1]
            results[f"over_flag_{label}"] = int(reading[1][-1])

    if margin_reading is not None:
        margins = margin_reading[2]
        results["margin_pulse_ckv_ns"] = (margins["m_ckv_fall"] - margins["m_first_fall"]) * 1e9
        results["margin_second_edge_ns"] = measure.rest_margin_ns(
            margins["m_v1_restore"], margins["m_v2_restore"], converter.edge(2), converter.edge(1))

    results["conversions"] = conversions
    results["cpu_s_per_conversion"] = cpu / conversions
    print(f"note: {blocks.cpu_note(folder / 'blocks', blocks.TRANSFER_DECKS)}, "
          f"left out of cpu_s_per_conversion")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    if problems:
        sys.exit("ramp: " + "; ".join(problems))


def model_figures(folder, inputs, vdd, rails, word, levels, problems):
    """The model's transfer figures at this corner, and its INL against the transistors' at their word."""
    print("note: model_ figures come from the Python model on the vtc edges, tdc thresholds, divider "
          "taps and trim step decks of this corner, run beside the trim search", flush=True)
    figures = {}
    try:
        built = blocks.converter_model(folder, inputs, vdd)
        values, notes = model.transfer_figures(built, converter.trim_reset())
        for note in notes:
            print(f"note: model: {note}", flush=True)
        figures.update({f"model_{name}": value for name, value in values.items()})

        # Both INL profiles come from the ramp's own rails at the word that the
        # transistors searched, so both carry the same rounding to the ramp
        # step. A profile from the model's 0.1 mV sweep is printed beside it.
        stepped = measure.inl_profile(measure.transition_levels(rails, built.codes(rails, word)[0]))
        fine = measure.inl_profile(measure.transition_levels(*built.sweep(word)))
        figures["model_inl_ramp_lsb"] = float(np.max(np.abs(stepped)))
        print(f"note: model INL on the ramp at word {word}, T1 to T31: " + profile(stepped), flush=True)
        print(f"note: model INL of its 0.1 mV sweep at word {word}, T1 to T31: " + profile(fine), flush=True)
        if np.isfinite(levels).all():
            transistor = measure.inl_profile(levels)
            print("note: transistor INL on the ramp, T1 to T31: " + profile(transistor), flush=True)
            figures["model_inl_agreement_lsb"] = measure.model_inl_agreement_lsb(stepped, transistor)
            figures["model_inl_fine_agreement_lsb"] = measure.model_inl_agreement_lsb(fine, transistor)
    except (ValueError, spicerun.SimulationError) as error:
        problems.append(f"model: {error}")
    return figures


def profile(values):
    return " ".join(f"{value:+.2f}" for value in values)


def checked(run, log, count, vdd, problems, sampled=None, names=()):
    """Codes, flags and named figures of one run, or None with the reason added to problems."""
    try:
        converter.sample_check(run, sampled or count, vdd)
        found, over = converter.codes(measure.read_figures(log, converter.code_names(count)), count, vdd)
        figures = measure.read_figures(log, names) if names else {}
    except ValueError as error:
        problems.append(f"{pathlib.Path(run).name}: {error}")
        return None
    return found, over, figures

if __name__ == "__main__":
    main()
