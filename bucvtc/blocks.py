# ============================================================================
# blocks.py    block decks of the model at the sign-off corner
# ============================================================================

import pathlib
import re

import numpy as np

from bucvtc import converter, measure, model, spicerun, tdc_codes

BENCHES        = converter.ROOT / "benches"
TRANSFER_DECKS = ("vtc_edges", "tdc_thresholds", "divider_taps", "trim_step")
NOISE_DECKS    = ("noise",)
ALL_DECKS      = TRANSFER_DECKS + NOISE_DECKS
TRISE_FILE     = "trise_stage.spice"
SENSE_RAILS    = (1.50, 2.00)   # V, rails of the divider taps bench with CAL low
CAL_REFERENCE  = 1.75           # V, VREF there with CAL high
HELD_TOLERANCE = 0.05           # of the supply: a held stage output this far from half supply fails
TAP_FLOOR      = 2e-9           # V/sqrt(Hz), least tap density at the bottom of the noise sweep

KIT_LIBRARY    = re.compile(r"sky130_fd_sc_hd\.spice")
KIT_CELL       = re.compile(r"sky130_fd_sc_hd__\w+")
INCLUDE        = re.compile(r"^\s*\.include\s+(\S+)", re.I)
SUBCKT         = re.compile(r"(?mi)^\s*\.subckt\s+(\S+)")
EDGE_LABEL     = re.compile(r"(?mi)^\*\s*conversion\s+(\d+),\s*rail\s+(\d+\.\d+)\s*V\s*$")
EDGE_EVENTS    = ("ckv", "ckvf", "v1f", "v2r", "pwr", "pwf", "v2d")

# noise bench stage letters: model name and bias tap
STAGES = {"a": ("fall", "vns"), "b": ("rise", "vps"), "c": ("delta", "vnb"),
          "d": ("stage_n", "vnb"), "e": ("stage_p", "vpb")}


# ============================================================================
# Decks
# ============================================================================

def subcircuits(text):
    return {name.lower() for name in SUBCKT.findall(text)}


def deck(inputs, name, folder):
    """benches/NAME.sp with the corner's header and cell netlist in place of its own includes.

    Cells that the netlist defines and the kit's cell library are dropped, as
    signoff drops them. Other cell files are included by their full path, and
    a file that does not exist beside the benches is one the run writes into
    its own folder.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = pathlib.Path(inputs["SIGNOFF_NETLIST"])
    defined = subcircuits(netlist.read_text())
    title, *body = (BENCHES / f"{name}.sp").read_text().splitlines()

    kept, texts = [], []
    for line in body:
        match = INCLUDE.match(line)
        if not match:
            kept.append(line)
            texts.append(line)
            continue
        target = match.group(1).strip('"')
        if KIT_LIBRARY.search(target):
            continue
        path = (BENCHES / target).resolve()
        if not path.is_file():
            kept.append(line)
            continue
        cells = subcircuits(path.read_text())
        if cells and cells <= defined:
            continue
        kept.append(f'.include "{path}"')
        texts.append(path.read_text())

    lines = [title, f'.include "{inputs["SIGNOFF_HEADER"]}"', f'.include "{netlist}"']
    missing = sorted({cell.lower() for cell in KIT_CELL.findall("\n".join(texts))} - defined)
    if missing:
        lines.append(f'.include "{converter.kit_subcircuits(missing, folder)}"')
    return "\n".join(lines + kept) + "\n"


def trise_stage(folder):
    """The tRISE inverter of rise_path as a subcircuit of its own, in the run folder."""
    text = (converter.ROOT / "cells/rise_path.spice").read_text()
    start = re.search(r"(?m)^\*\s*-+\s*tRISE starved inverter.*$", text)
    if not start:
        raise ValueError("cells/rise_path.spice has no tRISE starved inverter section")
    end = re.search(r"(?mi)^\s*\.ends", text[start.end():])
    section = text[start.end():start.end() + end.start()]
    devices = [line for line in section.splitlines() if re.match(r"^\s*x", line, re.I)]
    if not devices:
        raise ValueError("the tRISE section of cells/rise_path.spice holds no device")
    path = pathlib.Path(folder) / TRISE_FILE
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([".subckt trise_stage DL CKV V2 VPS VDD VSS", *devices,
                               ".ends trise_stage"]) + "\n")
    return path


def jobs(inputs, folder, names=ALL_DECKS):
    """(run folder, deck text) for each named block deck."""
    folder = pathlib.Path(folder)
    listed = []
    for name in names:
        run = folder / name
        if name == "noise":
            trise_stage(run)
        listed.append((run, deck(inputs, name, run)))
    return listed


def cpu_note(folder, names):
    parts = [f"{name} {spicerun.run_cpu_seconds(pathlib.Path(folder) / name):.0f} s" for name in names]
    return "processor time of the block decks: " + ", ".join(parts)


def cpu_seconds(folder, names):
    return sum(spicerun.run_cpu_seconds(pathlib.Path(folder) / name) for name in names)


def run_log(folder):
    path = pathlib.Path(folder) / "run.log"
    if not path.is_file():
        raise ValueError(f"no run log at {path}")
    return path.read_text(errors="replace")


# ============================================================================
# Block figures
# ============================================================================

def deck_word(text):
    """Trim word that a deck ties through its RTk resistors."""
    bits = dict(re.findall(r"(?mi)^RT(\d)\s+(hi|lo)\s+trim\1\b", text))
    if sorted(bits) != [str(bit) for bit in range(model.TRIM_BITS)]:
        raise ValueError(f"the deck ties {len(bits)} of the {model.TRIM_BITS} trim bits")
    return sum(1 << int(bit) for bit, level in bits.items() if level.lower() == "hi")


def divider(text):
    """Divider taps from the divider taps bench, sense mode at two rails and CAL mode."""
    labels = [f"{mode}_{tap}_{int(round(rail * 100))}" for mode, rail in
              [("sense", rail) for rail in SENSE_RAILS] + [("cal", CAL_REFERENCE)] for tap in ("vns", "vps")]
    found = measure.read_figures(text, labels)

    def reads(mode, tap, rails):
        return [found[f"{mode}_{tap}_{int(round(rail * 100))}"] for rail in rails]

    return model.Divider(
        sense_rails=list(SENSE_RAILS),
        sense_vns=reads("sense", "vns", SENSE_RAILS),
        sense_vps=reads("sense", "vps", SENSE_RAILS),
        cal_reference=CAL_REFERENCE,
        cal_vns=reads("cal", "vns", [CAL_REFERENCE])[0],
        cal_vps=reads("cal", "vps", [CAL_REFERENCE])[0])


def edge_points(deck_text):
    """(conversion, rail) of each measured conversion, from the deck's own labels."""
    points = [(int(k), float(rail)) for k, rail in EDGE_LABEL.findall(deck_text)]
    if len(points) < 2:
        raise ValueError(f"the vtc edges deck labels {len(points)} rail points, at least two are needed")
    return points


