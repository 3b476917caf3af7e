# Readout cells drawn with the IHP SG13G2 SG13_dev PCells
import os
import sys

import pya

# KLayout runs this file with -r, which puts nothing on the path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import draw  # noqa: E402

SCRIPT = "readout.py"

OTA_DEVICES = {
    "pair": "sg13_lv_pmos",
    "pair_dummy": "sg13_lv_pmos",
    "tail": "sg13_lv_pmos",
    "sink": "sg13_lv_nmos",
    "casc_n": "sg13_lv_nmos",
    "mirror": "sg13_lv_pmos",
    "casc_p": "sg13_lv_pmos",
    "stage2": "sg13_lv_nmos",
    "load2": "sg13_lv_pmos",
    "bias_n": "sg13_lv_nmos",
    "bias_m": "sg13_lv_nmos",
    "bias_p": "sg13_lv_pmos",
    "bias_cn": "sg13_lv_nmos",
    "bias_cp": "sg13_lv_pmos",
}
OTA_PASSIVES = {"cm": "cap_cmim", "rz": "rppd"}
OTA_PORTS = ["inn", "inp", "out", "ibias", "vdd", "vss"]
# The capacitor sits left of the first trunk (out) and the resistor on the third (v1).
# Bias trunks stand between the first stage's nodes, which keeps their coupling down.
OTA_TRUNKS = ["out", "pbias", "v1", "vcn", "d1", "f1", "inn", "ibias", "f2", "inp", "tail",
              "m1", "vcp", "m2", "vss", "vdd"]


def draw_readout_ota(layout, sizes):
    top = layout.create_cell("readout_ota")
    canvas = draw.Canvas(layout, top)
    device = {role: draw.Transistor(layout, sizes[role]) for role in OTA_DEVICES}
    trunks = draw.Trunks(OTA_TRUNKS)

    def units(role, gate, drain, source=None):
        return [draw.Slot(device[role], gate, drain, source) for _ in range(sizes[role]["units"])]

    def singles(slots):
        return [[slot] for slot in slots]

    # NMOS: bias, stage 2, folding sinks, cascodes
    nmos_chunks = [units("bias_n", "ibias", "ibias") + units("bias_m", "ibias", "pbias")
                   + units("bias_m", "ibias", "vcp") + units("bias_cn", "vcn", "vcn")]
    nmos_chunks += singles(units("stage2", "v1", "out"))
    nmos_chunks += draw.matched_chunks(units("sink", "ibias", "f1"), units("sink", "ibias", "f2"),
                                       draw.common_centroid_slots)
    nmos_chunks += draw.matched_chunks(units("casc_n", "vcn", "d1", "f1"), units("casc_n", "vcn", "v1", "f2"),
                                       draw.common_centroid_slots)

    # PMOS: mirror and its cascodes, bias, tail, stage 2 load
    pmos_chunks = draw.matched_chunks(units("mirror", "d1", "m1"), units("mirror", "d1", "m2"),
                                      draw.interdigitated_slots)
    pmos_chunks += draw.matched_chunks(units("casc_p", "vcp", "d1", "m1"), units("casc_p", "vcp", "v1", "m2"),
                                       draw.interdigitated_slots)
    pmos_chunks.append(units("bias_p", "pbias", "pbias") + units("bias_p", "pbias", "vcn")
                       + units("bias_cp", "vcp", "vcp"))
    pmos_chunks += singles(units("tail", "pbias", "tail"))
    pmos_chunks += singles(units("load2", "pbias", "out"))

    extent, y = draw.tapped_rows(canvas, draw.split_rows(nmos_chunks), "ptap1", 0, trunks)
    pair_extent, y = draw_input_pair(canvas, sizes, device, units, trunks, y)
    extent += pair_extent
    pmos_extent, y = draw.tapped_rows(canvas, draw.split_rows(pmos_chunks), "ntap1", y, trunks)
    extent += pmos_extent

    trunks.place(extent.right + 2 * draw.TRUNK_SPACE)
    trunks.route(canvas)
    draw_ota_passives(canvas, sizes, trunks, y + draw.CHANNEL_MARGIN)
    trunks.draw(canvas, OTA_PORTS)
    return top


