# Readout cells drawn with the IHP SG13G2 SG13_dev PCells
import json
import math
import os
import sys

import pya

SCRIPT = "readout.py"
KIT = "ihp-sg13g2"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
PIN_PURPOSE = 2
LABEL_PURPOSE = 25

# Dimensions in nm
GRID = 5
CONT = 160
CONT_SPACE = 180
VIA = 190
VIA_SPACE = 220
VIA_MARGIN = 50
TOPVIA = 420
SLOT_GAP = 600
TAP_GAP = 800
TAP_WIDTH = 1000
RAIL_GAP = 600
RAIL_WIDTH = 800
GATE_GAP = 300
GATE_BAR = 300
GATE_METAL = 260
GATE_METAL_LENGTH = 400
PAD_HEIGHT = 450
TOP_METAL_WIDTH = 1640
STUB = 260
TRACK = 300
TRACK_PITCH = 600
CHANNEL_MARGIN = 800
RING_WIDTH = 1000
RING_GAP = 600
RING_SPACE = 1000
RING_CORNER = 300
WELL_MARGIN = 240
TRUNK = 800
POWER_TRUNK = 2000
TRUNK_SPACE = 800
ROW_TARGET = 40000

OTA_DEVICES = {
    "pair": "sg13_lv_pmos",
    "pair_dummy": "sg13_lv_pmos",
    "load1": "sg13_lv_nmos",
    "tail": "sg13_lv_pmos",
    "stage2": "sg13_lv_nmos",
    "load2": "sg13_lv_pmos",
    "bias_p": "sg13_lv_pmos",
    "bias_n": "sg13_lv_nmos",
}
OTA_PASSIVES = {"cm": "cap_cmim", "rz": "rppd"}
OTA_PORTS = ["inn", "inp", "out", "ibias", "vdd", "vss"]
# The capacitor sits left of the first trunk (out) and the resistor on the last (v1).
OTA_TRUNKS = ["out", "pbias", "ibias", "d1", "inn", "inp", "tail", "vss", "vdd", "v1"]
POWER = ("vdd", "vss")


class BadInput(Exception):
    pass


def microns(text):
    scale = {"m": 1e3, "u": 1.0, "n": 1e-3, "p": 1e-6}
    text = str(text).strip()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def kit_limits():
    import sg13g2_pycell_lib

    folder = os.path.dirname(sg13g2_pycell_lib.__file__)
    with open(os.path.join(folder, "sg13g2_tech.json")) as stream:
        params = json.load(stream)["techParams"]
    return {
        "mos_min_l": microns(params["nmos_minL"]),
        "mos_max_l": microns(params["nmos_maxL"]),
        "mos_min_w": microns(params["nmos_minW"]),
        "mos_max_w": microns(params["nmos_maxW"]),
        "mos_max_ng": int(params["nmos_maxNG"]),
        "cmim_min": microns(params["cmim_minLW"]),
        "cmim_max": microns(params["cmim_maxLW"]),
        "cmim_min_area": float(params["Mim_f"]),
        "cmim_max_area": float(params["Mim_g"]),
        "rppd_min_w": microns(params["rppd_minW"]),
        "rppd_min_l": microns(params["rppd_minL"]),
        "rppd_max": microns(params["rppd_maxL"]),
    }


# Sizes file

def on_grid(value, step_nm):
    scaled = value * 1000 / step_nm
    return abs(scaled - round(scaled)) < 1e-6


def number(path, where, entry, key):
    if key not in entry:
        raise BadInput(f"{path}: {where} has no '{key}'")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadInput(f"{path}: {where} {key} is not a number: {value!r}")
    return value


def count(path, where, entry, key):
    value = number(path, where, entry, key)
    if value != int(value):
        raise BadInput(f"{path}: {where} {key} is not a whole number: {value!r}")
    return int(value)


def check_length(path, where, key, value, low, high):
    if value < low - 1e-9:
        raise BadInput(f"{path}: {where} {key} = {value:g} um is below the kit's minimum of {low:g} um")
    if value > high + 1e-9:
        raise BadInput(f"{path}: {where} {key} = {value:g} um is above the PCell's maximum of {high:g} um")
    if not on_grid(value, 10):
        raise BadInput(f"{path}: {where} {key} = {value:g} um is not on the 10 nm grid")


