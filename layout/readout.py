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


def ota_rows(sizes, device, net, bias):
    """The OTA's NMOS rows, the pair's two rows and its PMOS rows, with the cell's own bias when bias is set.
    net maps the OTA's pin names to the nets of the cell that holds it."""
    def units(role, gate, drain, source=None, count=None):
        names = [net.get(name, name) if name else name for name in (gate, drain, source)]
        return [draw.Slot(device[role], *names) for _ in range(count or sizes[role]["units"])]

    def singles(slots):
        return [[slot] for slot in slots]

    def rows(groups):
        return [row for group in groups for row in draw.split_rows(group)]

    # NMOS up to the pair: bias, folding sinks, then stage 2 with the cascodes beside it
    nmos_groups = [
        draw.matched_chunks(units("sink", "ibias", "f1"), units("sink", "ibias", "f2"),
                            draw.common_centroid_slots),
        [units("stage2", "v1", "out")]
        + draw.matched_chunks(units("casc_n", "vcn", "d1", "f1"), units("casc_n", "vcn", "v1", "f2"),
                              draw.common_centroid_slots),
    ]
    if bias:
        nmos_groups.insert(0, [units("bias_n", "ibias", "ibias") + units("bias_m", "ibias", "nb2")
                               + units("bias_mc", "vcn", "pbias", "nb2")
                               + units("bias_m", "ibias", "vcp") + units("bias_cn", "vcn", "vcn")])

    # PMOS from the pair up: mirror and its cascodes, then bias, tail and stage 2 load
    loads = singles(units("tail", "pbias", "tail")) + singles(units("load2", "pbias", "out"))
    if bias:
        loads.insert(0, units("bias_p", "pbias", "pbias") + units("bias_cp", "vcp", "vcn") + units("bias_cp", "vcp", "vcp"))
    pmos_groups = [
        draw.matched_chunks(units("mirror", "d1", "m1"), units("mirror", "d1", "m2"), draw.interdigitated_slots)
        + draw.matched_chunks(units("casc_p", "vcp", "d1", "m1"), units("casc_p", "vcp", "v1", "m2"),
                              draw.interdigitated_slots),
        loads,
    ]
    upper_pair, lower_pair = pair_rows(sizes, device, units)
    return rows(nmos_groups), upper_pair, lower_pair, rows(pmos_groups)


def draw_ota_rows(canvas, trunks, nmos_rows, upper_pair, lower_pair, pmos_rows, right):
    """NMOS rows, the pair in its rings and the PMOS rows, stacked up from 0 and ending at right."""
    extent, y = draw.tapped_rows(canvas, nmos_rows, "ptap1", 0, trunks, right)
    pair_extent, y = draw_input_pair(canvas, upper_pair, lower_pair, trunks, y, right)
    extent += pair_extent
    pmos_extent, y = draw.tapped_rows(canvas, pmos_rows, "ntap1", y, trunks, right)
    return extent + pmos_extent, y


def rows_right(rows, lower_pair):
    """Where every row and the pair's rings end."""
    ring_width = lower_pair.width + 2 * (PAIR_MARGIN + PTAP_GAP)
    return max([row.width for row in rows] + [ring_width - 600])


def ota_devices(layout, sizes, roles):
    return {role: draw.Transistor(layout, sizes[role]) for role in roles}


def draw_readout_ota(layout, sizes):
    top = layout.create_cell("readout_ota")
    canvas = draw.Canvas(layout, top)
    device = ota_devices(layout, sizes, OTA_DEVICES)
    trunks = draw.Trunks(OTA_TRUNKS, OTA_QUIET, OTA_TRACKS)
    nmos_rows, upper_pair, lower_pair, pmos_rows = ota_rows(sizes, device, {}, bias=True)
    right = rows_right(nmos_rows + pmos_rows, lower_pair)
    extent, y = draw_ota_rows(canvas, trunks, nmos_rows, upper_pair, lower_pair, pmos_rows, right)

    cap, resistor = miller_passives(layout, sizes)
    trunks.place(extent.right + 2 * draw.TRUNK_SPACE, {"v1": resistor.bbox().width() + 2 * draw.PASSIVE_SPACE})
    trunks.route(canvas)
    draw_ota_passives(canvas, cap, resistor, trunks, y + draw.CHANNEL_MARGIN)
    trunks.draw(canvas, OTA_PORTS)
    return top


