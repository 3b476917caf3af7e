# Small layouts for layout/guard_ring.py, drawn with plain shapes on the kit's layers
import math
import os
import sys

import pya

# KLayout runs this file with -r, which puts nothing on the path.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import guard_ring  # noqa: E402

# Dimensions in nm; the contact pitch is the check's own limit.
GRID = 5
CONT = 160
PITCH = round(guard_ring.contact_pitch() * 1000)
RING_WIDTH = 1000
RING_METAL = 600
WELL_MARGIN = 300
RING_SPACE = 600
DEVICE_WIDTH = 2000
DEVICE_HEIGHT = 1000
CUT = 5


def snap(value):
    return int(math.floor(value / GRID + 0.5)) * GRID


def spread(start, end):
    """Contact centres from start to end, both included, at no more than the pitch."""
    steps = max(1, math.ceil((end - start) / PITCH))
    return [snap(start + (end - start) * step / steps) for step in range(steps + 1)]


class Ring:
    """A tie ring around the box inner, one row of contacts along its middle."""

    def __init__(self, inner):
        self.inner = inner
        self.outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
        self.middle = inner.enlarged(RING_WIDTH // 2, RING_WIDTH // 2)
        middle = self.middle
        self.rows = {
            "bottom": [(x, middle.bottom) for x in spread(middle.left, middle.right)],
            "top": [(x, middle.top) for x in spread(middle.left, middle.right)],
            "left": [(middle.left, y) for y in spread(middle.bottom, middle.top)[1:-1]],
            "right": [(middle.right, y) for y in spread(middle.bottom, middle.top)[1:-1]],
        }

    def sides(self, inner, outer):
        return [pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                pya.Box(outer.left, inner.top, outer.right, outer.top),
                pya.Box(outer.left, inner.bottom, inner.left, inner.top),
                pya.Box(inner.right, inner.bottom, outer.right, inner.top)]

    def open_gap(self, side, gap):
        """Contacts on a side split at its middle, the two halves gap apart edge to edge."""
        middle = self.middle
        low, high = middle.bottom, middle.top
        split = snap((low + high) / 2 - (CONT + gap) / 2)
        places = spread(low, split) + spread(split + CONT + gap, high)
        x = middle.left if side == "left" else middle.right
        self.rows[side] = [(x, y) for y in places[1:-1]]

    def cut_y(self):
        """Midway between two contacts in the middle of the right side."""
        places = [y for x, y in self.rows["right"]]
        index = len(places) // 2
        return snap((places[index] + places[index + 1]) / 2)

    def draw(self, canvas, active_layer, cut_active=0, cut_metal=0):
        metal_inner = self.inner.enlarged((RING_WIDTH - RING_METAL) // 2, (RING_WIDTH - RING_METAL) // 2)
        metal_outer = self.outer.enlarged(-(RING_WIDTH - RING_METAL) // 2, -(RING_WIDTH - RING_METAL) // 2)
        for layer, inner, outer, cut in ((active_layer, self.inner, self.outer, cut_active),
                                         ("Metal1", metal_inner, metal_outer, cut_metal)):
            for box in self.sides(inner, outer):
                if cut and box.left == inner.right:
                    y = self.cut_y()
                    canvas.box(layer, pya.Box(box.left, box.bottom, box.right, y))
                    canvas.box(layer, pya.Box(box.left, y + cut, box.right, box.top))
                else:
                    canvas.box(layer, box)
        for row in self.rows.values():
            for x, y in row:
                canvas.box("Cont", pya.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2))

    def implant(self, canvas, layer, margin):
        for box in self.sides(self.inner.enlarged(-margin, -margin), self.outer.enlarged(margin, margin)):
            canvas.box(layer, box)


class Canvas:
    """A layout written to name.gds, its one cell named cell (name if not given)."""

    def __init__(self, name, cell=None):
        self.name = name
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(cell or name)
        self.layers = guard_ring.kit_layers()

    def layer(self, name, purpose="drawing"):
        return self.layout.layer(*self.layers[f"{name}.{purpose}"])

    def box(self, name, box):
        self.cell.shapes(self.layer(name)).insert(box)

    def write(self, folder):
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))


