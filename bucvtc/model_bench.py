# ============================================================================
# model_bench.py    the Python model on block decks at one corner
# ============================================================================

import argparse
import pathlib
import sys

from bucvtc import blocks, converter, measure, model, spicerun

DECKS = {
    "all":      blocks.ALL_DECKS,
    "transfer": blocks.TRANSFER_DECKS,
    "noise":    blocks.NOISE_DECKS,
}
JITTER_NOTE = ("jitter is an estimate from .noise, since ngspice has no periodic noise analysis, and is "
               "given in code widths of the noise deck's own short TDC line")


def progress(finished, total, folder, seconds):
    print(f"model: {finished} of {total} block decks finished ({pathlib.Path(folder).name}, "
          f"{seconds:.0f} s)", flush=True)


def main():
    parser = argparse.ArgumentParser(description="the Python model on block decks at one corner")
    parser.add_argument("decks", nargs="?", choices=sorted(DECKS), default="all")
    choice = parser.parse_args().decks
    names = DECKS[choice]
    inputs = converter.signoff_inputs()
    vdd = float(inputs["SIGNOFF_VDD"])
    folder = pathlib.Path(inputs["SIGNOFF_DIR"]) / "model"

    try:
        spicerun.run_all(blocks.jobs(inputs, folder, names), progress)
    except (spicerun.SimulationError, ValueError) as error:
        sys.exit(f"model: {error}")

    values = {}
    labels = [name.replace("_", " ") for name in names]
    listed = ", ".join(labels[:-1]) + " and " + labels[-1] if len(labels) > 1 else labels[0]
    notes = [f"figures of the Python model, on parameters from the {listed} decks at this corner"]
    try:
        if set(blocks.TRANSFER_DECKS) <= set(names):
            built = blocks.converter_model(folder, inputs, vdd)
            values, transfer_notes = model.transfer_figures(built, converter.trim_reset())
            notes += transfer_notes
        if set(blocks.NOISE_DECKS) <= set(names):
            stages, width = blocks.noise(folder / "noise", vdd)
            netlist = pathlib.Path(inputs["SIGNOFF_NETLIST"]).read_text()
            values.update(model.jitter_figures(stages, width, blocks.unsampled_stages(netlist)))
            notes.append(JITTER_NOTE)
        notes.append(blocks.cpu_note(folder, names))
    except (ValueError, spicerun.SimulationError) as error:
        sys.exit(f"model: {error}")
    measure.print_figures(values, notes)


if __name__ == "__main__":
    main()
