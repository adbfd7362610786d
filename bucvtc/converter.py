# ============================================================================
# converter.py    whole-converter decks for the command benches
# ============================================================================

import os
import pathlib
import re
import subprocess

ROOT   = pathlib.Path(__file__).resolve().parents[1]
PERIOD = 10e-9      # s, 100 MS/s
FIRST  = 1e-9       # s, first rising clock edge
READ   = 5e-9       # s after the next edge, when CODE is read
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def trim_reset():
    """The trim register's reset value, as the logic declares it."""
    text = (ROOT / "rtl/bucvtc_control.sv").read_text()
    match = re.search(r"TRIM_RESET\s*=\s*6'd(\d+)", text)
    if not match:
        raise SystemExit("no decimal TRIM_RESET default in rtl/bucvtc_control.sv")
    return int(match.group(1))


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


def control_netlist(folder, image):
    """The co-simulation wrapper with its logic image linked under a lower-case name."""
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
    used = sorted(set(re.findall(r"sky130_fd_sc_hd__\w+", text)))
    return path, kit_subcircuits(used, folder)


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points) + ")"


def deck(inputs, folder, image, rail_points, conversions, measures, vref=1.75, title="bucvtc converter run", stop=None):
    """A deck of the whole converter: divider, VTC core, TDC and logic, with the rail as given."""
    control, kit = control_netlist(folder, image)
    stop = stop or edge(conversions) + READ + 0.5e-9
    bits = " ".join(f"v(code{bit})" for bit in range(5))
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
        "VCAL  cal0   0  0",
        "RCAL  cal0   cal_start 1k",
        "XCTL  clk rst_n cal_start",
        "+ " + " ".join(f"t{k}" for k in range(32, 0, -1)),
        "+ code4 code3 code2 code1 code0 over trim5 trim4 trim3 trim2 trim1 trim0 cal cal_done vdd 0 control",
        "XTOP  vsense vref clk cal trim5 trim4 trim3 trim2 trim1 trim0",
        "+ " + " ".join(f"t{k}" for k in range(32, 0, -1)),
        "+ vdd 0 bucvtc",
        "",
        f".tran 20p {stop:.6e}",
        f".save {bits} v(over) v(clk) v(xtop.pwm) v(xtop.ckv) v(vsense)",
    ]
    for conversion in range(conversions):
        at = edge(conversion + 1) + READ
        for bit in range(5):
            lines.append(f".meas tran c{conversion}b{bit} find v(code{bit}) at={at:.6e}")
        lines.append(f".meas tran c{conversion}over find v(over) at={at:.6e}")
    lines += measures
    lines.append(".end")
    return "\n".join(lines) + "\n"


def codes(figures, conversions, vdd):
    """Codes and overflow flags from the bit measures."""
    found, over = [], []
    for conversion in range(conversions):
        value = sum((figures[f"c{conversion}b{bit}"] > vdd / 2) << bit for bit in range(5))
        found.append(int(value))
        over.append(bool(figures[f"c{conversion}over"] > vdd / 2))
    return found, over


def code_names(conversions):
    return [f"c{conversion}b{bit}" for conversion in range(conversions) for bit in range(5)] + \
           [f"c{conversion}over" for conversion in range(conversions)]
