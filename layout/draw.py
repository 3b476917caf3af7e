# Drawing helpers shared by the readout cells, on the IHP SG13G2 SG13_dev PCells
import json
import math
import os
import sys

import pya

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
CONT_ARRAY_SPACE = 200
CONT_ACTIVE = 70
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
SOURCE_DROP = 400
SOURCE_GAP = 1000
TOP_METAL_WIDTH = 1640
STUB = 260
TRACK = 300
TRACK_PITCH = 1000
CHANNEL_MARGIN = 800
RING_WIDTH = 1000
RING_GAP = 600
RING_SPACE = 1000
WELL_MARGIN = 240
TRUNK = 500
POWER_TRUNK = 2000
TRUNK_SPACE = 500
QUIET_SPACE = 1500
QUIET_TRACK_GAP = 500
PASSIVE_SPACE = 1500
ROW_TARGET = 50000

POWER = ("vdd", "vss")
RAIL_NET = {"ptap1": "vss", "ntap1": "vdd"}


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


def read_sizes_file(path, kit):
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
    return sizes


def read_sizes(paths, kit, devices, passives, limits):
    """Roles from one or more sizes files (a cell and the cells it holds); a role may stand in one only."""
    sizes = {"devices": {}, "passives": {}}
    where = {}
    for path in paths:
        part = read_sizes_file(path, kit)
        for section in ("devices", "passives"):
            for role, entry in part[section].items():
                if role in where:
                    raise BadInput(f"{path}: {role} is sized in {where[role]} too")
                where[role] = path
                sizes[section][role] = entry
        if "pbias_units" in part:
            sizes["pbias_units"] = count(path, "the file", part, "pbias_units")
            if sizes["pbias_units"] < 1:
                raise BadInput(f"{path}: pbias_units = {sizes['pbias_units']} is below 1")
    path = ", ".join(paths)
    read = {}
    for role, model in devices.items():
        if role not in sizes["devices"]:
            raise BadInput(f"{path}: no device role '{role}'")
        read[role] = read_transistor(path, role, sizes["devices"][role], model, limits)
    for name, model in passives.items():
        if name not in sizes["passives"]:
            raise BadInput(f"{path}: no passive '{name}'")
        read[name] = read_passive(path, name, sizes["passives"][name], model, limits)
    if "pbias_units" in sizes:
        read["pbias_units"] = sizes["pbias_units"]
    return read


# Canvas and PCells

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


def layer_bbox(layout, cell, layer):
    return pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).bbox()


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
        self.active = layer_bbox(layout, self.cell, "Activ")
        if len(self.strips) != spec["ng"] + 1 or len(self.fingers) != spec["ng"]:
            raise RuntimeError(f"the {kind} PCell drew {len(self.strips)} strips and {len(self.fingers)} gates for ng = {spec['ng']}")
        self.width = self.active.right
        self.height = max(strip.top for strip in self.strips)
        self.sources = self.strips[0::2]
        self.drains = self.strips[1::2]


# Rows and channels

class Slot:
    """One transistor in a row; a source of None goes to the row's rail."""

    def __init__(self, device, gate, drain, source=None, dummy=False):
        self.device = device
        self.gate = gate
        self.drain = drain
        self.source = source
        self.dummy = dummy
        self.x = 0