def device(canvas, x, net, active=True, label=True):
    """A PMOS gate across its active, the gate poly up to a contacted pad labelled with net;
    returns the implant box around both."""
    if active:
        canvas.box("Activ", pya.Box(x, 0, x + DEVICE_WIDTH, DEVICE_HEIGHT))
    centre = x + DEVICE_WIDTH // 2
    canvas.box("GatPoly", pya.Box(centre - 100, -200, centre + 100, 1800))
    canvas.box("GatPoly", pya.Box(centre - 200, 1600, centre + 200, 2000))
    canvas.box("Cont", pya.Box(centre - CONT // 2, 1720, centre + CONT // 2, 1880))
    canvas.box("Metal1", pya.Box(centre - 150, 1650, centre + 150, 1950))
    implant = pya.Box(x - 300, -300, x + DEVICE_WIDTH + 300, 2300)
    canvas.box("pSD", implant)
    if label:
        canvas.cell.shapes(canvas.layer("Metal1", "text")).insert(pya.Text(net, centre, 1800))
    return implant


def enclose(canvas, content, extra_wells=(), nwell_cut=0, substrate_cut=0, metal_cut=0, bare_right=False,
            gaps=None):
    """An N-well ring around the box content, inside a substrate ring that also takes in extra_wells;
    cuts are widths in nm across the right side of a ring."""
    nwell_ring = Ring(content.enlarged(RING_WIDTH, RING_WIDTH))
    for side, gap in (gaps or {}).items():
        nwell_ring.open_gap(side, gap)
    if bare_right:
        nwell_ring.rows["right"] = []
    nwell_ring.draw(canvas, "Activ", nwell_cut, metal_cut)
    wells = [nwell_ring.outer.enlarged(WELL_MARGIN, WELL_MARGIN)] + list(extra_wells)
    for well in wells:
        canvas.box("NWell", well)

    extent = pya.Box()
    for well in wells:
        extent += well
    substrate_ring = Ring(extent.enlarged(RING_SPACE, RING_SPACE))
    substrate_ring.draw(canvas, "Activ", substrate_cut)
    substrate_ring.implant(canvas, "pSD", 100)


def draw(name, spread_pair=False, active=True, label=True, shorted=False, **rings):
    """Two PMOS gates (inn left, inp right) in an N-well ring inside a substrate ring. With
    spread_pair the inp device stands in its own N-well outside the N-well ring."""
    canvas = Canvas(name, "readout_ota")
    left = device(canvas, 0, "inn", active, label)
    right = device(canvas, 7000 if spread_pair else 3000, "inp", active, label)
    if shorted:
        canvas.box("Metal1", pya.Box(left.center().x - 150, 1650, right.center().x + 150, 1950))
    if spread_pair:
        enclose(canvas, left, [right.enlarged(WELL_MARGIN, WELL_MARGIN)], **rings)
    else:
        enclose(canvas, left + right, **rings)
    return canvas


# The readout form: two channels side by side, each pair between its own input
# and vref. Channel 1 has one gate a side, channel 2 two, so that a wrong split
# of the vref gates shows in the counts.
CHANNEL_2 = 20000
BUS = 7000


def stack_up(canvas, x, top, levels):
    """A Metal1 pad at x carried up through levels (2 for Metal2, 3 for Metal3) as a wire to top."""
    for level in range(2, levels + 1):
        via = "Via1" if level == 2 else "Via2"
        canvas.box(via, pya.Box(x - 95, 1705, x + 95, 1895))
        canvas.box(f"Metal{level}", pya.Box(x - 150, 1650, x + 150, 1950))
    canvas.box(f"Metal{levels}", pya.Box(x - 150, 1650, x + 150, top + 400))


def draw_readout(name, one_ring=False, stray=False, shorted=False, **rings):
    """Both channels' vref gates joined by a Metal2 bus above the rings, labelled once. With
    one_ring both pairs share one pair of rings; stray adds a gate on vref in its own N-well
    right of channel 2; shorted joins in1 and in2 on Metal3."""
    canvas = Canvas(name, "readout")
    channels = [[(0, "in1"), (3000, "vref")],
                [(CHANNEL_2, "in2"), (CHANNEL_2 + 3000, "vref"), (CHANNEL_2 + 6000, "vref"),
                 (CHANNEL_2 + 9000, "in2")]]
    contents = []
    vref = []
    inputs = []
    for devices in channels:
        content = pya.Box()
        for x, net in devices:
            content += device(canvas, x, net, label=net != "vref")
            (vref if net == "vref" else inputs).append(x + DEVICE_WIDTH // 2)
        contents.append(content)

    if one_ring:
        enclose(canvas, contents[0] + contents[1])
    else:
        enclose(canvas, contents[0], **rings)
        enclose(canvas, contents[1])

    if stray:
        implant = device(canvas, CHANNEL_2 + 17000, "vref", label=False)
        canvas.box("NWell", implant.enlarged(WELL_MARGIN, WELL_MARGIN))
        vref.append(CHANNEL_2 + 17000 + DEVICE_WIDTH // 2)
    for x in vref:
        stack_up(canvas, x, BUS, 2)
    canvas.box("Metal2", pya.Box(min(vref) - 150, BUS, max(vref) + 150, BUS + 400))
    canvas.cell.shapes(canvas.layer("Metal2", "text")).insert(pya.Text("vref", min(vref), BUS + 200))

    if shorted:
        for x in inputs:
            stack_up(canvas, x, BUS + 1000, 3)
        canvas.box("Metal3", pya.Box(min(inputs) - 150, BUS + 1000, max(inputs) + 150, BUS + 1400))
    return canvas


def draw_swapped(name):
    """The pair's N-well island inside the substrate ring, the N-well ring outside it in an N-well annulus."""
    canvas = Canvas(name, "readout_ota")
    content = device(canvas, 0, "inn") + device(canvas, 3000, "inp")
    island = content.enlarged(WELL_MARGIN, WELL_MARGIN)
    canvas.box("NWell", island)
    substrate_ring = Ring(island.enlarged(RING_SPACE, RING_SPACE))
    substrate_ring.draw(canvas, "Activ")
    substrate_ring.implant(canvas, "pSD", 100)
    nwell_ring = Ring(substrate_ring.outer.enlarged(RING_SPACE, RING_SPACE))
    nwell_ring.draw(canvas, "Activ")
    nwell_ring.implant(canvas, "NWell", WELL_MARGIN)
    return canvas


def cases():
    yield draw("ring_pass")
    yield draw("ring_nwell_gap", nwell_cut=CUT)
    yield draw("ring_substrate_gap", substrate_cut=CUT)
    yield draw("ring_miss", spread_pair=True)
    yield draw("ring_bare_side", bare_right=True)
    yield draw("ring_metal_gap", metal_cut=CUT)

    # The check measures an open ring's gap up to 1 um
    yield draw("ring_nwell_gap_1um", nwell_cut=1000)
    yield draw("ring_nwell_gap_wide", nwell_cut=1000 + CUT)

    # Contact gaps at the limit and one grid step past it, the wider gap on either side
    yield draw("ring_contact_limit", gaps={"right": PITCH, "left": 250})
    yield draw("ring_contact_over", gaps={"right": PITCH + GRID, "left": 250})
    yield draw("ring_contact_over_left", gaps={"left": PITCH + GRID, "right": 250})

    yield draw("ring_unlabelled", label=False)
    yield draw("ring_no_pair", active=False)
    yield draw("ring_shorted", shorted=True)
    yield draw_swapped("ring_swapped")
    yield Canvas("ring_empty")

    yield draw_readout("two_pass")
    yield draw_readout("two_open", nwell_cut=CUT)
    yield draw_readout("two_one_ring", one_ring=True)
    yield draw_readout("two_stray", stray=True)
    yield draw_readout("two_shorted", shorted=True)


def main(folder):
    if not folder:
        sys.stderr.write("guard_ring_cases.py: no out: run with -rd out=...\n")
        sys.exit(1)
    os.makedirs(folder, exist_ok=True)

    # cells.txt names each layout's cell, for the test to run the check on
    lines = []
    for canvas in cases():
        canvas.write(folder)
        lines.append(f"{canvas.name} {canvas.cell.name}\n")
    with open(os.path.join(folder, "cells.txt"), "w") as stream:
        stream.writelines(lines)
    print(f"guard_ring_cases.py: {len(lines)} layouts in {folder}")


main(globals().get("out"))
