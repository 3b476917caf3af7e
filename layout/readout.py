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
    "bias_mc": "sg13_lv_nmos",
    "bias_p": "sg13_lv_pmos",
    "bias_cn": "sg13_lv_nmos",
    "bias_cp": "sg13_lv_pmos",
}
OTA_PASSIVES = {"cm": "cap_cmim", "rz": "rppd"}
OTA_PORTS = ["inn", "inp", "out", "ibias", "vdd", "vss"]
# The first stage's nodes come first, so their tracks are short, and stand apart from the rest.
# The zero resistor stands between the v1 and f2 trunks.
OTA_QUIET = ["d1", "f1", "v1", "f2"]
OTA_TRUNKS = OTA_QUIET + ["inn", "inp", "m1", "m2", "tail", "out", "ibias", "vcn", "vcp", "pbias", "nb2", "vss", "vdd"]
# Where a channel has bias or input tracks, one runs between any two first-stage nodes.
OTA_TRACKS = ["v1", "vcn", "vcp", "d1", "m1", "m2", "f1", "inp", "ibias", "f2", "inn", "out", "tail",
              "pbias", "nb2", "vss", "vdd"]

# Pair rings: content margin, then the N-well ring's and the substrate ring's outer edges
PAIR_MARGIN = 310
NTAP_GAP = draw.RING_GAP + draw.RING_WIDTH
PTAP_GAP = NTAP_GAP + draw.WELL_MARGIN + draw.RING_SPACE + draw.RING_WIDTH


def draw_readout_ota(layout, sizes):
    top = layout.create_cell("readout_ota")
    canvas = draw.Canvas(layout, top)
    device = {role: draw.Transistor(layout, sizes[role]) for role in OTA_DEVICES}
    trunks = draw.Trunks(OTA_TRUNKS, OTA_QUIET, OTA_TRACKS)

    def units(role, gate, drain, source=None):
        return [draw.Slot(device[role], gate, drain, source) for _ in range(sizes[role]["units"])]

    def singles(slots):
        return [[slot] for slot in slots]

    def rows(groups):
        return [row for group in groups for row in draw.split_rows(group)]

    # NMOS up to the pair: bias, folding sinks, then stage 2 with the cascodes beside it
    nmos_groups = [
        [units("bias_n", "ibias", "ibias") + units("bias_m", "ibias", "nb2")
         + units("bias_mc", "vcn", "pbias", "nb2")
         + units("bias_m", "ibias", "vcp") + units("bias_cn", "vcn", "vcn")],
        draw.matched_chunks(units("sink", "ibias", "f1"), units("sink", "ibias", "f2"),
                            draw.common_centroid_slots),
        [units("stage2", "v1", "out")]
        + draw.matched_chunks(units("casc_n", "vcn", "d1", "f1"), units("casc_n", "vcn", "v1", "f2"),
                              draw.common_centroid_slots),
    ]

    # PMOS from the pair up: mirror and its cascodes, then bias, tail and stage 2 load
    pmos_groups = [
        draw.matched_chunks(units("mirror", "d1", "m1"), units("mirror", "d1", "m2"), draw.interdigitated_slots)
        + draw.matched_chunks(units("casc_p", "vcp", "d1", "m1"), units("casc_p", "vcp", "v1", "m2"),
                              draw.interdigitated_slots),
        [units("bias_p", "pbias", "pbias") + units("bias_cp", "vcp", "vcn") + units("bias_cp", "vcp", "vcp")]
        + singles(units("tail", "pbias", "tail")) + singles(units("load2", "pbias", "out")),
    ]

    # Rows and the pair's rings end level at the right; tap rails stand 300 nm out past each row end
    nmos_rows, pmos_rows = rows(nmos_groups), rows(pmos_groups)
    upper_pair, lower_pair = pair_rows(sizes, device, units)
    ring_width = lower_pair.width + 2 * (PAIR_MARGIN + PTAP_GAP)
    right = max([row.width for row in nmos_rows + pmos_rows] + [ring_width - 600])
    extent, y = draw.tapped_rows(canvas, nmos_rows, "ptap1", 0, trunks, right)
    pair_extent, y = draw_input_pair(canvas, upper_pair, lower_pair, trunks, y, right)
    extent += pair_extent
    pmos_extent, y = draw.tapped_rows(canvas, pmos_rows, "ntap1", y, trunks, right)
    extent += pmos_extent

    cap = draw.pcell(layout, "cmim", {"w": draw.um_text(sizes["cm"]["w"]), "l": draw.um_text(sizes["cm"]["l"])})
    resistor = draw.pcell(layout, "rppd", {"w": draw.um_text(sizes["rz"]["w"]), "l": draw.um_text(sizes["rz"]["l"]), "b": 0})
    trunks.place(extent.right + 2 * draw.TRUNK_SPACE, {"v1": resistor.bbox().width() + 2 * draw.PASSIVE_SPACE})
    trunks.route(canvas)
    draw_ota_passives(canvas, cap, resistor, trunks, y + draw.CHANNEL_MARGIN)
    trunks.draw(canvas, OTA_PORTS)
    return top