class Channel:
    """Metal3 tracks beside a row, one per net in track order, reached by Metal2 stubs.
    The row lies on the edge side; a quiet net's track stands further from its neighbours."""

    def __init__(self, nets, order, edge, direction, quiet=()):
        self.nets = [net for net in order if net in nets]
        missing = set(nets) - set(self.nets)
        if missing:
            raise RuntimeError(f"no trunk for {', '.join(sorted(missing))}")
        self.edge = edge
        self.direction = direction
        self.stubs = []
        quiet = set(quiet)
        self.offsets = []
        offset = 0
        for index, net in enumerate(self.nets):
            if index:
                offset += TRACK_PITCH + (QUIET_TRACK_GAP if quiet & {net, self.nets[index - 1]} else 0)
            self.offsets.append(offset)

    def extent(self):
        return self.offsets[-1] + TRACK_PITCH if self.nets else 0

    def track_y(self, net):
        return self.edge + self.direction * (self.offsets[self.nets.index(net)] + TRACK // 2)


class Row:
    """Transistors side by side, sources down to a rail or a channel below, gates and drains up to a channel."""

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

    def source_nets(self):
        return {slot.source for slot in self.slots if not slot.dummy and slot.source is not None}

    def draw(self, canvas, trans, rail_top, channel, lower=None, dummy_reach=None):
        """Draws the row in local coordinates under trans; stubs go to the channels."""
        for slot in self.slots:
            device = slot.device
            canvas.place(device.cell, trans * pya.Trans(slot.x, 0))
            self.draw_gate(canvas, trans, slot)
            if slot.dummy:
                continue
            if slot.source is None:
                for strip in device.sources:
                    canvas.box("Metal1", slot.x + strip.left, rail_top - 100, slot.x + strip.right, strip.bottom + 100, trans)
            else:
                self.draw_source(canvas, trans, slot, lower)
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

    def draw_source(self, canvas, trans, slot, lower):
        """Each source strip drops below the active to a Via1 and a Metal2 stub down to the lower channel."""
        via_top = -SOURCE_DROP
        for strip in slot.device.sources:
            centre = slot.x + strip.center().x
            canvas.box("Metal1", centre - 105, via_top - VIA - VIA_MARGIN, centre + 105, strip.bottom + 100, trans)
            canvas.box("Via1", centre - VIA // 2, via_top - VIA, centre + VIA // 2, via_top, trans)
            canvas.box("Metal2", centre - STUB // 2, via_top - VIA - VIA_MARGIN, centre + STUB // 2, via_top + VIA_MARGIN, trans)
            lower.stubs.append((slot.source, centre, via_top + VIA_MARGIN, trans))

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


def common_centroid(first, second, units):
    """Two sides' units in one row: a palindrome when units is even, else alternating."""
    if units % 2 == 0:
        half = [second if index % 2 == 0 else first for index in range(units)]
        return list(reversed(half)) + half
    return [first if index % 2 == 0 else second for index in range(2 * units)]


def common_centroid_slots(first, second):
    order = common_centroid("a", "b", len(first))
    first, second = list(first), list(second)
    return [first.pop() if item == "a" else second.pop() for item in order]


def interdigitated_slots(first, second):
    """Units of the two sides taken in turn, first side leading."""
    return [slot for pair in zip(first, second) for slot in pair]


def matched_chunks(first, second, arrange):
    """A matched pair as one chunk, or as equal pieces each arranged alike when it is wider than a row."""
    width = sum(slot.device.width + SLOT_GAP for slot in first + second)
    needed = max(1, math.ceil(width / ROW_TARGET))
    units = len(first)
    pieces = min(needed, units)
    while units % pieces:
        pieces += 1
    size = units // pieces
    return [arrange(first[index:index + size], second[index:index + size]) for index in range(0, units, size)]


def split_rows(chunks):
    """Greedy rows of about equal width from chunks of slots that stay together.
    A chunk starts a new row when more than half of it would stand out past the target."""
    sizes = [sum(slot.device.width + SLOT_GAP for slot in chunk) for chunk in chunks]
    rows = max(1, math.ceil(sum(sizes) / ROW_TARGET))
    target = sum(sizes) / rows
    result, current, filled = [], [], 0
    for chunk, size in zip(chunks, sizes):
        if current and len(result) < rows - 1 and filled + size / 2 > target:
            result.append(current)
            current, filled = [], 0
        current.extend(chunk)
        filled += size
    if current:
        result.append(current)
    return [Row(slots) for slots in result]


# Taps and rings

def tap(canvas, kind, x, y, width, height):
    """A ntap1 or ptap1 with its active's lower left at (x, y); returns its Metal1 box."""
    cell = pcell(canvas.layout, kind, {"w": um_text(width / 1000), "l": um_text(height / 1000)})
    canvas.place(cell, pya.Trans(x, y))
    return layer_bbox(canvas.layout, cell, "Metal1").moved(x, y)


def tap_contacts(length):
    """Start and end of the contact run that the ntap1/ptap1 PCell centres along a tap of this length."""
    pitch = CONT + CONT_SPACE
    count = (length - 2 * CONT_ACTIVE + CONT_SPACE) // pitch
    run = count * pitch - CONT_SPACE
    start = (length - run - 2 * CONT_ACTIVE) // (2 * GRID) * GRID + CONT_ACTIVE
    return start, start + run


def check_contacts(canvas, kind, metal, left, bottom, right, top):
    """Stops the run unless a placed tap's contacts under its Metal1 span exactly the expected box."""
    layer = canvas.layers["Cont"]
    found = (pya.Region(canvas.cell.begin_shapes_rec_overlapping(layer, metal)) & pya.Region(metal)).bbox()
    if found != pya.Box(left, bottom, right, top):
        raise RuntimeError(f"the {kind} PCell put its contacts at {found}, not at {pya.Box(left, bottom, right, top)}")


def spread(total, parts):
    """total split into parts on the grid, the larger parts last."""
    base = total // parts // GRID * GRID
    extra = (total - base * parts) // GRID
    return [base + (GRID if index >= parts - extra else 0) for index in range(parts)]


def corner_plan(low, high):
    """Side contacts and bridge rows between the bars' inner contact edges low and high: the side's
    contact count, the two gaps beside its run and the rows in each, with the smallest largest gap."""
    pitch = CONT + CONT_SPACE
    most = (high - low - 2 * CONT_ARRAY_SPACE + CONT_SPACE) // pitch
    best = None
    for count in range(max(1, most - 2), most + 1):
        gaps = spread(high - low - (count * pitch - CONT_SPACE), 2)
        for rows in range(4):
            spaces = [spread(gap - rows * CONT, rows + 1) for gap in gaps]
            widest = max(max(parts) for parts in spaces)
            if min(min(parts) for parts in spaces) < CONT_ARRAY_SPACE or widest > pitch:
                continue
            if best is None or (widest, rows) < best[0]:
                best = ((widest, rows), count, gaps, spaces)
    if best is None:
        raise RuntimeError(f"no contact plan for a ring side with {high - low} nm between its bars' contacts")
    return best[1:]


def ring(canvas, kind, outer):
    """A closed ring of taps in the box outer, its sides set between the top and bottom bars.
    Each corner bridge carries rows of contacts of its own, and the side taps are sized so that no
    gap between contact rows is over one pitch or under the array space (Cnt.b1)."""
    left, bottom, right, top = outer.left, outer.bottom, outer.right, outer.top
    lower = tap(canvas, kind, left, bottom, right - left, RING_WIDTH)
    upper = tap(canvas, kind, left, top - RING_WIDTH, right - left, RING_WIDTH)
    # A bar's rows and a side's columns lie alike across the ring's width.
    across_start, across_end = tap_contacts(RING_WIDTH)
    columns = list(range(across_start, across_end, CONT + CONT_SPACE))
    low, high = bottom + across_end, top - RING_WIDTH + across_start
    for bar, edge in ((lower, bottom), (upper, top - RING_WIDTH)):
        check_contacts(canvas, kind, bar, bar.left, edge + across_start, bar.right, edge + across_end)
    count, gaps, spaces = corner_plan(low, high)

    # Side taps whose contact run fills them end to end
    length = count * (CONT + CONT_SPACE) - CONT_SPACE + 2 * CONT_ACTIVE
    side_bottom = low + gaps[0] - CONT_ACTIVE
    side_top = side_bottom + length
    for x in (left, right - RING_WIDTH):
        side = tap(canvas, kind, x, side_bottom, RING_WIDTH, length)
        check_contacts(canvas, kind, side, x + across_start, side_bottom + CONT_ACTIVE, x + across_end, side_top - CONT_ACTIVE)

        # Corner bridges and their contact rows
        corners = ((bottom + RING_WIDTH, side_bottom, lower.top, side.bottom, low, spaces[0]),
                   (side_top, top - RING_WIDTH, side.top, upper.bottom, side_top - CONT_ACTIVE, spaces[1]))
        for bridge_low, bridge_high, metal_low, metal_high, edge, parts in corners:
            canvas.box("Activ", x, bridge_low - 10, x + RING_WIDTH, bridge_high + 10)
            canvas.box("Metal1", side.left, metal_low - 10, side.right, metal_high + 10)
            if kind == "ptap1":
                canvas.box("pSD", x - 30, bridge_low - 40, x + RING_WIDTH + 30, bridge_high + 40)
            else:
                canvas.box("nBuLay", x - WELL_MARGIN, bridge_low, x + RING_WIDTH + WELL_MARGIN, bridge_high)
            y = edge
            for part in parts[:-1]:
                y += part
                for column in columns:
                    canvas.box("Cont", x + column, y, x + column + CONT, y + CONT)
                y += CONT
    return lower


# Routing to the trunks

class Trunks:
    """Vertical Metal4 trunks right of the rows, one per net, fed by channel tracks and rail exits.
    Trunks of the quiet nets stand further from their neighbours. A channel's tracks are ordered
    by tracks when it is given, else by the trunk order."""

    def __init__(self, order, quiet=(), tracks=None):
        self.order = order
        self.quiet = set(quiet)
        self.tracks = tracks or order
        self.channels = []
        self.exits = []
        self.spans = {}
        self.places = {}

    def channel(self, nets, bottom, direction):
        """Tracks from bottom up, for a row above them (direction -1) or below them (1)."""
        channel = Channel(nets, self.tracks, bottom, direction, self.quiet)
        if direction < 0:
            channel.edge = bottom + channel.extent()
        self.channels.append(channel)
        return channel

    def rail_exit(self, canvas, net, rail):
        """Via1 at the right end of a rail's Metal1, to be run over to the net's trunk."""
        low, high = rail.bottom + 50, rail.top - 50
        left = rail.right - 900
        canvas.box("Metal2", left, low, rail.right, high)
        canvas.cuts("Via1", left + VIA_MARGIN, low + VIA_MARGIN, rail.right - VIA_MARGIN, high - VIA_MARGIN)
        self.exits.append((net, left, low, high))

    def connect(self, net, low, high):
        self.spans.setdefault(net, []).append((low, high))

    def place(self, left, gaps=None):
        """Trunks from left in order; gaps keeps room of the given width right of a net's trunk."""
        gaps = gaps or {}
        x = left
        previous = None
        for net in self.order:
            if previous in gaps:
                x += gaps[previous]
            elif previous is not None:
                x += QUIET_SPACE if self.quiet & {net, previous} else TRUNK_SPACE
            width = POWER_TRUNK if net in POWER else TRUNK
            self.places[net] = (x, x + width)
            x += width
            previous = net

    def route(self, canvas):
        """Stubs up to their tracks, tracks across to their trunks, rail exits across."""
        for channel in self.channels:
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
                trunk_left, trunk_right = self.places[net]
                canvas.box("Metal3", left - 200, track - TRACK // 2, trunk_right, track + TRACK // 2)
                canvas.cuts("Via3", trunk_left + 100, track - VIA // 2, trunk_right - 100, track + VIA // 2)
                self.connect(net, track - TRACK // 2, track + TRACK // 2)
        for net, x, low, high in self.exits:
            trunk_left, trunk_right = self.places[net]
            canvas.box("Metal2", x, low, trunk_right, high)
            canvas.box("Metal3", trunk_left, low, trunk_right, high)
            canvas.cuts("Via2", trunk_left + VIA_MARGIN, low + VIA_MARGIN, trunk_right - VIA_MARGIN, high - VIA_MARGIN)
            canvas.cuts("Via3", trunk_left + VIA_MARGIN, low + VIA_MARGIN, trunk_right - VIA_MARGIN, high - VIA_MARGIN)
            self.connect(net, low, high)

    def draw(self, canvas, ports):
        """Each trunk over its connections, ports labelled at the middle."""
        for net, spans in self.spans.items():
            left, right = self.places[net]
            low = min(span[0] for span in spans)
            high = max(span[1] for span in spans)
            trunk = canvas.box("Metal4", left, low, right, high)
            if net in ports:
                centre = snap((low + high) / 2)
                canvas.label("Metal4", net, trunk & pya.Box(left, centre - 400, right, centre + 400))


def tapped_rows(canvas, rows, kind, y, trunks, right=None):
    """Rows stacked up from y, each over its own tap rail, a channel for floating sources between
    them when needed; returns the rows' extent and the next free y. Given right, every row ends
    there, which keeps the tracks of the narrower rows short."""
    extent = pya.Box()
    for row in rows:
        left = 0 if right is None else right - row.width
        rail = tap(canvas, kind, left - 300, y, row.width + 600, TAP_WIDTH)
        origin = y + TAP_WIDTH + TAP_GAP
        lower = None
        sources = row.source_nets()
        if sources:
            lower = trunks.channel(sources, origin, -1)
            origin = lower.edge + SOURCE_GAP
        channel = trunks.channel(row.nets(), origin + row.top + RAIL_GAP, 1)
        row.draw(canvas, pya.Trans(left, origin), rail.top - origin, channel, lower)
        if kind == "ntap1":
            canvas.box("NWell", left - 300 - WELL_MARGIN, y - WELL_MARGIN, left + row.width + 300 + WELL_MARGIN, origin + row.top + 300)
        trunks.rail_exit(canvas, RAIL_NET[kind], rail)
        extent += pya.Box(left - 300, y, left + row.width + 300, origin + row.top)
        y = channel.edge + channel.extent() + CHANNEL_MARGIN
    return extent, y


# Script

def arguments(cells, given):
    values = {"cell": given.get("cell") or next(iter(cells))}
    for name in ("sizes", "kit", "out"):
        value = given.get(name)
        if not value:
            raise BadInput(f"no {name}: run with -rd {name}=...")
        values[name] = value
    if values["kit"] != KIT:
        raise BadInput(f"unknown kit '{values['kit']}': only {KIT} is drawn")
    if values["cell"] not in cells:
        raise BadInput(f"unknown cell '{values['cell']}': only {', '.join(cells)} is drawn")
    return values


def write(layout, path):
    """GDS through a partial file, so a failed run leaves no GDS behind."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    partial = path + ".part"
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.select_all_cells()
    options.write_context_info = False
    try:
        layout.write(partial, options)
        os.replace(partial, path)
    finally:
        if os.path.exists(partial):
            os.remove(partial)


def build(script, cells, given):
    values = arguments(cells, given)
    if pya.Library.library_by_name("SG13_dev") is None:
        raise BadInput(f"the kit's SG13_dev library is not loaded: set KLAYOUT_PATH=$PDK_ROOT/{KIT}/libs.tech/klayout")
    draw, devices, passives = cells[values["cell"]]
    sizes = read_sizes(values["sizes"].split(","), values["kit"], devices, passives, kit_limits())

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = draw(layout, sizes)
    write(layout, values["out"])
    print(f"{script}: wrote {values['out']} ({top.dbbox().width():.2f} x {top.dbbox().height():.2f} um)")


def run(script, cells, given):
    """Draws the cell named by the -rd values in given; bad input ends the run with one line."""
    try:
        build(script, cells, given)
    except BadInput as error:
        sys.stderr.write(f"{script}: {error}\n")
        sys.exit(1)