def draw_input_pair(canvas, sizes, device, units, trunks, y):
    """MP1 and MP2 common-centroid between end dummies, in an N-well ring inside a substrate ring."""
    pair_units = sizes["pair"]["units"]
    side_a = units("pair", "inn", "f1")
    side_b = units("pair", "inp", "f2")
    dummies = sizes["pair_dummy"]["units"]

    def dummy_run():
        return [draw.Slot(device["pair_dummy"], "vdd", "vdd", dummy=True) for _ in range(dummies)]

    if pair_units % 2 == 0:
        pair_rows = [draw.Row(dummy_run() + draw.common_centroid_slots(side_a, side_b) + dummy_run())]
    else:
        # A cross-quad: the lower row is the upper one's mirror image with sides swapped.
        upper = [side_a.pop() if index % 2 == 0 else side_b.pop() for index in range(pair_units)]
        lower = [side_b.pop() if index % 2 == 0 else side_a.pop() for index in range(pair_units)]
        pair_rows = [draw.Row(dummy_run() + upper + dummy_run()), draw.Row(dummy_run() + lower + dummy_run())]

    # Rings around the rows and their tail rail
    pair = pair_rows[0]
    rail_low = -draw.RAIL_GAP - draw.RAIL_WIDTH
    rail_top = rail_low + draw.RAIL_WIDTH
    mirror_shift = 2 * rail_low + draw.RAIL_WIDTH
    content = pya.Box(-310, rail_low, pair.width + 310, pair.top)
    if len(pair_rows) == 2:
        nets = pair_rows[1].nets()
        lower_channel = trunks.channel(nets, y + len(nets) * draw.TRACK_PITCH, -1)
        y = lower_channel.edge + draw.RAIL_GAP
        content.bottom = mirror_shift - pair.top
    ntap_gap = draw.RING_GAP + draw.RING_WIDTH
    ptap_gap = ntap_gap + draw.WELL_MARGIN + draw.RING_SPACE + draw.RING_WIDTH
    origin_x = ptap_gap - content.left
    origin_y = y + ptap_gap - content.bottom
    content = content.moved(origin_x, origin_y)
    ntap_outer = content.enlarged(ntap_gap, ntap_gap)
    ptap_outer = content.enlarged(ptap_gap, ptap_gap)
    ntap_lower = draw.ring(canvas, "ntap1", ntap_outer)
    ptap_lower = draw.ring(canvas, "ptap1", ptap_outer)
    margin = draw.WELL_MARGIN
    canvas.box("NWell", ntap_outer.left - margin, ntap_outer.bottom - margin, ntap_outer.right + margin, ntap_outer.top + margin)

    # Rows, dummies tied out to the N-well ring
    reach = (ntap_outer.left + draw.RING_WIDTH // 2 - origin_x, ntap_outer.right - draw.RING_WIDTH // 2 - origin_x)
    upper_channel = trunks.channel(pair.nets(), ptap_outer.top + draw.RAIL_GAP, 1)
    pair.draw(canvas, pya.Trans(origin_x, origin_y), rail_top, upper_channel, dummy_reach=reach)
    if len(pair_rows) == 2:
        mirrored = pya.Trans(pya.Trans.M0, origin_x, origin_y + mirror_shift)
        pair_rows[1].draw(canvas, mirrored, rail_top, lower_channel, dummy_reach=reach)

    # Tail rail and ring exits
    active = [slot for slot in pair.slots if not slot.dummy]
    rail_left = origin_x + active[0].x
    rail_right = origin_x + active[-1].x + active[-1].device.width
    rail = canvas.box("Metal1", rail_left, origin_y + rail_low, rail_right, origin_y + rail_top)
    trunks.rail_exit(canvas, "tail", rail)
    trunks.rail_exit(canvas, "vdd", ntap_lower)
    trunks.rail_exit(canvas, "vss", ptap_lower)
    return ptap_outer, upper_channel.edge + upper_channel.extent() + draw.CHANNEL_MARGIN


def draw_ota_passives(canvas, sizes, trunks, y):
    """Miller capacitor left of the out trunk, zero resistor above the v1 trunk."""
    layout = canvas.layout
    cap_l = draw.nm(sizes["cm"]["l"])
    cap = draw.pcell(layout, "cmim", {"w": draw.um_text(sizes["cm"]["w"]), "l": draw.um_text(sizes["cm"]["l"])})
    resistor = draw.pcell(layout, "rppd", {"w": draw.um_text(sizes["rz"]["w"]), "l": draw.um_text(sizes["rz"]["l"]), "b": 0})
    plate = draw.layer_bbox(layout, cap, "Metal5")
    top_plate = draw.layer_bbox(layout, cap, "TopMetal1")
    ends = draw.merged_boxes(layout, resistor, "Metal1")
    lowest = resistor.bbox().bottom
    margin = draw.VIA_MARGIN

    # Heights: resistor top end level with the capacitor's middle
    middle = max(y - lowest + ends[-1].center().y, y - plate.bottom + cap_l // 2)
    cap_y = middle - cap_l // 2
    resistor_y = middle - ends[-1].center().y

    # Capacitor
    out_left, out_right = trunks.places["out"]
    cap_x = out_left - 1500 - plate.right
    canvas.place(cap, pya.Trans(cap_x, cap_y))
    strap_low, strap_high = cap_y + plate.bottom, cap_y + plate.bottom + 1200
    canvas.box("Metal5", cap_x + plate.right - 600, strap_low, out_right, strap_high)
    canvas.cuts("Via4", out_left + margin, strap_low + margin, out_right - margin, strap_high - margin)
    trunks.connect("out", strap_low, strap_high)

    # Resistor
    v1_left, v1_right = trunks.places["v1"]
    resistor_x = (v1_left + v1_right) // 2 - resistor.bbox().center().x
    canvas.place(resistor, pya.Trans(resistor_x, resistor_y))
    low_end, high_end = ends[0].moved(resistor_x, resistor_y), ends[-1].moved(resistor_x, resistor_y)
    canvas.cuts("Via1", low_end.left + 10, low_end.bottom + margin, low_end.right - 10, low_end.top - margin)
    pad_low = low_end.center().y - 200
    for metal in ("Metal2", "Metal3"):
        canvas.box(metal, low_end.left, pad_low, low_end.right, pad_low + 400)
    canvas.cuts("Via2", low_end.left + margin, pad_low + margin, low_end.right - margin, pad_low + 400 - margin)
    canvas.cuts("Via3", v1_left + margin, pad_low + margin, v1_right - margin, pad_low + 400 - margin)
    canvas.box("Metal3", min(v1_left, low_end.left), pad_low, max(v1_right, low_end.right), pad_low + 400)
    trunks.connect("v1", pad_low, pad_low + 400)

    # Zero resistor to the top plate (mid)
    canvas.cuts("Via1", high_end.left + 10, high_end.bottom + margin, high_end.right - 10, high_end.top - margin)
    centre = high_end.center()
    canvas.stack(high_end.left, centre.y - 200, high_end.right, centre.y + 200, "Metal2", "Metal4")
    canvas.box("Metal4", centre.x - 500, centre.y - 500, centre.x + 500, centre.y + 500)
    canvas.box("Metal5", centre.x - 500, centre.y - 500, centre.x + 500, centre.y + 500)
    canvas.cuts("Via4", centre.x - 450, centre.y - 450, centre.x + 450, centre.y + 450)
    canvas.box("TopVia1", centre.x - draw.TOPVIA // 2, centre.y - draw.TOPVIA // 2, centre.x + draw.TOPVIA // 2, centre.y + draw.TOPVIA // 2)
    strap = pya.Box(cap_x + top_plate.right - 1000, centre.y - 1000, centre.x + 1000, centre.y + 1000)
    if min(top_plate.width(), top_plate.height()) < draw.TOP_METAL_WIDTH:
        # The PCell's own top plate is under TM1.a on small capacitors, so the strap covers it whole.
        strap += top_plate.moved(cap_x, cap_y)
    canvas.box("TopMetal1", strap.left, strap.bottom, strap.right, strap.top)


CELLS = {"readout_ota": (draw_readout_ota, OTA_DEVICES, OTA_PASSIVES)}

draw.run(SCRIPT, CELLS, globals())