def edges(text, deck_text):
    """VTC edges of the vtc edges bench at every rail point it runs."""
    points = edge_points(deck_text)
    found = measure.read_figures(text, [f"{event}{k}" for k, _ in points for event in EDGE_EVENTS])

    table = []
    for k, rail in points:
        start = found[f"ckv{k}"]
        window = found[f"ckvf{k}"] - start
        fall, rise = found[f"v1f{k}"] - start, found[f"v2r{k}"] - start
        if not 0 < window < 10e-9:
            raise ValueError(f"CKV window of {window:.3e} s at {rail:.3f} V")
        if not (0 < fall < window and 0 < rise < window):
            raise ValueError(f"V1 or V2 does not switch inside the CKV window at {rail:.3f} V")
        sample_lag = found[f"v2d{k}"] - start - rise
        if not 0 < sample_lag < window - rise:
            raise ValueError(f"V2D does not follow V2 inside the CKV window at {rail:.3f} V")

        # A point where V2 rises first, or whose pulse is too narrow for the
        # XNOR, gives no V1-to-PWM lag; its PWM measures then hold another edge.
        pulse_start, pulse_end = found[f"pwr{k}"] - start, found[f"pwf{k}"] - start
        launched = fall < rise and fall < pulse_start < pulse_end <= window
        table.append((rail, fall, rise, sample_lag, pulse_start - fall if launched else None))

    table.sort()
    launched = [(rail, lag) for rail, _, _, _, lag in table if lag is not None]
    if not launched:
        raise ValueError("no rail point of the vtc edges bench has V1 falling first")
    return model.Edges(rails=[row[0] for row in table], fall=[row[1] for row in table],
                       rise=[row[2] for row in table], sample_lag=[row[3] for row in table],
                       launch_rails=[rail for rail, _ in launched],
                       launch_lag=[lag for _, lag in launched], word=deck_word(deck_text))


def trim(text, vdd):
    """Pulse width at the TDC inputs for each word of the trim step bench."""
    conversions = sorted({int(k) for k in re.findall(r"(?mi)^\s*w(\d+)b0\s*=", text)})
    if not conversions:
        raise ValueError("the trim step log holds no trim word")
    names = [f"{prefix}{k}" for k in conversions for prefix in ("pwr", "v2d")]
    names += [f"w{k}b{bit}" for k in conversions for bit in range(model.TRIM_BITS)]
    found = measure.read_figures(text, names)
    words = [sum(measure.logic_level(found[f"w{k}b{bit}"], vdd, f"conversion {k} TRIM[{bit}]") << bit
                 for bit in range(model.TRIM_BITS)) for k in conversions]
    widths = [found[f"v2d{k}"] - found[f"pwr{k}"] for k in conversions]
    return model.Trim(words=words, widths=widths)


def unsampled_stages(netlist_text):
    """Stages ahead of tap 1: the XU instances of tdc_line."""
    match = re.search(r"(?msi)^\s*\.subckt\s+tdc_line\b(.*?)^\s*\.ends", netlist_text)
    if not match:
        raise ValueError("the cell netlist has no tdc_line")
    count = len(re.findall(r"(?mi)^\s*xu\d+\s", match.group(1)))
    if count == 0:
        raise ValueError("tdc_line holds no unsampled stage")
    return count


