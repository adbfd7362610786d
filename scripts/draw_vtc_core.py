# ============================================================================
# draw_vtc_core.py    VTC core layout from the schematic's sizes
# ============================================================================

import argparse
import math
import pathlib
import re
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]

# ============================================================================
# Layers and rules (um)
# ============================================================================

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "met2_label": (69, 5), "met2_pin": (69, 16),
    "boundary": (235, 4),
}

CONTACT       = 0.17    # licon and mcon
CONTACT_PITCH = 0.34
SOURCE_DRAIN  = 0.36    # diffusion between two gates, one contact wide
DIFF_ENCLOSE  = 0.06    # diffusion around a contact, along the finger
ENDCAP        = 0.13    # poly past diffusion
STRAP_GAP     = 0.20    # diffusion to gate strap
STRAP         = 0.27    # gate strap height
PLATE_GAP     = 0.21    # diffusion top to a trim plate's li strap, 0.17 clear of the column li
PAD           = 0.37    # poly pad under the gate contact
PAD_GAP       = 0.30    # diffusion to gate pad
TAP_WIDTH     = 0.41
TAP_GAP       = 0.34    # tap to device diffusion
IMPLANT       = 0.13    # select implant around diffusion or tap
WELL          = 0.20    # nwell around p diffusion and n tap
WELL_GAP      = 0.60    # nwell to the next n diffusion, beyond its implant
DEVICE_GAP    = 0.60    # gate pad to the next tap
LVT_ENCLOSE   = 0.20    # lvtn around an lvt device
STUB          = 0.26    # met1 stub width, via enclosure included
VIA           = 0.15
TRACK         = 0.32    # met2 track width, via enclosure 0.085 across it
TRACK_PITCH   = 0.56
SUPPLY_TRACK  = 0.60
CHANNEL_GAP   = 0.60    # device tops to the first track
MAX_FINGER    = 2.0     # widest finger; wider devices are split
UNIT_W        = {"n": 1.0, "p": 1.0}    # starving unit fingers, as in the schematic
VIA2          = 0.20
SPINE         = 0.40    # met3 column joining one net across rows
SPINE_SUPPLY  = 1.20
SPINE_SPACE   = 0.40
SPINE_GAP     = 1.00    # first spine column to the row starts
ROW_GAP       = 1.00    # top track of a row to the taps of the next

KIT = {
    "sky130_fd_pr__nfet_01v8":     ("n", False),
    "sky130_fd_pr__pfet_01v8":     ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
}
SUPPLIES = ("VDD", "VSS")


# ============================================================================
# Netlist
# ============================================================================

def logical_lines(path, seen=None):
    seen = set() if seen is None else seen
    path = pathlib.Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
            continue
        words = text.split()
        if words[0].lower() == ".include":
            lines += logical_lines(path.parent / words[1].strip('"'), seen)
            continue
        lines.append(text.strip())
    return lines


def subcircuits(path):
    found, current = {}, None
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = found[words[1]] = {"ports": words[2:], "body": []}
        elif head == ".ends":
            current = None
        elif current is not None:
            current["body"].append(words)
    return found