def miller_passives(layout, sizes):
    cap = draw.pcell(layout, "cmim", {"w": draw.um_text(sizes["cm"]["w"]), "l": draw.um_text(sizes["cm"]["l"])})
    resistor = draw.pcell(layout, "rppd", {"w": draw.um_text(sizes["rz"]["w"]), "l": draw.um_text(sizes["rz"]["l"]), "b": 0})
    return cap, resistor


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


def draw_ota_passives(canvas, cap, resistor, trunks, y, out="out"):
    """Zero resistor right of the v1 trunk, standing on the lowest v1 track; Miller capacitor above the rows.
    The resistor's far end climbs to the capacitor on Metal1, which nothing else uses among the trunks.
    Returns the capacitor's right edge and the top of its bottom plate."""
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
    out_left, out_right = trunks.places[out]
    strap_low, strap_high = cap_y + plate.bottom, cap_y + plate.bottom + 1200
    canvas.box("Metal5", cap_x + plate.right - 600, strap_low, out_right, strap_high)
    canvas.cuts("Via4", out_left + margin, strap_low + margin, out_right - margin, strap_high - margin)
    trunks.connect(out, strap_low, strap_high)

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
    return cap_x + plate.right, cap_y + plate.top


# Channel: the OTA on the shared bias, its capacitors, switches and phase drivers
CHANNEL_OTA_NETS = {"inn": "in", "inp": "vref", "out": "ota", "ibias": "nbias"}
SWITCH_DEVICES = {
    "reset": "sg13_lv_nmos",
    "reset_dummy": "sg13_lv_nmos",
    "clamp": "sg13_lv_nmos",
    "clamp_dummy": "sg13_lv_nmos",
    "sample": "sg13_lv_nmos",
    "inv_n": "sg13_lv_nmos",
    "inv_p": "sg13_lv_pmos",
}
CHANNEL_DEVICES = {**{role: model for role, model in OTA_DEVICES.items() if not role.startswith("bias_")},
                   **SWITCH_DEVICES}
CHANNEL_PASSIVES = {**OTA_PASSIVES, "cf": "cap_cmim", "cc": "cap_cmim", "ch": "cap_cmim"}
CHANNEL_PORTS = ["in", "out", "vref", "vdc", "rst", "clamp", "sample", "nbias", "pbias", "vcn", "vcp", "vdd", "vss"]
PHASES = ["rst", "clamp", "sample"]
CHANNEL_QUIET = OTA_QUIET + ["in", "x", "out"]
# vdc, steady while out holds, stands between node x and the output, so that x's next swing
# does not reach the held value.
CHANNEL_TRUNKS = (OTA_QUIET + ["in", "vref", "m1", "m2", "tail", "ota", "x", "vdc", "out", "nbias", "vcn", "vcp", "pbias"]
                  + [phase + "_on" for phase in PHASES] + [phase + "_b" for phase in PHASES] + PHASES + ["vss", "vdd"])
# The virtual ground's track lies next to the row, the OTA output's beyond the phases, away from it.
CHANNEL_TRACKS = (["v1", "vcn", "vcp", "d1", "m1", "m2", "f1", "vref", "nbias", "f2", "in"]
                  + [name for phase in PHASES for name in (phase, phase + "_b", phase + "_on")]
                  + ["ota", "tail", "pbias", "x", "vdc", "out", "vss", "vdd"])


# The top plates of Cc and Ch face each other across this gap; at 1.5 um their edges
# coupled x into the held output.
HOLD_SPACE = 10000