def first_rise(path, threshold):
    """Time of the first rising crossing in a wrdata table of one vector, or inf."""
    table = measure.read_table(str(path), ["sample"], single_scale=True)
    above = table["sample"] >= threshold
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        return np.inf
    k = rises[0]
    times, values = table["time"][k:k + 2], table["sample"][k:k + 2]
    return float(times[0] + (threshold - values[0]) * (times[1] - times[0]) / (values[1] - values[0]))


def tdc(folder, netlist_text):
    """Flop thresholds of the tdc thresholds bench, after its own checks."""
    folder = pathlib.Path(folder)
    log = tdc_codes.read_series(run_log(folder), ["data", "clock"],
                                ["vhalf", "launch_pwm", "sample_v2d", "sample_launch"])
    threshold = log["vhalf"]

    # Each flop must see its data before any sample in the launch run, and
    # the sample run must sample once with nothing launched.
    sampled = first_rise(folder / "sample_launch.txt", threshold)
    late = np.flatnonzero(log["data"] >= sampled)
    if late.size:
        raise ValueError(f"the launch run sampled before flop {late[0] + 1} saw its data")
    edges = tdc_codes.sample_edges(str(folder / "sample_sample.txt"), threshold)
    if edges != 1:
        raise ValueError(f"the sample clock rose {edges} times in the sample run")
    if log["sample_launch"] > threshold:
        raise ValueError("the launch latch set in the sample run, with PWM low")

    levels = tdc_codes.thresholds(log["data"], log["launch_pwm"], log["clock"], log["sample_v2d"])
    return model.Tdc(thresholds=levels, unsampled=unsampled_stages(netlist_text))


def converter_model(folder, inputs, vdd):
    """The model on the transfer decks' figures in folder."""
    folder = pathlib.Path(folder)
    netlist = pathlib.Path(inputs["SIGNOFF_NETLIST"]).read_text()
    return model.Converter(
        divider=divider(run_log(folder / "divider_taps")),
        edges=edges(run_log(folder / "vtc_edges"), (BENCHES / "vtc_edges.sp").read_text()),
        trim=trim(run_log(folder / "trim_step"), vdd),
        tdc=tdc(folder / "tdc_thresholds", netlist))


# ---- noise --------------------------------------------------------------------

def noise_names():
    names = ["vhalf", "line_first", "line_last"]
    for letter in STAGES:
        names += [f"start_{letter}", f"cross_{letter}", f"slope_{letter}",
                  f"raised_start_{letter}", f"raised_cross_{letter}", f"held_{letter}"]
    for tap in ("vns", "vps", "vnb", "vpb"):
        names += [f"tap_{tap}", f"raised_tap_{tap}"]
    return names


def spectrum(folder, name):
    table = measure.read_table(str(pathlib.Path(folder) / f"noise_{name}.txt"), ["onoise_spectrum"],
                               scale="frequency", single_scale=True)
    return table["frequency"], table["onoise_spectrum"]


def noise(folder, vdd):
    """model.Stage of each starved stage of the noise bench, and its code width (s)."""
    found = measure.read_figures(run_log(folder), noise_names())

    # The string's thermal noise is tens of nV/sqrt(Hz) at every tap. A poly
    # resistor that ngspice left silent would give quiet taps and a low jitter.
    for tap in ("vns", "vps", "vnb", "vpb"):
        frequencies, density = spectrum(folder, tap)
        if density[0] < TAP_FLOOR:
            raise ValueError(f"{tap.upper()} carries {density[0] * 1e9:.2f} nV/sqrt(Hz) at {frequencies[0]:g} Hz, "
                             "so the divider's resistors make no noise")

    stages = {}
    for letter, (name, tap) in STAGES.items():
        if abs(found[f"held_{letter}"] - found["vhalf"]) > HELD_TOLERANCE * vdd:
            raise ValueError(f"the {name} stage is held at {found[f'held_{letter}']:.3f} V, "
                             f"not at its switching point")
        delay = found[f"cross_{letter}"] - found[f"start_{letter}"]
        raised = found[f"raised_cross_{letter}"] - found[f"raised_start_{letter}"]
        shift = found[f"raised_tap_{tap}"] - found[f"tap_{tap}"]
        if shift <= 0:
            raise ValueError(f"{tap.upper()} did not rise with the string top")
        edge = model.band_edge(delay)
        stages[name] = model.Stage(
            fast_volts=model.band_noise(*spectrum(folder, letter), edge, model.NOISE_TOP),
            slope=found[f"slope_{letter}"],
            tap_volts=model.band_noise(*spectrum(folder, tap), model.TAP_NOISE_FLOOR, edge),
            sensitivity=(raised - delay) / shift)

    # a stage_n and a stage_p in the middle of the short line
    width = (found["line_last"] - found["line_first"]) / 2
    if width <= 0:
        raise ValueError(f"a stage of the short line takes {width * 1e12:.1f} ps")
    return stages, width
