# One cmim PCell of the SG13_dev library alone, its plates labelled top and bot, for Magic to extract
import pya

# KLayout sets the -rd values as globals; w and l are in um.
side_w = float(w)  # noqa: F821
side_l = float(l)  # noqa: F821

layout = pya.Layout()
layout.dbu = 0.001
cap = layout.create_cell("cmim", "SG13_dev", {"w": f"{side_w:g}u", "l": f"{side_l:g}u"})
if cap is None:
    raise RuntimeError("the SG13_dev library has no PCell cmim; is KLAYOUT_PATH set to the kit's klayout folder?")
top = layout.create_cell("mim")
top.insert(pya.CellInstArray(cap.cell_index(), pya.Trans()))

plate = pya.Region(cap.begin_shapes_rec(layout.layer(67, 0))).bbox()
top_plate = pya.Region(cap.begin_shapes_rec(layout.layer(126, 0))).bbox()
if plate.empty() or top_plate.empty():
    raise RuntimeError("the cmim PCell drew no Metal5 or no TopMetal1 plate")

# Labels as pin shape and text: the bottom plate on its rim outside the MIM layer
centre = top_plate.center()
for number, text, box in ((67, "bot", pya.Box(plate.left, plate.bottom, plate.left + 400, plate.bottom + 400)),
                          (126, "top", pya.Box(centre.x - 500, centre.y - 500, centre.x + 500, centre.y + 500))):
    top.shapes(layout.layer(number, 2)).insert(box)
    top.shapes(layout.layer(number, 25)).insert(pya.Text(text, pya.Trans(box.center().x, box.center().y)))

options = pya.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(out, options)  # noqa: F821
