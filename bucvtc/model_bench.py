# ============================================================================
# model_bench.py    the Python model on block decks at one corner
# ============================================================================

import pathlib
import sys

from bucvtc import blocks, converter, measure, model, spicerun

NOTE = ("figures of the Python model, on parameters from the vtc, tdc, divider step, trim step "
        "and noise decks at this corner; jitter is an estimate from .noise, with ngspice having "
        "no periodic noise analysis")


def progress(finished, total, folder, seconds):
    print(f"model: {finished} of {total} block decks finished ({pathlib.Path(folder).name}, "
          f"{seconds:.0f} s)", flush=True)


def main():
    inputs = converter.signoff_inputs()
    vdd = float(inputs["SIGNOFF_VDD"])
    folder = pathlib.Path(inputs["SIGNOFF_DIR"]) / "model"

    try:
        spicerun.run_all(blocks.jobs(inputs, folder, blocks.ALL_DECKS), progress)
    except (spicerun.SimulationError, ValueError) as error:
        sys.exit(f"model: {error}")

    try:
        built = blocks.converter_model(folder, inputs, vdd)
        values, notes = model.transfer_figures(built, converter.trim_reset())
        values.update(model.jitter_figures(blocks.noise_stages(folder / "noise", vdd), built.tdc))
        notes.append(blocks.cpu_note(folder, blocks.ALL_DECKS))
    except (ValueError, spicerun.SimulationError) as error:
        sys.exit(f"model: {error}")
    measure.print_figures(values, [NOTE] + notes)


if __name__ == "__main__":
    main()
