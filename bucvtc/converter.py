# ============================================================================
# converter.py    whole-converter decks for the command benches
# ============================================================================

import os
import pathlib
import re
import subprocess

from bucvtc import measure

ROOT   = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 10e-9      # s, 100 MS/s
FIRST  = 1e-9       # s, first rising clock edge
READ   = 5e-9       # s after the next edge, when CODE is read
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


SAMPLE    = "v(xtop.xtdc.xline.sample)"     # sample clock root inside the TDC line
V1        = "v(xtop.xvtc.v1)"               # starved nodes of the VTC core, for the rest margin
V2        = "v(xtop.xvtc.v2)"
SAMPLES   = "sample.dat"


def _parameter(name, pattern):
    text = (ROOT / "rtl/bucvtc_control.sv").read_text()
    match = re.search(rf"{name}\s*=\s*{pattern}", text)
    if not match:
        raise SystemExit(f"no decimal {name} default in rtl/bucvtc_control.sv")
    return int(match.group(1))


def trim_reset():
    """The trim register's reset value, as the logic declares it."""
    return _parameter("TRIM_RESET", r"6'd(\d+)")


def cal_wait():
    """Conversions that the search waits after each change of CAL."""
    return _parameter("CAL_WAIT", r"(\d+)")


def search_conversions():
    """Conversions of a search run, whose last edge raises CAL_DONE.

    CAL_START is seen on edge 1. The six bits are read on edges
    CAL_WAIT + 2, + 4, ... + 12, and CAL_DONE rises CAL_WAIT edges after the
    last, on edge 2 CAL_WAIT + 12.
    """
    return 2 * cal_wait() + 12


def edge(conversion):
    return FIRST + PERIOD * conversion


def signoff_inputs():
    """Header and cell netlist that signoff hands a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"run under signoff: {', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def logic_image(folder, trim=None):
    """Compile bucvtc_control with a trim reset value into the run folder."""
    trim = trim_reset() if trim is None else trim
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"control_trim{trim}.vvp"
    if not image.exists():
        subprocess.run(["iverilog", "-g2012", f"-Pbucvtc_control.TRIM_RESET={trim}", "-o", str(image),
                        str(ROOT / "rtl/bucvtc_control.sv")], check=True, capture_output=True, text=True)
    return image


def kit_subcircuits(names, folder):
    """A run-time copy of the kit cells that the control wrapper uses."""
    text = KIT_CELLS.read_text()
    parts = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise SystemExit(f"{name} is not in {KIT_CELLS}")
        parts.append(match.group(0))
    path = pathlib.Path(folder) / "kit_cells.spice"
    path.write_text("\n".join(parts) + "\n")
    return path


def control_netlist(folder, image, netlist=None):
    """The co-simulation wrapper with its logic image linked under a lower-case name.

    Kit cells that the cell netlist already defines are not copied again.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "control.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(pathlib.Path(image).resolve())
    text = (ROOT / "benches/control_cosim.spice").read_text()
    text = text.replace("$ROOT/build/rtl/bucvtc_control.vvp", "./control.vvp")
    path = folder / "control.spice"
    path.write_text(text)
    used = set(re.findall(r"sky130_fd_sc_hd__\w+", text))
    if netlist is not None:
        used -= set(re.findall(r"(?mi)^\.subckt\s+(sky130_fd_sc_hd__\w+)", pathlib.Path(netlist).read_text()))
    return path, kit_subcircuits(sorted(used), folder)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points) + ")"