def pair_rows(sizes, device, units):
    """MP1 and MP2 common-centroid between end dummies: one row drawn upside down, so its drains
    meet the fold nodes in a channel below, or a cross-quad of two rows for an odd unit count."""
    pair_units = sizes["pair"]["units"]
    side_a = units("pair", "inn", "f1")
    side_b = units("pair", "inp", "f2")
    dummies = sizes["pair_dummy"]["units"]

    def dummy_run():
        return [draw.Slot(device["pair_dummy"], "vdd", "vdd", dummy=True) for _ in range(dummies)]

    if pair_units % 2 == 0:
        return None, draw.Row(dummy_run() + draw.common_centroid_slots(side_a, side_b) + dummy_run())
    # The lower row is the upper one's mirror image with sides swapped.
    upper = [side_a.pop() if index % 2 == 0 else side_b.pop() for index in range(pair_units)]
    lower = [side_b.pop() if index % 2 == 0 else side_a.pop() for index in range(pair_units)]
    return draw.Row(dummy_run() + upper + dummy_run()), draw.Row(dummy_run() + lower + dummy_run())


def draw_input_pair(canvas, upper_row, lower_row, trunks, y, right):
    """The pair's rows in an N-well ring inside a substrate ring, whose outer edge ends with the tap rails at right."""
    # Rings around the rows and their tail rail
    rail_low = -draw.RAIL_GAP - draw.RAIL_WIDTH
    rail_top = rail_low + draw.RAIL_WIDTH
    mirror_shift = 2 * rail_low + draw.RAIL_WIDTH
    content_top = upper_row.top if upper_row else rail_top
    content = pya.Box(-PAIR_MARGIN, mirror_shift - lower_row.top, lower_row.width + PAIR_MARGIN, content_top)
    nets = lower_row.nets()
    lower_channel = trunks.channel(nets, y, -1)
    y = lower_channel.edge + draw.RAIL_GAP
    origin_x = right + 300 - PTAP_GAP - content.right
    origin_y = y + PTAP_GAP - content.bottom
    content = content.moved(origin_x, origin_y)
    ntap_outer = content.enlarged(NTAP_GAP, NTAP_GAP)
    ptap_outer = content.enlarged(PTAP_GAP, PTAP_GAP)
    ntap_lower = draw.ring(canvas, "ntap1", ntap_outer)
    ptap_lower = draw.ring(canvas, "ptap1", ptap_outer)
    margin = draw.WELL_MARGIN
    canvas.box("NWell", ntap_outer.left - margin, ntap_outer.bottom - margin, ntap_outer.right + margin, ntap_outer.top + margin)

    # Rows, dummies tied out to the N-well ring
    reach = (ntap_outer.left + draw.RING_WIDTH // 2 - origin_x, ntap_outer.right - draw.RING_WIDTH // 2 - origin_x)
    mirrored = pya.Trans(pya.Trans.M0, origin_x, origin_y + mirror_shift)
    lower_row.draw(canvas, mirrored, rail_top, lower_channel, dummy_reach=reach)
    next_y = ptap_outer.top + draw.RING_SPACE + draw.WELL_MARGIN
    if upper_row:
        upper_channel = trunks.channel(upper_row.nets(), ptap_outer.top + draw.RAIL_GAP, 1)
        upper_row.draw(canvas, pya.Trans(origin_x, origin_y), rail_top, upper_channel, dummy_reach=reach)
        next_y = upper_channel.edge + upper_channel.extent() + draw.CHANNEL_MARGIN

    # Tail rail and ring exits
    active = [slot for slot in lower_row.slots if not slot.dummy]
    rail_left = origin_x + active[0].x
    rail_right = origin_x + active[-1].x + active[-1].device.width
    rail = canvas.box("Metal1", rail_left, origin_y + rail_low, rail_right, origin_y + rail_top)
    trunks.rail_exit(canvas, "tail", rail)
    trunks.rail_exit(canvas, "vdd", ntap_lower)
    trunks.rail_exit(canvas, "vss", ptap_lower)
    return ptap_outer, next_y


def draw_ota_passives(canvas, cap, resistor, trunks, y):
    """Zero resistor right of the v1 trunk, standing on the lowest v1 track; Miller capacitor above the rows.
    The resistor's far end climbs to the capacitor on Metal1, which nothing else uses among the trunks."""
    layout = canvas.layout
    plate = draw.layer_bbox(layout, cap, "Metal5")
    top_plate = draw.layer_bbox(layout, cap, "TopMetal1")
    ends = draw.merged_boxes(layout, resistor, "Metal1")
    margin = draw.VIA_MARGIN

    # Resistor, its v1 end on the track
    v1_channel = min((channel for channel in trunks.channels if "v1" in channel.nets),
                     key=lambda channel: channel.track_y("v1"))
    track = v1_channel.track_y("v1")
    v1_left, v1_right = trunks.places["v1"]
    resistor_left = v1_right + draw.PASSIVE_SPACE
    resistor_x = resistor_left - resistor.bbox().left
    resistor_y = track - ends[0].center().y
    canvas.place(resistor, pya.Trans(resistor_x, resistor_y))
    low_end, high_end = ends[0].moved(resistor_x, resistor_y), ends[-1].moved(resistor_x, resistor_y)
    canvas.cuts("Via1", low_end.left + 10, low_end.bottom + margin, low_end.right - 10, low_end.top - margin)
    canvas.box("Metal2", low_end.left, min(low_end.bottom, track - draw.TRACK // 2), low_end.right, max(low_end.top, track + draw.TRACK // 2))
    canvas.cuts("Via2", low_end.left + margin, track - draw.VIA // 2, low_end.right - margin, track + draw.VIA // 2)
    canvas.box("Metal3", v1_left, track - draw.TRACK // 2, low_end.right, track + draw.TRACK // 2)

    # Capacitor above the rows, its bottom plate strapped across to the out trunk
    cap_y = max(y, high_end.top + draw.PASSIVE_SPACE) - plate.bottom
    cap_x = resistor_left - draw.PASSIVE_SPACE - plate.right
    canvas.place(cap, pya.Trans(cap_x, cap_y))
    out_left, out_right = trunks.places["out"]
    strap_low, strap_high = cap_y + plate.bottom, cap_y + plate.bottom + 1200
    canvas.box("Metal5", cap_x + plate.right - 600, strap_low, out_right, strap_high)
    canvas.cuts("Via4", out_left + margin, strap_low + margin, out_right - margin, strap_high - margin)
    trunks.connect("out", strap_low, strap_high)

    # Far end (mid) up to the top plate
    centre_x = high_end.center().x
    centre_y = cap_y + plate.center().y
    canvas.box("Metal1", high_end.left, high_end.bottom, high_end.right, centre_y + 500)
    canvas.stack(centre_x - 500, centre_y - 500, centre_x + 500, centre_y + 500, "Metal1", "Metal5")
    canvas.box("TopVia1", centre_x - draw.TOPVIA // 2, centre_y - draw.TOPVIA // 2, centre_x + draw.TOPVIA // 2, centre_y + draw.TOPVIA // 2)
    strap = pya.Box(cap_x + top_plate.right - 1000, centre_y - 1000, centre_x + 1000, centre_y + 1000)
    if min(top_plate.width(), top_plate.height()) < draw.TOP_METAL_WIDTH:
        # The PCell's own top plate is under TM1.a on small capacitors, so the strap covers it whole.
        strap += top_plate.moved(cap_x, cap_y)
    canvas.box("TopMetal1", strap.left, strap.bottom, strap.right, strap.top)


CELLS = {"readout_ota": (draw_readout_ota, OTA_DEVICES, OTA_PASSIVES)}

draw.run(SCRIPT, CELLS, globals())
