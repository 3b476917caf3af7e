# Guard-ring check: each input pair inside a closed, contacted N-well tie ring and substrate tie ring
import itertools
import json
import os
import sys
import xml.etree.ElementTree

import pya

SCRIPT = "guard_ring"
KIT = "ihp-sg13g2"

# Input pairs of each cell, by the labels on their gate nets. The readout's
# channels share vref, and its gates are split between the two pairs by position.
PAIRS = {
    "readout_ota": [("inn", "inp")],
    "readout_channel": [("in", "vref")],
    "readout": [("in1", "vref"), ("in2", "vref")],
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Regions are searched at twice the database resolution, so a gap of an odd
# number of units is still closed by a whole-unit growth from each side.
SCALE = 2


class Fail(Exception):
    pass


def kit_folder():
    return os.path.join(os.environ.get("PDK_ROOT") or "/opt/pdk", KIT, "libs.tech", "klayout")


def kit_layers():
    """Layer name (Activ.drawing, Metal4.text, ...) to layer and datatype, from the kit's sg13g2.lyp."""
    path = os.path.join(kit_folder(), "tech", "sg13g2.lyp")
    try:
        root = xml.etree.ElementTree.parse(path).getroot()
    except (OSError, xml.etree.ElementTree.ParseError) as error:
        raise Fail(f"cannot read the kit's layer properties {path}: {error}")
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            layers[name] = (int(number), int(datatype))
    return layers


def contact_pitch():
    """Contact size plus space of the ntap1 and ptap1 PCells (Cnt_a + Cnt_b), in um."""
    path = os.path.join(kit_folder(), "python", "sg13g2_pycell_lib", "sg13g2_tech.json")
    try:
        with open(path) as stream:
            params = json.load(stream)["techParams"]
        return float(params["Cnt_a"]) + float(params["Cnt_b"])
    except (OSError, ValueError, KeyError) as error:
        raise Fail(f"cannot read the contact pitch from {path}: {error}")


def um(value, dbu):
    return f"{round(value * dbu, 4):g}"


# Reading

def read_cell(path, name):
    if not path:
        raise Fail("no GDS: run with -rd gds=...")
    if not name:
        raise Fail("no cell: run with -rd cell=...")
    if not os.path.isfile(path):
        raise Fail(f"{path}: no such file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Fail(f"{path}: unreadable: {str(error).splitlines()[0]}")
    cell = layout.cell(name)
    if cell is None:
        raise Fail(f"{path}: no cell '{name}'")
    if cell.bbox().empty():
        raise Fail(f"{path}: cell '{name}' is empty")
    return layout, cell


class Shapes:
    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.layers = layers

    def index(self, name):
        if name not in self.layers:
            raise Fail(f"the kit's layer properties have no {name}")
        return self.layout.layer(*self.layers[name])

    def region(self, name):
        return pya.Region(self.cell.begin_shapes_rec(self.index(name))).merged()

    def texts(self, name):
        found = []
        shapes = self.cell.shapes(self.index(name))
        for shape in shapes.each(pya.Shapes.STexts):
            found.append((shape.text_string, shape.text_pos))
        return found


# Pairs

class Pair:
    def __init__(self, nets, named):
        self.nets = nets
        self.name = "/".join(nets)
        # Titles carry the pair's name only where the cell has several pairs.
        self.prefix = f"{self.name} " if named else ""
        self.sides = {}

    def gates(self):
        region = pya.Region()
        for side in self.sides.values():
            region += side
        return region

    def own(self, shared):
        region = pya.Region()
        for net, side in self.sides.items():
            if net not in shared:
                region += side
        return region


def centres(region):
    return [polygon.bbox().center() for polygon in region.each()]


def nearest(point, points):
    """Squared distance from point to the nearest of points, infinite if there are none."""
    return min(((other.x - point.x) ** 2 + (other.y - point.y) ** 2 for other in points), default=float("inf"))


def split(gates, net, pairs, shared):
    """Each gate on a shared net goes to the pair whose own gates lie nearest, the first listed on a tie."""
    owners = [(pair, centres(pair.own(shared))) for pair in pairs]
    for pair in pairs:
        pair.sides[net] = pya.Region()
    for polygon in gates.each():
        centre = polygon.bbox().center()
        owner = min(owners, key=lambda owner: nearest(centre, owner[1]))[0]
        owner.sides[net].insert(polygon)


def find_pairs(shapes, table):
    """PMOS gates whose poly is wired to each pair's labels, by the kit's LVS connectivity."""
    active = shapes.region("Activ.drawing")
    poly = shapes.region("GatPoly.drawing")
    well = shapes.region("NWell.drawing")
    implant = shapes.region("pSD.drawing")
    # pgate of the kit's LVS derivations, kept to the N-well
    gates = (poly & active & implant & well).merged()

    netlist = pya.LayoutToNetlist(pya.RecursiveShapeIterator(shapes.layout, shapes.cell, []))
    conductors = {"GatPoly": netlist.make_layer(shapes.index("GatPoly.drawing"), "GatPoly"),
                  "Cont": netlist.make_layer(shapes.index("Cont.drawing"), "Cont")}
    for name in METALS + CUTS:
        conductors[name] = netlist.make_layer(shapes.index(f"{name}.drawing"), name)
    stack = ["GatPoly", "Cont"] + [name for pair in zip(METALS, CUTS + [None]) for name in pair if name]
    for name in stack:
        netlist.connect(conductors[name])
    for lower, upper in zip(stack, stack[1:]):
        netlist.connect(conductors[lower], conductors[upper])
    netlist.extract_netlist()

    # Nets of every label
    names = list(dict.fromkeys(net for nets in table for net in nets))
    nets = {}
    for name in names:
        for metal in METALS:
            for text, position in shapes.texts(f"{metal}.text"):
                if text != name:
                    continue
                net = netlist.probe_net(conductors[metal], position)
                if net is None:
                    raise Fail(f"label {name} at {position.to_dtype(shapes.layout.dbu)} is on no {metal}")
                nets.setdefault(name, []).append(net)
        if name not in nets:
            raise Fail(f"no label {name}")

    clusters = {name: {net.cluster_id for net in found} for name, found in nets.items()}
    for first, second in itertools.combinations(names, 2):
        if clusters[first] & clusters[second]:
            raise Fail(f"{first} and {second} are one net")

    wired_gates = {}
    for name in names:
        wired = pya.Region()
        for net in nets[name]:
            wired += netlist.shapes_of_net(net, conductors["GatPoly"], True)
        wired_gates[name] = gates.inside(wired.merged())

    # Own sides first, then the shared nets split between their pairs
    pairs = [Pair(nets, len(table) > 1) for nets in table]
    users = {name: [pair for pair in pairs if name in pair.nets] for name in names}
    shared = {name for name in names if len(users[name]) > 1}
    for pair in pairs:
        for name in pair.nets:
            if name not in shared:
                pair.sides[name] = wired_gates[name]
    for name in sorted(shared):
        split(wired_gates[name], name, users[name], shared)

    for pair in pairs:
        title = f"no input pair {pair.name}" if len(pairs) > 1 else "no input pair"
        if not pair.gates().count():
            raise Fail(f"{title}: no PMOS gate in an N-well on {' or '.join(pair.nets)}")
        for name in pair.nets:
            if not pair.sides[name].count():
                raise Fail(f"{title}: no PMOS gate in an N-well on {name}")
    return pairs


# Loops

def holes_of(polygon):
    return pya.Region([pya.Polygon(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())])


def holding(region, gates):
    """The polygon of region whose holes hold the most gates, the smaller on a tie, and how many;
    (None, 0) if no hole holds a gate."""
    best, most = None, 0
    for polygon in region.merged().each():
        if not polygon.holes():
            continue
        number = gates.inside(holes_of(polygon)).count()
        if number and (number > most or (number == most and polygon.area() < best.area())):
            best, most = polygon, number
    return best, most


def closing_growth(pieces, gates, clip, limit):
    """Least growth, in scaled units, that makes pieces (cut to clip) a loop around every gate, up to limit."""
    total = gates.count()

    def closed(growth):
        grown = pieces.sized(growth) if growth else pieces
        if clip is not None:
            grown = grown & clip
        return holding(grown, gates)[1] == total

    if closed(0):
        return 0
    if not closed(limit):
        return None
    low, high = 0, limit
    while high - low > 1:
        middle = (low + high) // 2
        if closed(middle):
            high = middle
        else:
            low = middle
    return high


class Ring:
    def __init__(self, title, tie):
        self.title = title
        self.tie = tie
        self.problems = []
        self.facts = []
        self.loop = None


def check_ring(ring, gates, others, contacts, metal, pitch, dbu):
    scale = pya.ICplxTrans(float(SCALE))
    total = gates.count()
    loop, held = holding(ring.tie, gates)

    # Closed tie Activ around every pair gate
    if held == 0:
        # Gaps up to 1 um are measured; a wider one is only reported as open.
        reach = int(round(1.0 / dbu))
        growth = closing_growth(ring.tie.transformed(scale), gates.transformed(scale), None, reach)
        if growth is None:
            ring.facts.append("no tie Activ loop around the pair, nor one with a gap of 1 um or less")
            ring.problems.append(f"{ring.title} is open: no tie Activ loop around the pair")
        else:
            gap = um(growth, dbu)
            ring.facts.append(f"no tie Activ loop around the pair, open by a gap of {gap} um")
            ring.problems.append(f"{ring.title} is open by a gap of {gap} um")
        return
    box = loop.bbox()
    ring.loop = loop
    ring.facts.append(f"tie Activ loop {um(box.width(), dbu)} x {um(box.height(), dbu)} um around {held} of {total} pair gates")
    if held < total:
        ring.problems.append(f"{ring.title} holds {held} of {total} pair gates")
    for other in others:
        stray = other.gates().inside(holes_of(loop)).count()
        if stray:
            ring.problems.append(f"{ring.title} also holds {stray} gates of {other.name}")

    # Metal1 loop over the tie Activ
    body = pya.Region(loop)
    covered = metal & body
    if holding(covered, gates)[1] == held:
        ring.facts.append("Metal1 closed")
    else:
        ring.facts.append("Metal1 open")
        ring.problems.append(f"Metal1 over the {ring.title} is open")

    # Longest stretch without a contact, from contacts on the tie Activ and under Metal1
    tied = contacts.inside(body).inside(metal)
    ring.facts.append(f"{tied.count()} contacts")
    limit = int(round(pitch / dbu))
    if not tied.count():
        ring.problems.append(f"{ring.title} has no contacts under Metal1")
        return
    # The widest gap between neighbouring contacts is the least growth, kept to the tie Activ,
    # that joins them into a loop around the pair. Grown by the loop's size, even one contact
    # covers the whole tie Activ.
    held_gates = gates.inside(pya.Region(pya.Polygon(list(loop.each_point_hull()))))
    span = SCALE * max(box.width(), box.height())
    stretch = closing_growth(tied.transformed(scale), held_gates.transformed(scale), body.transformed(scale), span)
    ring.facts.append(f"longest stretch without a contact {um(stretch, dbu)} um (limit {um(limit, dbu)} um)")
    if stretch > limit:
        places = bare_places(loop, tied, limit, dbu)
        ring.facts.append(f"over the limit at {len(places)} place{'' if len(places) == 1 else 's'}: {' '.join(places)}")
        ring.problems.append(f"{ring.title} has a stretch of {um(stretch, dbu)} um without a contact, over {um(limit, dbu)} um")


def bare_places(loop, contacts, limit, dbu):
    """Centres, in um, of the stretches over the limit. Each contact is carried across the tie
    Activ along the shorter of its row and column, then grown by half the limit along the loop;
    what is left bare from the outer to the inner edge is a stretch."""
    scale = pya.ICplxTrans(float(SCALE))
    body = pya.Region(loop).transformed(scale)
    tied = contacts.transformed(scale)
    extent = body.bbox()
    spans = []
    for contact in tied.each():
        box = contact.bbox()
        row = (pya.Region(pya.Box(extent.left, box.bottom, extent.right, box.top)) & body).interacting(pya.Region(box))
        column = (pya.Region(pya.Box(box.left, extent.bottom, box.right, extent.top)) & body).interacting(pya.Region(box))
        spans.append(min((row.bbox().width(), row), (column.bbox().height(), column), key=lambda span: span[0]))

    # Corner contacts have no short span; they still count through their own growth.
    width = min(length for length, piece in spans)
    across = pya.Region()
    for length, piece in spans:
        if length <= 2 * width:
            across += piece
    covered = (across + tied).sized(limit) & body

    outside = pya.Edges(pya.Polygon(list(loop.each_point_hull()))).transformed(scale)
    inside = holes_of(loop).edges().transformed(scale)
    cuts = (body - covered).merged().interacting(outside).interacting(inside)
    centres = sorted((polygon.bbox().center() for polygon in cuts.each()), key=lambda point: (point.x, point.y))
    return [f"({um(centre.x / SCALE, dbu)}, {um(centre.y / SCALE, dbu)})" for centre in centres]


def check(path, name):
    layers = kit_layers()
    pitch = contact_pitch()
    layout, cell = read_cell(path, name)
    if name not in PAIRS:
        raise Fail(f"no input pairs known for cell '{name}', only for {', '.join(PAIRS)}")
    cell.flatten(True)
    shapes = Shapes(layout, cell, layers)
    pairs = find_pairs(shapes, PAIRS[name])

    # Tie Activ as the kit's LVS derives ntap and ptap
    active = shapes.region("Activ.drawing") - shapes.region("GatPoly.drawing")
    well = shapes.region("NWell.drawing")
    implant = shapes.region("pSD.drawing")
    contacts = pya.Region(cell.begin_shapes_rec(shapes.index("Cont.drawing")))
    metal = shapes.region("Metal1.drawing")
    ntap = (active & well) - implant
    ptap = (active & implant) - well

    problems = []
    for pair in pairs:
        first, second = pair.nets
        print(f"pair: {pair.sides[first].count()} PMOS gates on {first}, {pair.sides[second].count()} on {second}")

        others = [other for other in pairs if other is not pair]
        rings = [Ring(f"{pair.prefix}N-well ring", ntap), Ring(f"{pair.prefix}substrate ring", ptap)]
        for ring in rings:
            check_ring(ring, pair.gates(), others, contacts, metal, pitch, layout.dbu)

        inner, outer = rings
        if inner.loop is not None and outer.loop is not None:
            if pya.Region(inner.loop).inside(holes_of(outer.loop)).is_empty():
                outer.problems.append(f"the {inner.title} is not inside the {outer.title}")
        for ring in rings:
            print(f"{ring.title}: {', '.join(ring.facts)}")
        problems += [problem for ring in rings for problem in ring.problems]
    if problems:
        raise Fail("; ".join(problems))


def main(given):
    try:
        check(given.get("gds"), given.get("cell"))
    except Fail as error:
        print(f"{SCRIPT}: fail: {error}")
        sys.exit(1)
    except Exception as error:
        # Anything unforeseen still ends as a failure with one line.
        print(f"{SCRIPT}: fail: {type(error).__name__}: {error}")
        sys.exit(1)
    print(f"{SCRIPT}: pass")


if __name__ == "__main__":
    main(globals())
