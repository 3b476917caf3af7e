# Deliberate test faults for the guard-ring test, made in a copy of a design layout:
# every label of one net taken out (unlabel=NET), or the Activ of the n-th N-well
# tie loop from the left cut across its left side (cut=N, gap in um).
import os
import sys

import pya

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "layout"))
import guard_ring  # noqa: E402


def stop(message):
    sys.stderr.write(f"guard_ring_edit.py: {message}\n")
    sys.exit(1)


def take_labels(layout, net):
    taken = 0
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for shape in list(shapes.each(pya.Shapes.STexts)):
                if shape.text_string == net:
                    shapes.erase(shape)
                    taken += 1
    if not taken:
        stop(f"no label {net} to take out")
    return f"{taken} labels {net} taken out"


def cut_loop(layout, cell, number, gap):
    layers = guard_ring.kit_layers()
    cell.flatten(True)
    shapes = guard_ring.Shapes(layout, cell, layers)
    active = shapes.region("Activ.drawing")
    ntap = ((active - shapes.region("GatPoly.drawing")) & shapes.region("NWell.drawing")) - shapes.region("pSD.drawing")
    loops = sorted((polygon for polygon in ntap.merged().each() if polygon.holes()),
                   key=lambda polygon: polygon.bbox().left)
    if not 1 <= number <= len(loops):
        stop(f"no N-well tie loop {number}: the cell has {len(loops)}")
    loop = loops[number - 1]
    hole = guard_ring.holes_of(loop).bbox()

    # Only the loop's own Activ goes, across its left side at the hole's middle
    width = int(round(gap / layout.dbu))
    middle = hole.center().y - width // 2
    band = pya.Region(pya.Box(loop.bbox().left - 1, middle, hole.center().x, middle + width)) & pya.Region(loop)
    index = shapes.index("Activ.drawing")
    kept = pya.Region(cell.shapes(index)) - band
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)
    corner = band.bbox().to_dtype(layout.dbu)
    return f"N-well tie loop {number} of {len(loops)} cut by {gap} um at {corner}"


def main(given):
    source, name, out = given.get("gds"), given.get("cell"), given.get("out")
    if not (source and name and out):
        stop("run with -rd gds=... -rd cell=... -rd out=... and unlabel=NET or cut=N gap=UM")
    layout = pya.Layout()
    layout.read(source)
    cell = layout.cell(name)
    if cell is None:
        stop(f"{source}: no cell '{name}'")
    if given.get("unlabel"):
        done = take_labels(layout, given["unlabel"])
    elif given.get("cut"):
        done = cut_loop(layout, cell, int(given["cut"]), float(given.get("gap") or 0.5))
    else:
        stop("no edit: give unlabel=NET or cut=N")
    layout.write(out)
    print(f"guard_ring_edit.py: {done}, written to {out}")


main(globals())