def flatten(circuits, name, nets=None, prefix=""):
    """Kit MOSFETs of one subcircuit, with the nets of the top cell."""
    circuit = circuits[name]
    nets = nets or {port: port for port in circuit["ports"]}
    devices = []

    def net(local):
        if local in nets:
            return nets[local]
        if local in ("0", "gnd"):
            return "VSS"
        return f"{prefix}{local}"

    for words in circuit["body"]:
        if not words[0].upper().startswith("X"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        if model in KIT:
            drain, gate, source, body = (net(item) for item in positional[:4])
            devices.append({"name": prefix + words[0], "model": model, "drain": drain, "gate": gate,
                            "source": source, "body": body, "w": float(params["w"]),
                            "l": float(params["l"])})
        elif model in circuits:
            child = circuits[model]["ports"]
            mapping = {port: net(local) for port, local in zip(child, positional[:-1])}
            devices += flatten(circuits, model, mapping, f"{prefix}{words[0]}/")
        else:
            raise SystemExit(f"draw_vtc_core: {words[0]} uses {model}, which has no drawing")
    return devices


# ============================================================================
# Drawing
# ============================================================================

class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = []          # (x, y of the stub foot, net)
        self.base = 0.0         # y of the row being drawn
        self.local_net = None   # net joined in li inside a trim pair
        self.local = []         # its li points (x, y) in the device being drawn

    def box(self, layer, x1, y1, x2, y2):
        y1, y2 = y1 + self.base, y2 + self.base
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def text(self, layer, label, x, y):
        self.top.shapes(self.index[layer]).insert(db.DText(label, x, y))

    def contacts_along(self, x_center, y_low, y_high):
        """licon column inside [y_low, y_high], centred on x_center."""
        span = y_high - y_low
        count = max(1, int((span - CONTACT) / CONTACT_PITCH) + 1)
        first = y_low + (span - CONTACT - (count - 1) * CONTACT_PITCH) / 2
        for index in range(count):
            y = first + index * CONTACT_PITCH
            self.box("licon", x_center - CONTACT / 2, y, x_center + CONTACT / 2, y + CONTACT)
        return first, first + (count - 1) * CONTACT_PITCH + CONTACT

    def landing(self, x_center, y_center, net):
        """li, mcon and the foot of a met1 stub; the stub itself is drawn with the channel.
        A net joined in li inside a trim pair gets neither: its li is only noted."""
        if net == self.local_net:
            self.local.append((x_center, y_center))
            return
        self.box("mcon", x_center - CONTACT / 2, y_center - CONTACT / 2,
                 x_center + CONTACT / 2, y_center + CONTACT / 2)
        self.pins.append((x_center, self.base + y_center - CONTACT / 2 - 0.06, net))


def draw_tap(canvas, x, height, polarity):
    """Body tap column left of a device: ptap for n devices, ntap for p devices."""
    canvas.box("tap", x, 0, x + TAP_WIDTH, height)
    canvas.box("psdm" if polarity == "n" else "nsdm", x - IMPLANT, -IMPLANT,
               x + TAP_WIDTH + TAP_GAP / 2, height + IMPLANT)
    centre = x + TAP_WIDTH / 2
    low, high = canvas.contacts_along(centre, 0.12, height - 0.12)
    canvas.box("li", centre - CONTACT / 2, low - 0.08, centre + CONTACT / 2, high + 0.08)
    canvas.landing(centre, (low + high) / 2, "VSS" if polarity == "n" else "VDD")
    return x + TAP_WIDTH + TAP_GAP


def draw_device(canvas, x, device, tap=True):
    """One device as fingers of equal width, body tap on its left unless the
    device beside it taps the same body. Returns its right edge."""
    polarity, lvt = KIT[device["model"]]
    fingers = max(1, math.ceil(device["w"] / MAX_FINGER - 1e-9))
    width = device["w"] / fingers
    length = device["l"]
    height = max(width, 0.42)
    x_diff = draw_tap(canvas, x, height, polarity) if tap else x

    diff_right = x_diff + fingers * length + (fingers + 1) * SOURCE_DRAIN
    canvas.box("diff", x_diff, 0, diff_right, width)
    canvas.box("nsdm" if polarity == "n" else "psdm", x_diff - TAP_GAP / 2, -IMPLANT,
               diff_right + IMPLANT, width + IMPLANT)

    # source and drain columns
    for column in range(fingers + 1):
        left = x_diff + column * (SOURCE_DRAIN + length)
        centre = left + SOURCE_DRAIN / 2
        low, high = canvas.contacts_along(centre, DIFF_ENCLOSE, width - DIFF_ENCLOSE)
        canvas.box("li", centre - CONTACT / 2, low - 0.08, centre + CONTACT / 2, high + 0.08)
        net = device["source"] if column % 2 == 0 else device["drain"]
        canvas.landing(centre, (low + high) / 2, net)

    # gates, strap and contact pad
    strap_low = width + STRAP_GAP
    for finger in range(fingers):
        left = x_diff + SOURCE_DRAIN + finger * (SOURCE_DRAIN + length)
        canvas.box("poly", left, -ENDCAP, left + length, strap_low + STRAP)
    first_gate = x_diff + SOURCE_DRAIN
    pad_left = diff_right + PAD_GAP
    canvas.box("poly", first_gate, strap_low, pad_left + PAD, strap_low + STRAP)
    pad_low = strap_low + STRAP - PAD
    canvas.box("poly", pad_left, pad_low, pad_left + PAD, pad_low + PAD)
    centre_x, centre_y = pad_left + PAD / 2, pad_low + PAD / 2
    canvas.box("licon", centre_x - CONTACT / 2, centre_y - CONTACT / 2,
               centre_x + CONTACT / 2, centre_y + CONTACT / 2)
    canvas.box("npc", centre_x - CONTACT / 2 - 0.1, centre_y - CONTACT / 2 - 0.1,
               centre_x + CONTACT / 2 + 0.1, centre_y + CONTACT / 2 + 0.1)
    canvas.box("li", centre_x - CONTACT / 2, centre_y - CONTACT / 2 - 0.08,
               centre_x + CONTACT / 2, centre_y + CONTACT / 2 + 0.08)
    canvas.landing(centre_x, centre_y, device["gate"])

    right = pad_left + PAD
    top = max(strap_low + STRAP, pad_low + PAD)
    if lvt:
        canvas.box("lvtn", x_diff - LVT_ENCLOSE, -ENDCAP - LVT_ENCLOSE,
                   diff_right + LVT_ENCLOSE, width + LVT_ENCLOSE)
    return right, top, polarity


# ============================================================================
# Channel and spine
# ============================================================================

def assign_tracks(pins, spine):
    """Left-edge packing of one met2 track a net, over its pins and its spine column."""
    spans = {}
    for x, _, net in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in spans:
        if net in spine:
            spans[net] = (min(spans[net][0], spine[net]), max(spans[net][1], spine[net]))
    rows, order = [], {}
    for net in sorted(spans, key=lambda item: (item not in SUPPLIES, spans[item][0])):
        low, high = spans[net]
        for index, end in enumerate(rows):
            if net not in SUPPLIES and end + 1.0 < low:
                rows[index] = high
                order[net] = index
                break
        else:
            order[net] = len(rows)
            rows.append(high if net not in SUPPLIES else math.inf)
    return spans, order, len(rows)


def draw_channel(canvas, pins, bottom, spine, ports, labelled):
    """Tracks above one row of devices, met1 stubs up from every pin. Returns the top and the track of each net."""
    spans, order, count = assign_tracks(pins, spine)
    centres, y = {}, bottom
    for index in range(count):
        wide = any(net in SUPPLIES for net, row in order.items() if row == index)
        width = SUPPLY_TRACK if wide else TRACK
        centres[index] = y + width / 2
        y += width + (TRACK_PITCH - TRACK)
    tracks = {}
    for net, (low, high) in spans.items():
        centre = centres[order[net]]
        half = (SUPPLY_TRACK if net in SUPPLIES else TRACK) / 2
        box = (low - VIA / 2 - 0.085, centre - half, high + VIA / 2 + 0.085, centre + half)
        canvas.box("met2", *box)
        tracks[net] = centre
        if net in ports and net not in labelled:
            labelled.add(net)
            canvas.text("met2_label", net, (low + high) / 2, centre)
            canvas.box("met2_pin", *box)
    for x, y_foot, net in pins:
        centre = tracks[net]
        canvas.box("met1", x - STUB / 2, y_foot, x + STUB / 2, centre + VIA / 2 + 0.085)
        canvas.box("via", x - VIA / 2, centre - VIA / 2, x + VIA / 2, centre + VIA / 2)
    return y, tracks


def draw_spine(canvas, spine, rows_tracks):
    """met3 columns left of the rows join each net that more than one row uses."""
    for net, x in spine.items():
        ys = [tracks[net] for tracks in rows_tracks if net in tracks]
        width = SPINE_SUPPLY if net in SUPPLIES else SPINE
        for y in ys:
            canvas.box("via2", x - VIA2 / 2, y - VIA2 / 2, x + VIA2 / 2, y + VIA2 / 2)
            canvas.box("met2", x - VIA2 / 2 - 0.085, y - VIA2 / 2 - 0.085, x + VIA2 / 2 + 0.085, y + VIA2 / 2 + 0.085)
        canvas.box("met3", x - width / 2, min(ys) - 0.2, x + width / 2, max(ys) + 0.2)


# ============================================================================
# Placement
# ============================================================================

def wells(canvas, extents):
    """One nwell over each run of neighbouring p devices in a row."""
    run = None
    for left, right, top, polarity in extents + [(None, None, None, "n")]:
        if polarity == "p":
            run = (run[0], right, max(run[2], top)) if run else (left, right, top)
        elif run:
            canvas.box("nwell", run[0] - WELL, -ENDCAP - WELL, run[1] + WELL, run[2] + WELL)
            run = None


def place_row(canvas, row):
    """Devices of one row, left to right, with their wells. Returns pins, right edge and top."""
    canvas.pins = []
    x, extents, last = 0.0, [], None
    for device in row:
        polarity = KIT[device["model"]][0] if "pair" not in device else "n"
        if last and polarity != last:
            x += WELL + WELL_GAP
        if "pair" in device:
            right, top, polarity = draw_trim_pair(canvas, x, *device["pair"])
        else:
            right, top, polarity = draw_device(canvas, x, device)
        extents.append((x, right, top, polarity))
        x, last = right + DEVICE_GAP, polarity
    wells(canvas, extents)
    return canvas.pins, x, max(extent[2] for extent in extents) + WELL


def draw_trim_pair(canvas, x, capacitor, switch):
    """One trim unit: the MOS capacitor, then its switch on the same body tap.
    The plate (capacitor gate, switch source) is joined by an li strap above
    the diffusion, so it carries no met1 stub, track or column: the unit's
    load is then set by its devices and not by wiring."""
    plate = capacitor["gate"]
    if plate not in (switch["source"], switch["drain"]) or capacitor["w"] != switch["w"]:
        raise SystemExit(f"draw_vtc_core: {switch['name']} and {capacitor['name']} are not one trim unit")
    canvas.local_net, canvas.local = plate, []
    right, top, polarity = draw_device(canvas, x, capacitor)
    right, top_switch, _ = draw_device(canvas, right + DEVICE_GAP, switch, tap=False)
    points, canvas.local_net, canvas.local = canvas.local, None, []
    fingers = max(1, math.ceil(switch["w"] / MAX_FINGER - 1e-9))
    width = switch["w"] / fingers
    low, high = width + PLATE_GAP, width + PLATE_GAP + CONTACT
    xs = [point[0] for point in points]
    canvas.box("li", min(xs) - CONTACT / 2, low, max(xs) + CONTACT / 2, high)
    for x_point, y_point in points[1:]:      # the first point is the capacitor's gate pad
        canvas.box("li", x_point - CONTACT / 2, y_point, x_point + CONTACT / 2, high)
    return right, max(top, top_switch), polarity


def channel_height(pins, spine):
    _, order, count = assign_tracks(pins, spine)
    wide = {row for net, row in order.items() if net in SUPPLIES}
    return sum((SUPPLY_TRACK if row in wide else TRACK) + TRACK_PITCH - TRACK for row in range(count))


def extension(x, ranges):
    """Track length a column at x adds to the rows of one net."""
    return sum(max(0.0, low - x) + max(0.0, x - high) for low, high in ranges)


def place_columns(spans):
    """met3 column of each net used by more than one row.

    spans: net -> {row index: (lowest pin x, highest pin x)}. Supplies stand at
    the left of the rows. Every other net gets its column where it adds the
    least track to its rows, moved along in whole column pitches until it
    clears every column that shares a row with it.
    """
    spine, x = {}, -SPINE_GAP
    for net in sorted(net for net in spans if net in SUPPLIES):
        spine[net] = x - SPINE_SUPPLY / 2
        x -= SPINE_SUPPLY + SPINE_SPACE
    placed = [(spine[net], SPINE_SUPPLY, min(spans[net]), max(spans[net])) for net in spine]
    others = [net for net in spans if net not in SUPPLIES]
    # widest row spread first, so long columns get their best place
    for net in sorted(others, key=lambda item: (-(max(spans[item]) - min(spans[item])), item)):
        ranges = list(spans[net].values())
        ends = sorted(end for pair in ranges for end in pair)
        best = min(ends, key=lambda point: (extension(point, ranges), point))
        first, last = min(spans[net]), max(spans[net])
        pitch = SPINE + SPINE_SPACE
        for step in range(400):
            shifts = [0.0] if step == 0 else [step * pitch, -step * pitch]
            free = [best + shift for shift in shifts
                    if all(abs(best + shift - other) >= (SPINE + width) / 2 + SPINE_SPACE
                           or last < low or first > high
                           for other, width, low, high in placed)]
            if free:
                spot = min(free, key=lambda point: (extension(point, ranges), point))
                break
        else:
            raise SystemExit(f"draw_vtc_core: no column place for {net}")
        spine[net] = spot
        placed.append((spot, SPINE, first, last))
    return spine, min(x, min(spine.values(), default=x) - SPINE)


def draw(rows, ports):
    """rows: lists of devices (unit fingers and dummies), bottom row first."""
    scratch = Canvas("scratch")
    sized = [place_row(scratch, row) for row in rows]

    spans = {}
    for index, (pins, _, _) in enumerate(sized):
        for x, _, net in pins:
            low, high = spans.setdefault(net, {}).get(index, (x, x))
            spans[net][index] = (min(low, x), max(high, x))
    spine, left = place_columns({net: rows_of for net, rows_of in spans.items() if len(rows_of) > 1})
    right = max(width for _, width, _ in sized)

    canvas = Canvas("vtc_core")
    labelled, rows_tracks, base = set(), [], 0.0
    for row in rows:
        canvas.base = base
        pins, _, top = place_row(canvas, row)
        canvas.base = 0.0
        height, tracks = draw_channel(canvas, pins, base + top + CHANNEL_GAP, spine, ports, labelled)
        rows_tracks.append(tracks)
        base = height + ROW_GAP + TAP_WIDTH
    draw_spine(canvas, spine, rows_tracks)

    # ports that no device uses still get a pin, above the last row
    for index, net in enumerate(sorted(set(ports) - labelled)):
        x = index * 2.0
        box = (x, height + 0.5, x + 1.0, height + 0.5 + TRACK)
        canvas.box("met2", *box)
        canvas.box("met2_pin", *box)
        canvas.text("met2_label", net, x + 0.5, height + 0.5 + TRACK / 2)
        height = max(height, box[3])
    canvas.box("boundary", left - 1.0, -1.0, right + 1.0, height + 1.0)
    return canvas


# ============================================================================
# Floor plan
# ============================================================================

def units(device, count):
    """A device as count equal fingers, each drawn on its own; LVS merges them again."""
    return [dict(device, name=f"{device['name']}.{index}", w=device["w"] / count) for index in range(count)]


def dummy(like):
    """A shorted copy of a unit at an array end; LVS drops it."""
    polarity = KIT[like["model"]][0]
    supply = "VSS" if polarity == "n" else "VDD"
    return dict(like, name=like["name"] + ".dummy", drain=supply, gate=supply, source=supply)


def interleave(groups):
    """Unit lists laid out as a palindrome, so each list has its centroid in the middle.
    Only one list can have an odd count there; with two, their middle units sit side by side."""
    halves = [(group[:len(group) // 2], group[len(group) // 2:]) for group in groups]
    left, right, middle = [], [], []
    for index in range(max((len(low) for low, _ in halves), default=0)):
        for low, high in sorted(halves, key=lambda pair: -len(pair[0])):
            if index < len(low):
                left.append(low[index])
                right.insert(0, high[-1 - index])
    for low, high in halves:
        middle += high[:len(high) - len(low)]
    return left + middle + right


def flanked(units_in_row):
    """Dummies at both ends of a matched array."""
    return [dummy(units_in_row[0])] + units_in_row + [dummy(units_in_row[-1])]


def symmetric(bits):
    """Trim units about one centre: the two halves of
    each bit one either side, the largest outermost, bit 0 in the middle."""
    left, right = [], []
    for halves in reversed(bits[1:]):
        low, high = halves
        left.append(low)
        right.insert(0, high)
    return left + [bits[0][0]] + right


def floor_plan(devices):
    """Rows, bottom first: the DA trim array with the first two drivers of the
    delta line at its end, the DL trim array with the last driver at its end
    (so DB stays short), the V1 and V2 row, the matched starving devices, the
    bypass devices, then the clock stretcher."""
    remaining = list(devices)

    def pick(test):
        chosen = [device for device in remaining if test(device)]
        for device in chosen:
            remaining.remove(device)
        return chosen

    def gated(net):
        return pick(lambda device: device["gate"] == net)

    def named(*names):
        return [next(device for device in pick(lambda device: device["name"] == name)) for name in names]

    def unit_list(chosen):
        return [part for device in chosen for part in units(device, max(1, round(device["w"] / UNIT_W[KIT[device["model"]][0]])))]

    trim = {}
    for node, switch, plate in (("DA", "XRISE/XSA", "XRISE/XCA"), ("DL", "XRISE/XSB", "XRISE/XCB")):
        halves = [("0",)] + [(f"{bit}L", f"{bit}R") for bit in range(1, 6)]
        try:
            trim[node] = [[{"pair": (named(plate + half)[0], named(switch + half)[0])} for half in pair]
                          for pair in halves]
        except StopIteration:
            raise SystemExit(f"draw_vtc_core: the trim array of {node} is not the six bits of halves it expects")

    falling, delta_n = unit_list(gated("VNS")), unit_list(gated("VNB"))
    rising, delta_p = unit_list(gated("VPS")), unit_list(gated("VPB"))
    matched = flanked(interleave([falling, delta_n])) + flanked(interleave([rising, delta_p]))
    bypass = pick(lambda device: device["l"] >= 4 and device["gate"] in SUPPLIES)
    drivers_a = named("XRISE/XPD1", "XRISE/XPD0", "XRISE/XND1", "XRISE/XND0")
    drivers_l = named("XRISE/XPD2", "XRISE/XND2")

    # V1 and V2 reach the XNOR from either side over equal lengths
    fall = pick(lambda device: device["name"].startswith("XFALL/"))
    rise = pick(lambda device: device["name"].startswith("XRISE/"))
    # the XNOR mirrored about its output: the V1 side on the left, the V2
    # side on the right, so each inner net stays on its own side
    pulse = named(*(f"XPULSE/{name}" for name in (
        "XNM", "XNI1", "XNX3", "XNX1",
        "XPM", "XPI1", "XPX3", "XPX1", "XPO", "XPX2", "XPX4", "XPI2", "XPD",
        "XNO", "XNX2", "XNX4", "XNI2", "XND")))
    if any(device["name"].startswith("XPULSE/") for device in remaining):
        raise SystemExit("draw_vtc_core: pulse_former has devices the floor plan does not place")
    near_v1 = sorted(fall, key=lambda device: "V1" in (device["drain"], device["gate"], device["source"]))
    near_v2 = sorted(rise, key=lambda device: "XRISE/V2" not in (device["drain"], device["gate"], device["source"]) and "V2" not in (device["drain"], device["gate"], device["source"]))

    rows = [symmetric(trim["DA"]) + drivers_a,
            symmetric(trim["DL"]) + drivers_l,
            near_v1 + pulse + near_v2,
            matched,
            bypass,
            remaining]
    return [row for row in rows if row]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", default=str(ROOT / "cells/vtc_core.spice"))
    parser.add_argument("--out", default=str(ROOT / "build/gds/vtc_core.gds"))
    args = parser.parse_args()

    circuits = subcircuits(args.netlist)
    if "vtc_core" not in circuits:
        sys.exit(f"draw_vtc_core: no vtc_core in {args.netlist}")
    devices = flatten(circuits, "vtc_core")
    ports = set(circuits["vtc_core"]["ports"])
    canvas = draw(floor_plan(devices), ports)
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(out))
    print(f"draw_vtc_core: {len(devices)} devices, {out}")


if __name__ == "__main__":
    main()
