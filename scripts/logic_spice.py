# ============================================================================
# logic_spice.py    gate-level netlist of the logic as kit cells
# ============================================================================

import json
import os
import pathlib
import re
import sys

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
SUPPLIES  = {"VGND": "VSS", "VNB": "VSS", "VPWR": "VDD", "VPB": "VDD"}

# Port order of the co-simulated logic, so that either view drops into a bench
PORTS = ["CLK", "RST_N", "CAL_START"] + [f"T{k}" for k in range(32, 0, -1)] + \
        [f"CODE{k}" for k in range(4, -1, -1)] + ["OVER"] + [f"TRIM{k}" for k in range(5, -1, -1)] + \
        ["CAL", "CAL_DONE", "VDD", "VSS"]


def kit_ports(text):
    """Port lists of the kit's cells, by name."""
    ports = {}
    for line in re.findall(r"(?mi)^\.subckt\s+(.+(?:\n\+.*)*)", text):
        words = line.replace("\n+", " ").split()
        ports[words[0]] = words[1:]
    if not ports:
        raise ValueError("no .subckt found in the kit's cell netlist")
    return ports


def empty_cells(text):
    """Kit cells whose netlist holds no device, such as the fill and tap cells."""
    empty = set()
    for name, body in re.findall(r"(?msi)^\.subckt\s+(\S+)[^\n]*(?:\n\+[^\n]*)*\n(.*?)^\.ends", text):
        lines = [line.strip() for line in body.split("\n")]
        if not any(line and line[0] not in "*+." for line in lines):
            empty.add(name)
    return empty


def bit_names(module):
    """SPICE net names of the module's port bits: T16, CODE4, CLK and so on."""
    names = {}
    for port, entry in module["ports"].items():
        bits = entry["bits"]
        offset = entry.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                raise ValueError(f"port {port} bit {index} is the constant {bit}")
            names[bit] = port if len(bits) == 1 else f"{port}{index + offset}"
    return names


def netlist(design, top, cell_ports, empty=frozenset()):
    """SPICE text of the top module, each cell placed with the kit's port order.

    Cells of the types in empty hold no device and are left out. An open
    output, such as that of a clock-tree dummy load, gets a net of its own;
    the cell types' port directions come from the Liberty read with the netlist.
    """
    try:
        module = design["modules"][top]
    except (KeyError, TypeError):
        raise ValueError(f"the synthesized design holds no module {top}") from None
    names = bit_names(module)
    missing = sorted(set(PORTS) - {"VDD", "VSS"} - set(names.values()))
    extra = sorted(set(names.values()) - set(PORTS))
    if missing or extra:
        raise ValueError(f"module ports differ from the co-simulated logic: missing {missing}, extra {extra}")

    def net(bit):
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if isinstance(bit, str):
            raise ValueError(f"a cell pin is tied to the undefined value {bit}")
        return names.get(bit, f"n{bit}")

    def outputs(kind):
        ports = design["modules"].get(kind, {}).get("ports", {})
        return {port for port, entry in ports.items() if entry.get("direction") == "output"}

    lines = [f".subckt {top} " + " ".join(PORTS)]
    cells = [(name, cell) for name, cell in sorted(module["cells"].items()) if cell["type"] not in empty]
    for index, (name, cell) in enumerate(cells):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"cell {name} is a {kind}, which the kit's SPICE does not hold")
        pins = []
        for port in cell_ports[kind]:
            if port in cell["connections"]:
                bits = cell["connections"][port]
                if len(bits) != 1:
                    raise ValueError(f"pin {port} of cell {name} has {len(bits)} bits")
                pins.append(net(bits[0]))
            elif port in SUPPLIES:
                pins.append(SUPPLIES[port])
            elif port in outputs(kind):
                pins.append(f"open{index}_{port}")
            else:
                raise ValueError(f"pin {port} of cell {name} ({kind}) is not connected")
        lines.append(f"X{index} " + " ".join(pins) + f" {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(source, target):
    try:
        design = json.loads(pathlib.Path(source).read_text())
        kit = KIT_CELLS.read_text()
        text = netlist(design, "bucvtc_control", kit_ports(kit), empty_cells(kit))
    except (OSError, ValueError) as error:
        sys.exit(f"logic_spice: {error}")
    banner = ["* " + "=" * 76, f"* {pathlib.Path(target).name}    logic as kit cells, written from {pathlib.Path(source).name}",
              "* " + "=" * 76, ""]
    pathlib.Path(target).write_text("\n".join(banner) + text)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: logic_spice.py NETLIST.json NETLIST.spice")
    main(sys.argv[1], sys.argv[2])