def model_and_size(path, where, entry, model):
    if not isinstance(entry, dict):
        raise BadInput(f"{path}: {where} is not an object")
    if entry.get("model") != model:
        raise BadInput(f"{path}: {where} model is {entry.get('model')!r}, and only {model} is drawn for it")
    return number(path, where, entry, "w"), number(path, where, entry, "l")


def read_transistor(path, role, entry, model, limits):
    where = f"device {role}"
    width, length = model_and_size(path, where, entry, model)
    fingers = count(path, where, entry, "ng")
    units = count(path, where, entry, "units")
    if units < 1:
        raise BadInput(f"{path}: {where} units = {units} is below 1")
    if not 1 <= fingers <= limits["mos_max_ng"]:
        raise BadInput(f"{path}: {where} ng = {fingers} is outside 1 to {limits['mos_max_ng']}")
    check_length(path, where, "l", length, limits["mos_min_l"], limits["mos_max_l"])
    finger = width / fingers
    # The kit's maxW bounds one finger: 25u at ng = 5 draws clean in the kit's DRC.
    if finger > limits["mos_max_w"] + 1e-9:
        raise BadInput(f"{path}: {where} finger width w/ng = {finger:.4g} um is above the PCell's maximum of {limits['mos_max_w']:g} um")
    check_length(path, where, "w", width, limits["mos_min_w"], limits["mos_max_w"] * fingers)
    if finger < limits["mos_min_w"] - 1e-9:
        raise BadInput(f"{path}: {where} finger width w/ng = {finger:.4g} um is below the kit's minimum of {limits['mos_min_w']:g} um")
    # The PCell leaves such a finger without contacts and KLayout draws it anyway.
    if finger < 0.3 - 1e-9 and not on_grid(finger, 10):
        raise BadInput(f"{path}: {where} finger width w/ng = {finger:.4g} um is under 0.3 um and no multiple of 10 nm, which the PCell draws without contacts")
    return {"role": role, "model": model, "w": width, "l": length, "ng": fingers, "units": units}


def read_passive(path, name, entry, model, limits):
    where = f"passive {name}"
    width, length = model_and_size(path, where, entry, model)
    if model == "cap_cmim":
        for key, value in (("w", width), ("l", length)):
            check_length(path, where, key, value, limits["cmim_min"], limits["cmim_max"])
        if width * length < limits["cmim_min_area"] - 1e-9:
            raise BadInput(f"{path}: {where} area {width * length:g} um2 is below the kit's minimum of {limits['cmim_min_area']:g} um2")
        if width * length > limits["cmim_max_area"] + 1e-9:
            raise BadInput(f"{path}: {where} area {width * length:g} um2 is above the kit's maximum of {limits['cmim_max_area']:g} um2")
    else:
        check_length(path, where, "w", width, limits["rppd_min_w"], limits["rppd_max"])
        check_length(path, where, "l", length, limits["rppd_min_l"], limits["rppd_max"])
    return {"model": model, "w": width, "l": length}


def read_sizes(path, kit, devices, passives, limits):
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise BadInput(f"{path}: cannot read: {error.strerror}")
    try:
        sizes = json.loads(text)
    except ValueError as error:
        raise BadInput(f"{path}: not valid JSON: {error}")
    if not isinstance(sizes, dict):
        raise BadInput(f"{path}: not a JSON object")
    if "kit" in sizes and sizes["kit"] != kit:
        raise BadInput(f"{path}: sized for kit {sizes['kit']!r}, not {kit}")
    for section in ("devices", "passives"):
        if not isinstance(sizes.get(section), dict):
            raise BadInput(f"{path}: no '{section}' object")
    read = {}
    for role, model in devices.items():
        if role not in sizes["devices"]:
            raise BadInput(f"{path}: no device role '{role}'")
        read[role] = read_transistor(path, role, sizes["devices"][role], model, limits)
    for name, model in passives.items():
        if name not in sizes["passives"]:
            raise BadInput(f"{path}: no passive '{name}'")
        read[name] = read_passive(path, name, sizes["passives"][name], model, limits)
    return read


# Drawing helpers

def nm(microns_value):
    return int(round(microns_value * 1000 / GRID)) * GRID


def snap(value):
    return int(math.floor(value / GRID + 0.5)) * GRID


