# ============================================================================
# blocks.py    block decks of the model at the sign-off corner
# ============================================================================

import importlib.util
import pathlib
import re

import numpy as np

from bucvtc import converter, measure, model, spicerun, tdc_codes

BENCHES        = converter.ROOT / "benches"
TRANSFER_DECKS = ("vtc", "tdc", "divider_step", "trim_step")
ALL_DECKS      = TRANSFER_DECKS + ("noise",)
TRISE_FILE     = "trise_stage.spice"
SETTLED_READS  = 10         # last reads of a divider step segment, averaged
HELD_TOLERANCE = 0.05       # of the supply: a held stage output this far from half supply fails

KIT_LIBRARY    = re.compile(r"sky130_fd_sc_hd\.spice")
KIT_CELL       = re.compile(r"sky130_fd_sc_hd__\w+")
INCLUDE        = re.compile(r"^\s*\.include\s+(\S+)", re.I)
SUBCKT         = re.compile(r"(?mi)^\s*\.subckt\s+(\S+)")

# noise bench stage letters: model name and bias tap
STAGES = {"a": ("fall", "vns"), "b": ("rise", "vps"), "c": ("delta", "vnb"),
          "d": ("stage_n", "vnb"), "e": ("stage_p", "vpb")}


def post_script(name):
    """A bench's post script from benches/, loaded as a module."""
    path = BENCHES / f"{name}_post.py"
    spec = importlib.util.spec_from_file_location(f"{name}_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
    """Settled taps of the divider step bench, sense mode and CAL mode."""
    post = post_script("divider_step")
    names = [f"{tap}_{segment}_{read}" for segment in post.SEGMENTS for tap in ("vns", "vps")
             for read in range(post.READS - SETTLED_READS + 1, post.READS + 1)]
    found = measure.read_figures(text, names)

    def settled(tap, segment):
        return np.mean([found[f"{tap}_{segment}_{read}"]
                        for read in range(post.READS - SETTLED_READS + 1, post.READS + 1)])

    sense = [(top, segment) for segment, (label, top) in post.SEGMENTS.items() if label.startswith("cal_down")]
    cal = [(top, segment) for segment, (label, top) in post.SEGMENTS.items() if label.startswith("cal_up")]
    references = {top for top, _ in cal}
    if len(sense) < 2 or not cal or len(references) != 1:
        raise ValueError("the divider step bench needs two sense rails and one reference")
    sense.sort()
    return model.Divider(
        sense_rails=[top for top, _ in sense],
        sense_vns=[settled("vns", segment) for _, segment in sense],
        sense_vps=[settled("vps", segment) for _, segment in sense],
        cal_reference=references.pop(),
        cal_vns=np.mean([settled("vns", segment) for _, segment in cal]),
        cal_vps=np.mean([settled("vps", segment) for _, segment in cal]))


def edges(text, word):
    """VTC edges of the vtc bench at every rail point it runs."""
    post = post_script("vtc")
    rails = list(post.RAIL) + [1.50, 2.00]
    points = range(1, post.HIGH_POINT + 1)
    if post.LOW_POINT != post.POINTS + 1 or post.HIGH_POINT != post.POINTS + 2:
        raise ValueError("the vtc bench's point order is not the one read here")
    found = measure.read_figures(text, post.names() + [f"v2d{k}" for k in points])

    table = []
    for k, rail in zip(points, rails):
        start = found[f"ckv{k}"]
        fall, rise = found[f"v1f{k}"] - start, found[f"v2r{k}"] - start
        # A point without a clean first pulse at PWM (V2 first, or a pulse too
        # narrow for the XNOR) gives no V1-to-PWM lag; its PWM measure then
        # holds another edge.
        try:
            pulse = post.conversion(found, k, rail)
            lag = pulse["start"] - pulse["tf"]
        except ValueError:
            lag = None
        table.append((rail, fall, rise, found[f"v2d{k}"] - start - rise, lag))
    table.sort()
    launched = [(rail, lag) for rail, _, _, _, lag in table if lag is not None]
    if not launched:
        raise ValueError("no rail point of the vtc bench has V1 falling first")
    return model.Edges(rails=[row[0] for row in table], fall=[row[1] for row in table],
                       rise=[row[2] for row in table], sample_lag=[row[3] for row in table],
                       launch_rails=[rail for rail, _ in launched],
                       launch_lag=[lag for _, lag in launched], word=word)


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


def tdc(folder, netlist_text):
    """Flop thresholds of the tdc bench, after the bench's own conversion checks."""
    post = post_script("tdc")
    post.figures(str(folder))
    text = run_log(folder)
    log = tdc_codes.read_series(text, ["data", "clock_mid"], ["pwm_rise", "launched_v2d"])
    levels = tdc_codes.thresholds(log["data"], log["pwm_rise"], log["clock_mid"], log["launched_v2d"])
    return model.Tdc(thresholds=levels, unsampled=unsampled_stages(netlist_text))


def converter_model(folder, inputs, vdd):
    """The model on the transfer decks' figures in folder."""
    folder = pathlib.Path(folder)
    netlist = pathlib.Path(inputs["SIGNOFF_NETLIST"]).read_text()
    return model.Converter(
        divider=divider(run_log(folder / "divider_step")),
        edges=edges(run_log(folder / "vtc"), deck_word((BENCHES / "vtc.sp").read_text())),
        trim=trim(run_log(folder / "trim_step"), vdd),
        tdc=tdc(folder / "tdc", netlist))


# ---- noise --------------------------------------------------------------------

def noise_names():
    names = ["vhalf"]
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


def noise_stages(folder, vdd):
    """model.Stage of each starved stage of the noise bench."""
    found = measure.read_figures(run_log(folder), noise_names())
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
    return stages
