# ============================================================================
# power.py    converter power by block, rail ramp in parallel parts
# ============================================================================

import pathlib
import sys

import numpy as np

from bucvtc import blocks, converter, measure, spicerun

RAIL_LOW, RAIL_HIGH = 1.55, 1.95      # V
PARTS     = 2
DISCARDED = 2                         # conversions a part, from reset
MEASURED  = 6                         # conversions a part, after the discarded ones
BLOCKS    = ("divider_mw", "vtc_core_mw", "tdc_mw", "logic_mw", "clock_mw", "rail_mw", "total_mw")
BITS      = ("c4", "c3", "c2", "c1", "c0")

# The kit-cell logic makes one conversion cost over a minute of one thread,
# so the ramp runs as parts side by side. Each part holds about 5 GB, so
# two parts run beside the other benches, not more. Each part starts from
# reset. Its second conversion is discarded as well, because the code
# register then takes its first code over from the reset word, which a
# steady ramp never toggles.
NOMINAL = {
    "rail":  "VSNS  vsns0  0  PWL(0 1.55 11n 1.55 101n 1.95 120n 1.95)",
    "tran":  ".tran 20p 117n",
    "span":  "from=11n to=111n",
    "first": "at=26n",
    "last":  "at=116n",
}
COUNTS = {"rail": 1, "tran": 1, "span": 7, "first": 5, "last": 5}


def part_rails(index):
    """Rail at the start of the first and the last measured conversion of a part."""
    step = (RAIL_HIGH - RAIL_LOW) / (PARTS * MEASURED - 1)
    first = RAIL_LOW + step * MEASURED * index
    return first, first + step * (MEASURED - 1)


def ns(seconds):
    return f"{seconds * 1e9:g}n"


def retime(text, index):
    """The power deck with one part's rail ramp, run length and windows."""
    first, last = part_rails(index)
    start = converter.edge(DISCARDED)
    end = converter.edge(DISCARDED + MEASURED)
    lines = {
        "rail":  f"VSNS  vsns0  0  PWL(0 {first:.6f} {ns(start)} {first:.6f} "
                 f"{ns(converter.edge(DISCARDED + MEASURED - 1))} {last:.6f} {ns(end + 9e-9)} {last:.6f})",
        "tran":  f".tran 20p {ns(end + converter.READ + 1e-9)}",
        "span":  f"from={ns(start)} to={ns(end)}",
        "first": f"at={ns(converter.edge(DISCARDED + 1) + converter.READ)}",
        "last":  f"at={ns(end + converter.READ)}",
    }
    for key, nominal in NOMINAL.items():
        found = text.count(nominal)
        if found != COUNTS[key]:
            raise ValueError(f"the power deck holds '{nominal}' {found} times, expected {COUNTS[key]}")
        text = text.replace(nominal, lines[key])
    return text


def part_figures(text, vdd):
    """Block powers and the codes at both ends of one part."""
    names = list(BLOCKS) + [f"{bit}{end}" for bit in BITS for end in "ab"]
    found = measure.read_figures(text, names)
    codes = []
    for end in "ab":
        code = 0
        for weight, bit in zip((16, 8, 4, 2, 1), BITS):
            code += weight * measure.logic_level(found[f"{bit}{end}"], vdd, f"CODE bit {bit[1]} ({end})")
        codes.append(code)
    return {name: found[name] for name in BLOCKS}, codes


def combine(parts):
    """Mean power of equal-length parts; a part's code must not fall along its rising rail."""
    if not parts:
        raise ValueError("no power bench part ran")
    codes = [code for _, pair in parts for code in pair]
    if any(last < first for _, (first, last) in parts):
        raise ValueError(f"a code falls along the rising rail of its part: {' '.join(map(str, codes))}")
    return {name: float(np.mean([values[name] for values, _ in parts])) for name in BLOCKS}, codes


def progress(finished, total, folder, seconds):
    print(f"power: {finished} of {total} parts finished ({pathlib.Path(folder).name}, {seconds:.0f} s)", flush=True)


def main():
    inputs = converter.signoff_inputs()
    vdd = float(inputs["SIGNOFF_VDD"])
    folder = pathlib.Path(inputs["SIGNOFF_DIR"]) / "power"
    print(f"power: {PARTS} parts of {DISCARDED + MEASURED} conversions, {PARTS * (DISCARDED + MEASURED)} "
          f"in all, the first {DISCARDED} of each discarded", flush=True)

    try:
        jobs = []
        for index in range(PARTS):
            run = folder / f"part{index}"
            jobs.append((run, retime(blocks.deck(inputs, "power", run), index)))
        logs = spicerun.run_all(jobs, progress)
        values, codes = combine([part_figures(log, vdd) for log in logs])
    except (spicerun.SimulationError, ValueError) as error:
        sys.exit(f"power: {error}")

    seconds = sum(spicerun.run_cpu_seconds(run) for run, _ in jobs)
    notes = [f"codes at both ends of each part, logic as kit cells: {' '.join(map(str, codes))}",
             f"mean over {PARTS * MEASURED} conversions from {RAIL_LOW} to {RAIL_HIGH} V at the logic's reset word",
             f"the parts took {seconds:.0f} s of processor time"]
    measure.print_figures(values, notes)


if __name__ == "__main__":
    main()