def um_text(value):
    return f"{value:g}u"


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2, trans=None):
        shape = pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if trans is not None:
            shape = shape.transformed(trans)
        self.cell.shapes(self.layers[layer]).insert(shape)
        return shape

    def place(self, child, trans):
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))

    def cuts(self, layer, x1, y1, x2, y2, size=VIA, space=VIA_SPACE, trans=None):
        """Fills the box with as many cuts as fit, centred."""
        columns = max(1, (x2 - x1 + space) // (size + space))
        rows = max(1, (y2 - y1 + space) // (size + space))
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.box(layer, x, y, x + size, y + size, trans)

    def stack(self, x1, y1, x2, y2, bottom, top, trans=None):
        """Metal on every level from bottom to top over the box, with vias between."""
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for metal in levels:
            self.box(metal, x1, y1, x2, y2, trans)
        for metal in levels[:-1]:
            self.cuts(CUT_ABOVE[metal], x1 + VIA_MARGIN, y1 + VIA_MARGIN, x2 - VIA_MARGIN, y2 - VIA_MARGIN, trans=trans)

    def label(self, metal, text, box):
        number = LAYERS[metal][0]
        self.cell.shapes(self.layout.layer(number, PIN_PURPOSE)).insert(box)
        self.cell.shapes(self.layout.layer(number, LABEL_PURPOSE)).insert(pya.Text(text, pya.Trans(box.center().x, box.center().y)))


def merged_boxes(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def pcell(layout, name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the SG13_dev library has no PCell {name}")
    return cell


class Transistor:
    """A PCell variant and where its strips and gates lie, active's lower left at the origin."""

    def __init__(self, layout, spec):
        kind = "pmos" if spec["model"] == "sg13_lv_pmos" else "nmos"
        self.kind = kind
        self.cell = pcell(layout, kind, {"w": um_text(spec["w"]), "l": um_text(spec["l"]), "ng": spec["ng"]})
        self.strips = merged_boxes(layout, self.cell, "Metal1")
        self.fingers = merged_boxes(layout, self.cell, "GatPoly")
        self.active = pya.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox()
        if len(self.strips) != spec["ng"] + 1 or len(self.fingers) != spec["ng"]:
            raise RuntimeError(f"the {kind} PCell drew {len(self.strips)} strips and {len(self.fingers)} gates for ng = {spec['ng']}")
        self.width = self.active.right
        self.height = max(strip.top for strip in self.strips)
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]


class Slot:
    def __init__(self, device, gate, drain, dummy=False):
        self.device = device
        self.gate = gate
        self.drain = drain
        self.dummy = dummy
        self.x = 0


class Channel:
    """Metal3 tracks beside a row, one per net, reached by Metal2 stubs."""

    def __init__(self, nets, edge, direction):
        self.nets = [net for net in OTA_TRUNKS if net in nets]
        self.edge = edge
        self.direction = direction
        self.stubs = []

    def extent(self):
        return len(self.nets) * TRACK_PITCH

    def track_y(self, net):
        return self.edge + self.direction * (self.nets.index(net) * TRACK_PITCH + TRACK // 2)


class Row:
    """Transistors side by side, sources down to a rail, gates and drains up to a channel."""

    def __init__(self, slots):
        self.slots = slots
        x = 0
        for slot in slots:
            slot.x = x
            x += slot.device.width + SLOT_GAP
        self.width = x - SLOT_GAP
        self.height = max(slot.device.height for slot in slots)
        self.gate_bottom = self.height + GATE_GAP
        self.top = self.gate_bottom + GATE_BAR

    def nets(self):
        return {net for slot in self.slots if not slot.dummy for net in (slot.gate, slot.drain)}

    def draw(self, canvas, trans, rail_top, channel, dummy_reach=None):
        """Draws the row in local coordinates under trans; stubs go to the channel."""
        for slot in self.slots:
            device = slot.device
            canvas.place(device.cell, trans * pya.Trans(slot.x, 0))
            self.draw_gate(canvas, trans, slot)
            if slot.dummy:
                continue
            for strip in device.sources:
                canvas.box("Metal1", slot.x + strip.left, rail_top - 100, slot.x + strip.right, strip.bottom + 100, trans)
            self.draw_drain(canvas, trans, slot, channel)
        if dummy_reach is not None:
            self.draw_dummies(canvas, trans, rail_top, dummy_reach)
        if self.slots[0].device.kind == "pmos":
            # One implant over the row: the PCells' own leave notches under 0.31 um (pSD.b).
            canvas.box("pSD", -180, -300, self.width + 180, self.height + 300, trans)

    def draw_gate(self, canvas, trans, slot):
        device = slot.device
        first = slot.x + device.strips[0].center().x
        last = slot.x + device.fingers[-1].right
        bottom = self.gate_bottom
        for finger in device.fingers:
            canvas.box("GatPoly", slot.x + finger.left, finger.top - 100, slot.x + finger.right, bottom + 100, trans)
        canvas.box("GatPoly", first - 150, bottom, last, bottom + GATE_BAR, trans)
        middle = bottom + GATE_BAR // 2
        x = first - CONT // 2
        contacts = []
        while x + CONT <= last - 70:
            canvas.box("Cont", x, middle - CONT // 2, x + CONT, middle + CONT // 2, trans)
            contacts.append(x)
            x += CONT + CONT_SPACE
        canvas.box("Metal1", first - 150, middle - GATE_METAL // 2, max(contacts[-1] + CONT + 50, first - 150 + GATE_METAL_LENGTH), middle + GATE_METAL // 2, trans)
        if slot.dummy:
            return
        canvas.box("Via1", first - VIA // 2, middle - VIA // 2, first + VIA // 2, middle + VIA // 2, trans)
        slot.gate_stub = (first, middle - VIA // 2 - VIA_MARGIN)

    def draw_drain(self, canvas, trans, slot, channel):
        device = slot.device
        low, high = device.drains[0].bottom, min(strip.top for strip in device.drains)
        rows = max(1, min(3, (high - low - 2 * VIA_MARGIN + VIA_SPACE) // (VIA + VIA_SPACE)))
        span = rows * VIA + (rows - 1) * VIA_SPACE
        bottom = snap((low + high - span) / 2)
        pad = max(span + 2 * VIA_MARGIN, PAD_HEIGHT)
        pad_bottom = snap(bottom + span / 2 - pad / 2)
        for strip in device.drains:
            centre = slot.x + strip.center().x
            canvas.box("Metal1", centre - 105, pad_bottom, centre + 105, pad_bottom + pad, trans)
            for row in range(rows):
                y = bottom + row * (VIA + VIA_SPACE)
                canvas.box("Via1", centre - VIA // 2, y, centre + VIA // 2, y + VIA, trans)
        first = slot.x + device.drains[0].center().x
        last = slot.x + device.drains[-1].center().x
        canvas.box("Metal2", first - STUB // 2, bottom - VIA_MARGIN, last + STUB // 2, bottom + span + VIA_MARGIN, trans)
        channel.stubs.append((slot.drain, last, bottom - VIA_MARGIN, trans))
        gate_x, gate_y = slot.gate_stub
        channel.stubs.append((slot.gate, gate_x, gate_y, trans))

    def draw_dummies(self, canvas, trans, rail_top, reach):
        """Ties each end's dummies, gates and strips, to the metal at reach (left, right)."""
        runs = []
        for slot in self.slots:
            if not slot.dummy:
                continue
            if runs and runs[-1][-1] is self.slots[self.slots.index(slot) - 1]:
                runs[-1].append(slot)
            else:
                runs.append([slot])
        middle = self.gate_bottom + GATE_BAR // 2
        for run in runs:
            left = run[0].x
            right = run[-1].x + run[-1].device.width
            outward = reach[0] if left == 0 else reach[1]
            for slot in run:
                for strip in slot.device.strips:
                    canvas.box("Metal1", slot.x + strip.left, rail_top - 100, slot.x + strip.right, strip.bottom + 100, trans)
            canvas.box("Metal1", min(left, outward), rail_top - RAIL_WIDTH, max(right, outward), rail_top, trans)
            canvas.box("Metal1", min(left, outward), middle - GATE_METAL // 2, max(right - 150, outward), middle + GATE_METAL // 2, trans)


def draw_channel(canvas, channel, trunks, connections):
    """Stubs up to their tracks, tracks across to their trunks."""
    reach = {}
    for net, x, y, trans in channel.stubs:
        start = trans * pya.Point(x, y)
        track = channel.track_y(net)
        end = track + channel.direction * (VIA // 2 + VIA_MARGIN)
        canvas.box("Metal2", start.x - STUB // 2, start.y, start.x + STUB // 2, end)
        canvas.box("Via2", start.x - VIA // 2, track - VIA // 2, start.x + VIA // 2, track + VIA // 2)
        reach[net] = min(reach.get(net, start.x), start.x)
    for net, left in reach.items():
        track = channel.track_y(net)
        trunk_left, trunk_right = trunks[net]
        canvas.box("Metal3", left - 200, track - TRACK // 2, trunk_right, track + TRACK // 2)
        canvas.cuts("Via3", trunk_left + 100, track - VIA // 2, trunk_right - 100, track + VIA // 2)
        connections.setdefault(net, []).append((track - TRACK // 2, track + TRACK // 2))


def draw_exit(canvas, net, x, low, high, trunks, connections):
    """Metal2 from a rail's via to its net's trunk."""
    trunk_left, trunk_right = trunks[net]
    canvas.box("Metal2", x, low, trunk_right, high)
    canvas.box("Metal3", trunk_left, low, trunk_right, high)
    canvas.cuts("Via2", trunk_left + VIA_MARGIN, low + VIA_MARGIN, trunk_right - VIA_MARGIN, high - VIA_MARGIN)
    canvas.cuts("Via3", trunk_left + VIA_MARGIN, low + VIA_MARGIN, trunk_right - VIA_MARGIN, high - VIA_MARGIN)
    connections.setdefault(net, []).append((low, high))


def rail_via(canvas, right, low, high):
    """Via1 at the right end of a rail's Metal1; returns where its Metal2 starts."""
    left = right - 900
    canvas.box("Metal2", left, low, right, high)
    canvas.cuts("Via1", left + VIA_MARGIN, low + VIA_MARGIN, right - VIA_MARGIN, high - VIA_MARGIN)
    return left


def tap(canvas, kind, x, y, width, height):
    """A ntap1 or ptap1 with its active's lower left at (x, y); returns its Metal1 box."""
    cell = pcell(canvas.layout, kind, {"w": um_text(width / 1000), "l": um_text(height / 1000)})
    canvas.place(cell, pya.Trans(x, y))
    metal = pya.Region(cell.begin_shapes_rec(canvas.layout.layer(*LAYERS["Metal1"]))).bbox()
    return metal.moved(x, y)


def ring(canvas, kind, outer):
    """A closed ring of taps in the box outer, its sides set between the top and bottom bars."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    lower = tap(canvas, kind, left, bottom, right - left, RING_WIDTH)
    upper = tap(canvas, kind, left, top - RING_WIDTH, right - left, RING_WIDTH)
    side_bottom = bottom + RING_WIDTH + RING_CORNER
    side_top = top - RING_WIDTH - RING_CORNER
    for x in (left, right - RING_WIDTH):
        side = tap(canvas, kind, x, side_bottom, RING_WIDTH, side_top - side_bottom)
        # Corners bridged with plain active and metal: abutted taps would put contacts too close.
        corners = ((bottom + RING_WIDTH, side_bottom, lower.top, side.bottom), (side_top, top - RING_WIDTH, side.top, upper.bottom))
        for low, high, metal_low, metal_high in corners:
            canvas.box("Activ", x, low - 10, x + RING_WIDTH, high + 10)
            canvas.box("Metal1", side.left, metal_low - 10, side.right, metal_high + 10)
            if kind == "ptap1":
                canvas.box("pSD", x - 30, low - 40, x + RING_WIDTH + 30, high + 40)
            else:
                canvas.box("nBuLay", x - WELL_MARGIN, low, x + RING_WIDTH + WELL_MARGIN, high)
    return lower


# Cells

def common_centroid(first, second, units):
    """Two sides' units in one row: a palindrome when units is even, else alternating."""
    if units % 2 == 0:
        half = [second if index % 2 == 0 else first for index in range(units)]
        return list(reversed([first if item is second else second for item in half])) + half
    return [first if index % 2 == 0 else second for index in range(2 * units)]


def common_centroid_slots(first, second):
    order = common_centroid("a", "b", len(first))
    first, second = list(first), list(second)
    return [first.pop() if item == "a" else second.pop() for item in order]


def split_rows(chunks):
    """Greedy rows of about equal width from chunks of slots that stay together."""
    width = sum(slot.device.width + SLOT_GAP for chunk in chunks for slot in chunk)
    rows = max(1, math.ceil(width / ROW_TARGET))
    target = width / rows
    result, current, filled = [], [], 0
    for chunk in chunks:
        current.extend(chunk)
        filled += sum(slot.device.width + SLOT_GAP for slot in chunk)
        if filled >= target * (len(result) + 1) - 1 and len(result) < rows - 1:
            result.append(current)
            current = []
    if current:
        result.append(current)
    return [Row(slots) for slots in result]


def draw_readout_ota(layout, sizes):
    top = layout.create_cell("readout_ota")
    canvas = Canvas(layout, top)
    device = {role: Transistor(layout, sizes[role]) for role in OTA_DEVICES}

    def units(role, gate, drain):
        return [Slot(device[role], gate, drain) for _ in range(sizes[role]["units"])]

    # Slots, sources on the rows' rails
    nmos_chunks = [units("bias_n", "ibias", "ibias") + units("bias_n", "ibias", "pbias")]
    nmos_chunks.append(common_centroid_slots(units("load1", "d1", "d1"), units("load1", "d1", "v1")))
    nmos_chunks += [[slot] for slot in units("stage2", "v1", "out")]
    pmos_chunks = [[slot] for slot in units("bias_p", "pbias", "pbias")]
    pmos_chunks += [[slot] for slot in units("tail", "pbias", "tail")]
    pmos_chunks += [[slot] for slot in units("load2", "pbias", "out")]
    nmos_rows = split_rows(nmos_chunks)
    pmos_rows = split_rows(pmos_chunks)

    pair_units = sizes["pair"]["units"]
    side_a = units("pair", "inn", "d1")
    side_b = units("pair", "inp", "v1")
    dummies = sizes["pair_dummy"]["units"]

    def dummy_run():
        return [Slot(device["pair_dummy"], "vdd", "vdd", dummy=True) for _ in range(dummies)]

    if pair_units % 2 == 0:
        pair_rows = [Row(dummy_run() + common_centroid_slots(side_a, side_b) + dummy_run())]
    else:
        # A cross-quad: the lower row is the upper one's mirror image with sides swapped.
        upper = [side_a.pop() if index % 2 == 0 else side_b.pop() for index in range(pair_units)]
        lower = [side_b.pop() if index % 2 == 0 else side_a.pop() for index in range(pair_units)]
        pair_rows = [Row(dummy_run() + upper + dummy_run()), Row(dummy_run() + lower + dummy_run())]

    exits = []
    channels = []
    extent = pya.Box()

    # NMOS rows
    y = 0
    for row in nmos_rows:
        rail = tap(canvas, "ptap1", -300, y, row.width + 600, TAP_WIDTH)
        origin = y + TAP_WIDTH + TAP_GAP
        channel = Channel(row.nets(), origin + row.top + RAIL_GAP, 1)
        row.draw(canvas, pya.Trans(0, origin), rail.top - origin, channel)
        exits.append(("vss", rail_via(canvas, rail.right, rail.bottom + 50, rail.top - 50), rail.bottom + 50, rail.top - 50))
        channels.append(channel)
        extent += pya.Box(-300, y, row.width + 300, origin + row.top)
        y = channel.edge + channel.extent() + CHANNEL_MARGIN

    # Input pair inside its rings
    pair = pair_rows[0]
    rail_low = -RAIL_GAP - RAIL_WIDTH
    rail_top = rail_low + RAIL_WIDTH
    mirror_shift = 2 * rail_low + RAIL_WIDTH
    content = pya.Box(-310, rail_low, pair.width + 310, pair.top)
    if len(pair_rows) == 2:
        lower_channel = Channel(pair_rows[1].nets(), y, -1)
        lower_channel.edge = y + lower_channel.extent()
        y = lower_channel.edge + RAIL_GAP
        content.bottom = mirror_shift - pair.top
    ntap_gap = RING_GAP + RING_WIDTH
    ptap_gap = ntap_gap + WELL_MARGIN + RING_SPACE + RING_WIDTH
    origin_x = ptap_gap - content.left
    origin_y = y + ptap_gap - content.bottom
    content = content.moved(origin_x, origin_y)
    ntap_outer = content.enlarged(ntap_gap, ntap_gap)
    ptap_outer = content.enlarged(ptap_gap, ptap_gap)
    ntap_lower = ring(canvas, "ntap1", ntap_outer)
    ptap_lower = ring(canvas, "ptap1", ptap_outer)
    canvas.box("NWell", ntap_outer.left - WELL_MARGIN, ntap_outer.bottom - WELL_MARGIN, ntap_outer.right + WELL_MARGIN, ntap_outer.top + WELL_MARGIN)
    reach = (ntap_outer.left + RING_WIDTH // 2 - origin_x, ntap_outer.right - RING_WIDTH // 2 - origin_x)
    upper_channel = Channel(pair.nets(), ptap_outer.top + RAIL_GAP, 1)
    pair.draw(canvas, pya.Trans(origin_x, origin_y), rail_top, upper_channel, reach)
    channels.append(upper_channel)
    if len(pair_rows) == 2:
        pair_rows[1].draw(canvas, pya.Trans(pya.Trans.M0, origin_x, origin_y + mirror_shift), rail_top, lower_channel, reach)
        channels.append(lower_channel)

    # Tail rail and ring exits
    active = [slot for slot in pair.slots if not slot.dummy]
    rail_left = origin_x + active[0].x
    rail_right = origin_x + active[-1].x + active[-1].device.width
    canvas.box("Metal1", rail_left, origin_y + rail_low, rail_right, origin_y + rail_top)
    low, high = origin_y + rail_low + 50, origin_y + rail_top - 50
    exits.append(("tail", rail_via(canvas, rail_right, low, high), low, high))
    for net, lower in (("vdd", ntap_lower), ("vss", ptap_lower)):
        exits.append((net, rail_via(canvas, lower.right, lower.bottom + 50, lower.top - 50), lower.bottom + 50, lower.top - 50))
    extent += ptap_outer
    y = upper_channel.edge + upper_channel.extent() + CHANNEL_MARGIN

    # PMOS rows
    for row in pmos_rows:
        rail = tap(canvas, "ntap1", -300, y, row.width + 600, TAP_WIDTH)
        origin = y + TAP_WIDTH + TAP_GAP
        channel = Channel(row.nets(), origin + row.top + RAIL_GAP, 1)
        row.draw(canvas, pya.Trans(0, origin), rail.top - origin, channel)
        canvas.box("NWell", -300 - WELL_MARGIN, y - WELL_MARGIN, row.width + 300 + WELL_MARGIN, origin + row.top + 300)
        exits.append(("vdd", rail_via(canvas, rail.right, rail.bottom + 50, rail.top - 50), rail.bottom + 50, rail.top - 50))
        channels.append(channel)
        extent += pya.Box(-300, y, row.width + 300, origin + row.top)
        y = channel.edge + channel.extent() + CHANNEL_MARGIN

    # Trunks
    trunks = {}
    x = extent.right + 2 * TRUNK_SPACE
    for net in OTA_TRUNKS:
        width = POWER_TRUNK if net in POWER else TRUNK
        trunks[net] = (x, x + width)
        x += width + TRUNK_SPACE
    connections = {}
    for channel in channels:
        draw_channel(canvas, channel, trunks, connections)
    for net, start, low, high in exits:
        draw_exit(canvas, net, start, low, high, trunks, connections)

    draw_ota_passives(canvas, sizes, trunks, connections, y + CHANNEL_MARGIN)

    for net, spans in connections.items():
        left, right = trunks[net]
        low = min(span[0] for span in spans)
        high = max(span[1] for span in spans)
        trunk = canvas.box("Metal4", left, low, right, high)
        if net in OTA_PORTS:
            centre = (low + high) // 2
            canvas.label("Metal4", net, trunk & pya.Box(left, centre - 400, right, centre + 400))
    return top


def draw_ota_passives(canvas, sizes, trunks, connections, y):
    """Miller capacitor left of the out trunk, zero resistor above the v1 trunk."""
    layout = canvas.layout
    cap_l = nm(sizes["cm"]["l"])
    cap = pcell(layout, "cmim", {"w": um_text(sizes["cm"]["w"]), "l": um_text(sizes["cm"]["l"])})
    resistor = pcell(layout, "rppd", {"w": um_text(sizes["rz"]["w"]), "l": um_text(sizes["rz"]["l"]), "b": 0})
    plate = pya.Region(cap.begin_shapes_rec(layout.layer(*LAYERS["Metal5"]))).bbox()
    top_plate = pya.Region(cap.begin_shapes_rec(layout.layer(*LAYERS["TopMetal1"]))).bbox()
    ends = merged_boxes(layout, resistor, "Metal1")
    lowest = resistor.bbox().bottom

    # Heights: resistor top end level with the capacitor's middle
    middle = max(y - lowest + ends[-1].center().y, y - plate.bottom + cap_l // 2)
    cap_y = middle - cap_l // 2
    resistor_y = middle - ends[-1].center().y

    # Capacitor
    out_left, out_right = trunks["out"]
    cap_x = out_left - 1500 - plate.right
    canvas.place(cap, pya.Trans(cap_x, cap_y))
    strap_low, strap_high = cap_y + plate.bottom, cap_y + plate.bottom + 1200
    canvas.box("Metal5", cap_x + plate.right - 600, strap_low, out_right, strap_high)
    canvas.cuts("Via4", out_left + VIA_MARGIN, strap_low + VIA_MARGIN, out_right - VIA_MARGIN, strap_high - VIA_MARGIN)
    connections.setdefault("out", []).append((strap_low, strap_high))

    # Resistor
    v1_left, v1_right = trunks["v1"]
    resistor_x = (v1_left + v1_right) // 2 - resistor.bbox().center().x
    canvas.place(resistor, pya.Trans(resistor_x, resistor_y))
    low_end, high_end = ends[0].moved(resistor_x, resistor_y), ends[-1].moved(resistor_x, resistor_y)
    canvas.cuts("Via1", low_end.left + 10, low_end.bottom + VIA_MARGIN, low_end.right - 10, low_end.top - VIA_MARGIN)
    pad_low = low_end.center().y - 200
    for metal in ("Metal2", "Metal3"):
        canvas.box(metal, low_end.left, pad_low, low_end.right, pad_low + 400)
    canvas.cuts("Via2", low_end.left + VIA_MARGIN, pad_low + VIA_MARGIN, low_end.right - VIA_MARGIN, pad_low + 400 - VIA_MARGIN)
    canvas.cuts("Via3", v1_left + VIA_MARGIN, pad_low + VIA_MARGIN, v1_right - VIA_MARGIN, pad_low + 400 - VIA_MARGIN)
    canvas.box("Metal3", min(v1_left, low_end.left), pad_low, max(v1_right, low_end.right), pad_low + 400)
    connections.setdefault("v1", []).append((pad_low, pad_low + 400))

    # Zero resistor to the top plate
    canvas.cuts("Via1", high_end.left + 10, high_end.bottom + VIA_MARGIN, high_end.right - 10, high_end.top - VIA_MARGIN)
    centre = high_end.center()
    canvas.stack(high_end.left, centre.y - 200, high_end.right, centre.y + 200, "Metal2", "Metal4")
    canvas.box("Metal4", centre.x - 500, centre.y - 500, centre.x + 500, centre.y + 500)
    canvas.box("Metal5", centre.x - 500, centre.y - 500, centre.x + 500, centre.y + 500)
    canvas.cuts("Via4", centre.x - 450, centre.y - 450, centre.x + 450, centre.y + 450)
    canvas.box("TopVia1", centre.x - TOPVIA // 2, centre.y - TOPVIA // 2, centre.x + TOPVIA // 2, centre.y + TOPVIA // 2)
    strap = pya.Box(cap_x + top_plate.right - 1000, centre.y - 1000, centre.x + 1000, centre.y + 1000)
    if min(top_plate.width(), top_plate.height()) < TOP_METAL_WIDTH:
        # The PCell's own top plate is under TM1.a on small capacitors, so the strap covers it whole.
        strap += top_plate.moved(cap_x, cap_y)
    canvas.box("TopMetal1", strap.left, strap.bottom, strap.right, strap.top)


# Script

CELLS = {"readout_ota": (draw_readout_ota, OTA_DEVICES, OTA_PASSIVES)}


def arguments():
    values = {"cell": globals().get("cell") or "readout_ota"}
    for name in ("sizes", "kit", "out"):
        value = globals().get(name)
        if not value:
            raise BadInput(f"no {name}: run with -rd {name}=...")
        values[name] = value
    if values["kit"] != KIT:
        raise BadInput(f"unknown kit '{values['kit']}': only {KIT} is drawn")
    if values["cell"] not in CELLS:
        raise BadInput(f"unknown cell '{values['cell']}': only {', '.join(CELLS)} is drawn")
    return values


def main():
    values = arguments()
    if pya.Library.library_by_name("SG13_dev") is None:
        raise BadInput(f"the kit's SG13_dev library is not loaded: set KLAYOUT_PATH=$PDK_ROOT/{KIT}/libs.tech/klayout")
    draw, devices, passives = CELLS[values["cell"]]
    sizes = read_sizes(values["sizes"], values["kit"], devices, passives, kit_limits())

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = draw(layout, sizes)

    folder = os.path.dirname(os.path.abspath(values["out"]))
    os.makedirs(folder, exist_ok=True)
    partial = values["out"] + ".part"
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_cells()
    options.write_context_info = False
    try:
        layout.write(partial, options)
        os.replace(partial, values["out"])
    finally:
        if os.path.exists(partial):
            os.remove(partial)
    print(f"{SCRIPT}: wrote {values['out']} ({top.dbbox().width():.2f} x {top.dbbox().height():.2f} um)")


try:
    main()
except BadInput as error:
    sys.stderr.write(f"{SCRIPT}: {error}\n")
    sys.exit(1)