def deck(inputs, folder, image, rail_points, conversions, measures, vref=1.75, title="bucvtc converter run",
         stop=None, start=None):
    """A deck of the whole converter: divider, VTC core, TDC and logic, with the rail as given.

    start is the time at which CAL_START rises, or None to hold it low. The
    deck writes the sample clock to sample.dat for the sample count.
    """
    control, kit = control_netlist(folder, image, inputs["SIGNOFF_NETLIST"])
    stop = stop or edge(conversions) + READ + 0.5e-9
    bits = " ".join(f"v(code{bit})" for bit in range(5))
    trims = " ".join(f"v(trim{bit})" for bit in range(6))
    cal_start = f"PWL(0 0 {start:.6e} 0 {start + 50e-12:.6e} {{vdd}})" if start is not None else "0"
    lines = [
        title,
        f'.include "{inputs["SIGNOFF_HEADER"]}"',
        f'.include "{inputs["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT / "cells/bucvtc.spice"}"',
        f'.include "{kit}"',
        f'.include "{control}"',
        "",
        "VDD   vdd    0  {vdd}",
        f"VREF  vref0  0  {vref}",
        "RREF  vref0  vref 100",
        f"VSNS  vsns0  0  {pwl(rail_points)}",
        "RSNS  vsns0  vsense 1",
        f"VCLK  clk0   0  PULSE(0 {{vdd}} {FIRST:.3e} 50p 50p 4.95n 10n)",
        "RCLK  clk0   clk 50",
        "VRST  rst0   0  PWL(0 {vdd} 0.2n {vdd} 0.25n 0 0.6n 0 0.65n {vdd})",
        "RRST  rst0   rst_n 1k",
        f"VCAL  cal0   0  {cal_start}",
        "RCAL  cal0   cal_start 1k",
        "XCTL  clk rst_n cal_start",
        "+ " + " ".join(f"t{k}" for k in range(32, 0, -1)),
        "+ code4 code3 code2 code1 code0 over trim5 trim4 trim3 trim2 trim1 trim0 cal cal_done vdd 0 control",
        "XTOP  vsense vref clk cal trim5 trim4 trim3 trim2 trim1 trim0",
        "+ " + " ".join(f"t{k}" for k in range(32, 0, -1)),
        "+ vdd 0 bucvtc",
        "",
        ".options klu",
        f".tran 20p {stop:.6e}",
        f".save {bits} {trims} v(over) v(cal) v(cal_done) v(clk) v(xtop.pwm) v(xtop.ckv) v(vsense) {SAMPLE} {V1} {V2}",
    ]
    for conversion in range(conversions):
        at = edge(conversion + 1) + READ
        for bit in range(5):
            lines.append(f".meas tran c{conversion}b{bit} find v(code{bit}) at={at:.6e}")
        lines.append(f".meas tran c{conversion}over find v(over) at={at:.6e}")
    lines += measures
    # Batch mode would run the analysis a second time after this block, so the
    # deck runs without -b and quits here.
    lines += [".control", "set num_threads=1", "run", f"wrdata {SAMPLES} {SAMPLE}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def word_measures(at, prefix="w"):
    """Measures of TRIM, CAL and CAL_DONE at one time."""
    lines = [f".meas tran {prefix}trim{bit} find v(trim{bit}) at={at:.6e}" for bit in range(6)]
    lines += [f".meas tran {prefix}cal find v(cal) at={at:.6e}", f".meas tran {prefix}done find v(cal_done) at={at:.6e}"]
    return lines


def word_names(prefix="w"):
    return [f"{prefix}trim{bit}" for bit in range(6)] + [f"{prefix}cal", f"{prefix}done"]


def search_result(figures, vdd, prefix="w"):
    """The searched trim word, which must stand with CAL low and CAL_DONE high."""
    word = sum(measure.logic_level(figures[f"{prefix}trim{bit}"], vdd, f"TRIM[{bit}]") << bit for bit in range(6))
    if measure.logic_level(figures[f"{prefix}cal"], vdd, "CAL") != 0:
        raise ValueError("CAL is still high when the search should have ended")
    if measure.logic_level(figures[f"{prefix}done"], vdd, "CAL_DONE") != 1:
        raise ValueError("CAL_DONE is low when the search should have ended")
    return word


def sample_check(folder, conversions, vdd):
    """Number of conversions in a run, each of which must have sampled exactly once."""
    table = measure.read_table(str(pathlib.Path(folder) / SAMPLES), ["sample"])
    windows = [edge(conversion) for conversion in range(conversions + 1)]
    counts = measure.sample_counts(table["time"], table["sample"], vdd / 2, windows)
    measure.one_sample_each(counts)
    return conversions


def codes(figures, conversions, vdd):
    """Codes and overflow flags from the bit measures. An unknown level raises ValueError."""
    found, over = [], []
    for conversion in range(conversions):
        value = sum(measure.logic_level(figures[f"c{conversion}b{bit}"], vdd, f"conversion {conversion} CODE[{bit}]") << bit
                    for bit in range(5))
        found.append(int(value))
        over.append(bool(measure.logic_level(figures[f"c{conversion}over"], vdd, f"conversion {conversion} OVER")))
    return found, over


def code_names(conversions):
    return [f"c{conversion}b{bit}" for conversion in range(conversions) for bit in range(5)] + \
           [f"c{conversion}over" for conversion in range(conversions)]