def switch_rows(sizes, device):
    """Phase drivers in a PMOS row; their NMOS halves and the switches in an NMOS row, the
    switches on node x at the right, nearest their trunks."""
    def slot(role, gate, drain, source=None):
        return draw.Slot(device[role], gate, drain, source)

    drivers_p, drivers_n = [], []
    for phase in PHASES:
        for gate, drain in ((phase, phase + "_b"), (phase + "_b", phase + "_on")):
            drivers_p.append(slot("inv_p", gate, drain))
            drivers_n.append(slot("inv_n", gate, drain))
    switches = [slot("reset", "rst_on", "ota", "in"), slot("reset_dummy", "rst_b", "in", "in"),
                slot("clamp", "clamp_on", "vdc", "x"), slot("clamp_dummy", "clamp_b", "x", "x"),
                slot("sample", "sample_on", "out", "x")]
    return draw.Row(drivers_p), draw.Row(drivers_n + switches)


def cap_cell(layout, sizes, name):
    return draw.pcell(layout, "cmim", {"w": draw.um_text(sizes[name]["w"]), "l": draw.um_text(sizes[name]["l"])})


def draw_cap(canvas, trunks, cap, right, y, top_net, bottom_net):
    """A MIM capacitor with its right edge at right and its bottom plate's lower edge at y.
    The bottom plate runs out on Metal5 along its lower edge to its trunk; the top plate on
    TopMetal1 along its upper part to a TopVia1 over its trunk. Returns the plate's top."""
    layout = canvas.layout
    plate = draw.layer_bbox(layout, cap, "Metal5")
    top_plate = draw.layer_bbox(layout, cap, "TopMetal1")
    margin = draw.VIA_MARGIN
    cap_x, cap_y = right - plate.right, y - plate.bottom
    canvas.place(cap, pya.Trans(cap_x, cap_y))

    # Bottom plate
    left, trunk_right = trunks.places[bottom_net]
    low, high = y, y + 1200
    canvas.box("Metal5", cap_x + plate.right - 600, low, trunk_right, high)
    canvas.cuts("Via4", left + margin, low + margin, trunk_right - margin, high - margin)
    trunks.connect(bottom_net, low, high)

    # Top plate
    left, trunk_right = trunks.places[top_net]
    centre_x = (left + trunk_right) // 2
    centre_y = cap_y + top_plate.top - 1000
    pad = pya.Box(centre_x - 500, centre_y - 500, centre_x + 500, centre_y + 500)
    canvas.box("Metal5", pad.left, pad.bottom, pad.right, pad.top)
    canvas.cuts("Via4", left + margin, pad.bottom + margin, trunk_right - margin, pad.top - margin)
    canvas.box("TopVia1", centre_x - draw.TOPVIA // 2, centre_y - draw.TOPVIA // 2, centre_x + draw.TOPVIA // 2, centre_y + draw.TOPVIA // 2)
    strap = pya.Box(cap_x + top_plate.right - 1000, centre_y - 1000, centre_x + 1000, centre_y + 1000)
    if min(top_plate.width(), top_plate.height()) < draw.TOP_METAL_WIDTH:
        strap += top_plate.moved(cap_x, cap_y)
    canvas.box("TopMetal1", strap.left, strap.bottom, strap.right, strap.top)
    trunks.connect(top_net, pad.bottom, pad.top)
    return cap_y + plate.top


def draw_channel(layout, sizes, name, ports):
    """One channel in its own cell; returns the cell and its trunks."""
    top = layout.create_cell(name)
    canvas = draw.Canvas(layout, top)
    device = ota_devices(layout, sizes, CHANNEL_DEVICES)
    trunks = draw.Trunks(CHANNEL_TRUNKS, CHANNEL_QUIET, CHANNEL_TRACKS)
    nmos_rows, upper_pair, lower_pair, pmos_rows = ota_rows(sizes, device, CHANNEL_OTA_NETS, bias=False)
    drivers, switches = switch_rows(sizes, device)
    right = rows_right(nmos_rows + pmos_rows + [drivers, switches], lower_pair)
    extent, y = draw_ota_rows(canvas, trunks, nmos_rows, upper_pair, lower_pair, pmos_rows, right)

    cap, resistor = miller_passives(layout, sizes)
    trunks.place(extent.right + 2 * draw.TRUNK_SPACE, {"v1": resistor.bbox().width() + 2 * draw.PASSIVE_SPACE})
    cap_right, y = draw_ota_passives(canvas, cap, resistor, trunks, y + draw.CHANNEL_MARGIN, out="ota")

    # Cf under the switches; Cc just over them, so node x stays short, and Ch over Cc
    y = draw_cap(canvas, trunks, cap_cell(layout, sizes, "cf"), cap_right, y + draw.PASSIVE_SPACE, "in", "ota")
    _, y = draw.tapped_rows(canvas, [drivers], "ntap1", y + draw.PASSIVE_SPACE, trunks, right)
    _, y = draw.tapped_rows(canvas, [switches], "ptap1", y, trunks, right)
    y = draw_cap(canvas, trunks, cap_cell(layout, sizes, "cc"), cap_right, y + draw.PASSIVE_SPACE, "x", "ota")
    draw_cap(canvas, trunks, cap_cell(layout, sizes, "ch"), cap_right, y + HOLD_SPACE, "out", "vss")

    trunks.route(canvas)
    trunks.draw(canvas, ports)
    return top, trunks


def draw_readout_channel(layout, sizes):
    return draw_channel(layout, sizes, "readout_channel", CHANNEL_PORTS)[0]


# Readout: two mirrored channels around the shared bias, joined by Metal5 buses below them
BIAS_DEVICES = {role: model for role, model in OTA_DEVICES.items() if role.startswith("bias_")}
READOUT_DEVICES = {**CHANNEL_DEVICES, **BIAS_DEVICES}
BIAS_TRUNKS = ["ibias", "nb2", "vcn", "vcp", "pbias", "vss", "vdd"]
CHANNEL_SHARED = {"nbias": "ibias", "vref": "vref", "vdc": "vdc", "rst": "rst", "clamp": "clamp", "sample": "sample",
                  "pbias": "pbias", "vcn": "vcn", "vcp": "vcp", "vss": "vss", "vdd": "vdd"}
BUSES = ["vref", "vdc", "ibias", "vcn", "vcp", "pbias", "rst", "clamp", "sample", "vss", "vdd"]
BLOCK_SPACE = 4000
BUS_WIDTH = 1000
BUS_SPACE = 1000
BUS_MARGIN = 2000


def draw_bias(layout, sizes):
    """The shared bias in its own cell: the reference, pbias_units copies of the pbias branch, and the cascode lines."""
    top = layout.create_cell("readout_bias")
    canvas = draw.Canvas(layout, top)
    device = ota_devices(layout, sizes, BIAS_DEVICES)
    trunks = draw.Trunks(BIAS_TRUNKS)
    if "pbias_units" not in sizes:
        raise draw.BadInput("no pbias_units in the sizes: the shared bias needs the channel's sizes file")
    copies = sizes["pbias_units"]

    def units(role, gate, drain, source=None, count=1):
        return [draw.Slot(device[role], gate, drain, source) for _ in range(count)]

    nmos = (units("bias_n", "ibias", "ibias") + units("bias_m", "ibias", "nb2", count=copies)
            + units("bias_m", "ibias", "vcp") + units("bias_mc", "vcn", "pbias", "nb2", count=copies)
            + units("bias_cn", "vcn", "vcn"))
    pmos = units("bias_p", "pbias", "pbias", count=copies) + units("bias_cp", "vcp", "vcn") + units("bias_cp", "vcp", "vcp")
    nmos_rows, pmos_rows = draw.split_rows([[slot] for slot in nmos]), draw.split_rows([[slot] for slot in pmos])
    right = max(row.width for row in nmos_rows + pmos_rows)
    extent, y = draw.tapped_rows(canvas, nmos_rows, "ptap1", 0, trunks, right)
    pmos_extent, y = draw.tapped_rows(canvas, pmos_rows, "ntap1", y, trunks, right)
    trunks.place((extent + pmos_extent).right + 2 * draw.TRUNK_SPACE)
    trunks.route(canvas)
    trunks.draw(canvas, [])
    return top, trunks


def trunk_span(trunks, net):
    spans = trunks.spans[net]
    return min(span[0] for span in spans), max(span[1] for span in spans)


def draw_readout(layout, sizes):
    top = layout.create_cell("readout")
    canvas = draw.Canvas(layout, top)
    channel, channel_trunks = draw_channel(layout, sizes, "readout_channel", [])
    bias, bias_trunks = draw_bias(layout, sizes)
    channel_box, bias_box = channel.bbox(), bias.bbox()

    # Channel 1, the bias, then channel 2 mirrored, bottoms level
    bias_x = channel_box.right + BLOCK_SPACE - bias_box.left
    second_x = bias_x + bias_box.right + BLOCK_SPACE + channel_box.right
    blocks = [
        (channel, channel_trunks, pya.Trans(0, 0), {**CHANNEL_SHARED, "in": "in1", "out": "out1"}),
        (bias, bias_trunks, pya.Trans(bias_x, 0), {net: net for net in BIAS_TRUNKS if net != "nb2"}),
        (channel, channel_trunks, pya.Trans(pya.Trans.M90, second_x, 0), {**CHANNEL_SHARED, "in": "in2", "out": "out2"}),
    ]
    for cell, _, trans, _ in blocks:
        canvas.place(cell, trans)
    bottom = min(channel_box.bottom, bias_box.bottom)
    margin = draw.VIA_MARGIN

    # Each shared net's trunks run down to its bus
    reach = {}
    for _, trunks, trans, nets in blocks:
        for inner, net in nets.items():
            if net not in BUSES:
                continue
            left, right = trunks.places[inner]
            low, _ = trunk_span(trunks, inner)
            box = pya.Box(left, bottom, right, low).transformed(trans)
            reach.setdefault(net, []).append(box)
    y = bottom - BUS_MARGIN
    for net in BUSES:
        width = draw.POWER_TRUNK if net in draw.POWER else BUS_WIDTH
        low, high = y - width, y
        columns = reach[net]
        for column in columns:
            canvas.box("Metal4", column.left, low, column.right, column.top)
            middle = (low + high) // 2
            canvas.cuts("Via4", column.left + margin, middle - draw.VIA // 2, column.right - margin, middle + draw.VIA // 2)
        left = min(column.left for column in columns)
        right = max(column.right for column in columns)
        bus = canvas.box("Metal5", left, low, right, high)
        canvas.label("Metal5", net, pya.Box(left, low, left + 2000, high))
        y = low - BUS_SPACE

    # Each channel's own ports, labelled over its trunks
    for _, trunks, trans, nets in (blocks[0], blocks[2]):
        for inner in ("in", "out"):
            left, right = trunks.places[inner]
            low, high = trunk_span(trunks, inner)
            centre = draw.snap((low + high) / 2)
            box = pya.Box(left, centre - 400, right, centre + 400).transformed(trans)
            canvas.box("Metal4", box.left, box.bottom, box.right, box.top)
            canvas.label("Metal4", nets[inner], box)
    return top


CELLS = {"readout_ota": (draw_readout_ota, OTA_DEVICES, OTA_PASSIVES),
         "readout_channel": (draw_readout_channel, CHANNEL_DEVICES, CHANNEL_PASSIVES),
         "readout": (draw_readout, READOUT_DEVICES, CHANNEL_PASSIVES)}

draw.run(SCRIPT, CELLS, globals())
