import sys
from pathlib import Path

import gdstk

# DEVICE SIZES (um), as in spice/*.spice
SIZES = {
    "passive_amp": {
        "XMvar": (4, 2),
        "XCp": (3.25, 3.25),
        "XMinv": (1, 0.15),
        "XMdep": (1, 0.15),
    },
    "cds_stage": {
        "XCc": (6.92, 6.92),
        "XCx": (3.04, 3.04),
        "XMcl": (0.42, 0.15),
        "XMf": (10, 0.5),
        "XMen": (2, 0.15),
        "XMs": (1, 2),          # XMs1 to XMs5
        "XMd": (0.42, 2),       # XMd1 to XMd5
        "XMsa": (2, 1.5),
    },
    "memory_bank": {
        "XMwf": (16, 0.15),     # two fingers of 8
        "XMen": (2, 0.15),
        "XMs": (1, 2),          # XMs1 to XMs4
        "XMwr": (2, 0.15),
        "XMbr": (1, 0.15),
        "XMc": (0.42, 0.5),     # XMc0 to XMc15 and the dummies
        "XCc": (3.01, 3.01),    # XCc0 to XCc15 and the dummies
        "XMrf": (12, 0.15),     # two fingers of 6
        "XMce": (2, 0.15),
    },
    "pixel_core": {
        "XMtx": (0.6, 0.5),
        "XMrst": (0.42, 0.35),
        "XMdum": (0.42, 0.15),
        "XMip": (0.42, 0.15),
        "XMin": (0.42, 0.15),
        "XMsf": (5, 0.5),       # two fingers of 2.5
        "XCsf": (2.3, 2.3),
        "XMen": (2, 0.15),
        "XMs": (1, 2),          # XMs1 to XMs5
        "XMd": (0.42, 2),       # XMd1 to XMd5
    },
}

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = {"li": ("mcon", 0.17), "m1": ("via", 0.15), "m2": ("via2", 0.2), "m3": ("via3", 0.2)}
PAD = {"li": 0.33, "m1": 0.32, "m2": 0.37, "m3": 0.5, "m4": 0.5}  # met3 and met4 pads meet the minimum area
WIRE = {"m1": 0.32, "m2": 0.37, "m3": 0.5, "m4": 0.5}

SD = 0.36            # source and drain length beside the gate
CONTACT_PITCH = 0.36


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))


def hwire(cell, layer, x0, x1, y, width=None):
    half = (width or WIRE[layer]) / 2
    x0, x1 = sorted((x0, x1))
    rect(cell, layer, x0 - half, y - half, x1 + half, y + half)


def vwire(cell, layer, x, y0, y1, width=None):
    half = (width or WIRE[layer]) / 2
    y0, y1 = sorted((y0, y1))
    rect(cell, layer, x - half, y0 - half, x + half, y1 + half)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


def via(cell, x, y, bottom, top):
    levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
    for layer in levels[:-1]:
        cut, size = CUTS[layer]
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    for layer in levels:
        rect(cell, layer, x - PAD[layer] / 2, y - PAD[layer] / 2, x + PAD[layer] / 2, y + PAD[layer] / 2)


def contact_rows(length, pitch=CONTACT_PITCH, margin=0.07):
    count = max(1, int((length - 2 * margin - 0.17) / pitch) + 1)
    start = (length - (count - 1) * pitch) / 2
    return [start + i * pitch for i in range(count)]


def contact_column(cell, x, y0, length):
    """licon and mcon in one column along a source, drain or tap, under li and a met1 strip."""
    rows = contact_rows(length)
    for row in rows:
        rect(cell, "licon", x - 0.085, y0 + row - 0.085, x + 0.085, y0 + row + 0.085)
        rect(cell, "mcon", x - 0.085, y0 + row - 0.085, x + 0.085, y0 + row + 0.085)
    low, high = y0 + rows[0] - 0.085, y0 + rows[-1] + 0.085
    rect(cell, "li", x - 0.085, low - 0.1, x + 0.085, high + 0.1)
    rect(cell, "m1", x - 0.115, low - 0.06, x + 0.115, high + 0.06)
    return low - 0.06, high + 0.06


def active(cell, kind, x, y, length, w):
    """Diffusion with its implant, and an n-well around a pfet's."""
    rect(cell, "diff", x, y, x + length, y + w)
    rect(cell, "nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + length + 0.125, y + w + 0.125)
    if kind == "p":
        rect(cell, "nwell", x - 0.2, y - 0.2, x + length + 0.2, y + w + 0.2)


def poly_contact(cell, centre, contact_y):
    """licon on a poly pad, with npc, li, mcon and a met1 landing."""
    rect(cell, "licon", centre - 0.085, contact_y - 0.085, centre + 0.085, contact_y + 0.085)
    rect(cell, "npc", centre - 0.19, contact_y - 0.19, centre + 0.19, contact_y + 0.19)
    rect(cell, "li", centre - 0.125, contact_y - 0.165, centre + 0.125, contact_y + 0.165)
    rect(cell, "mcon", centre - 0.085, contact_y - 0.085, centre + 0.085, contact_y + 0.085)
    rect(cell, "m1", centre - 0.145, contact_y - 0.175, centre + 0.145, contact_y + 0.175)


def mos(cell, kind, x, y, w, l, gate="top"):
    """One finger with its lower left diffusion corner at (x, y), source on the left.

    Returns the met1 columns of source and drain (x, bottom, top), the gate pad centre and
    the diffusion box. The poly contact sits 0.2 off the diffusion, which keeps it 0.235
    from p+ diffusion (licon.9 with psdm.5a in Magic).
    """
    length = 2 * SD + l
    active(cell, kind, x, y, length, w)

    source_x, drain_x = x + 0.165, x + length - 0.165
    low, high = contact_column(cell, source_x, y, w)
    contact_column(cell, drain_x, y, w)

    # gate and its poly contact
    centre = x + SD + l / 2
    pad = max(l, 0.33)
    sign = 1 if gate == "top" else -1
    edge = y + w if gate == "top" else y
    pad_near, pad_far = edge + sign * 0.2, edge + sign * 0.53
    rect(cell, "poly", x + SD, y - 0.13, x + SD + l, y + w + 0.13)
    rect(cell, "poly", x + SD, edge, x + SD + l, pad_near)
    rect(cell, "poly", centre - pad / 2, pad_near, centre + pad / 2, pad_far)
    contact_y = (pad_near + pad_far) / 2
    poly_contact(cell, centre, contact_y)
    return {"s": (source_x, low, high), "d": (drain_x, low, high), "g": (centre, contact_y),
            "box": (x, y, x + length, y + w)}


def fingers(cell, kind, x, y, w, l, count, drain_contacts=None):
    """count gates of width w side by side with their lower left diffusion corner at (x, y),
    sharing source and drain columns, source at the left end. Returns the source and drain
    columns as lists, the gate pad centre and the diffusion box.

    drain_contacts, a length from the bottom, keeps the drain contacts off the rest of the
    column, where their li and met1 would couple to the gates beside them.
    """
    pitch = l + 0.39
    length = 0.33 + count * pitch
    active(cell, kind, x, y, length, w)

    columns = []
    for index in range(count + 1):
        centre = x + 0.165 + index * pitch
        span = drain_contacts if index % 2 and drain_contacts else w
        columns.append((centre, *contact_column(cell, centre, y, span)))

    # gates joined by a poly bar above the diffusion, one contact in its middle
    bar_low, bar_high = y + w + 0.3, y + w + 0.63
    for index in range(count):
        left = columns[index][0] + 0.195
        rect(cell, "poly", left, y - 0.13, left + l, bar_low)
    rect(cell, "poly", columns[0][0] + 0.195, bar_low, columns[-1][0] - 0.195, bar_high)
    centre, contact_y = (columns[0][0] + columns[-1][0]) / 2, (bar_low + bar_high) / 2
    poly_contact(cell, centre, contact_y)
    return {"s": columns[0::2], "d": columns[1::2], "g": (centre, contact_y), "box": (x, y, x + length, y + w)}


def tap(cell, kind, x, y, w, h):
    """Substrate (p) or well (n) tap with its lower left corner at (x, y), met1 on top."""
    rect(cell, "tap", x, y, x + w, y + h)
    rect(cell, "psdm" if kind == "p" else "nsdm", x - 0.125, y - 0.125, x + w + 0.125, y + h + 0.125)
    columns = contact_rows(w)
    for column in columns:
        contact_column(cell, x + column, y, h)
    if len(columns) > 1:
        rect(cell, "m1", x + columns[0] - 0.115, y + h / 2 - 0.115, x + columns[-1] + 0.115, y + h / 2 + 0.115)
    return x + w / 2, y + h / 2


def mim(cell, x, y, w, l, bottom_side="left", top_side="right"):
    """MIM with its capm lower left corner at (x, y), met3 bottom plate and met4 top plate.

    The bottom plate reaches 0.9 out on one side for a via2 landing, because via2 may not sit
    under capm. With bottom_side None it has no landing and other met3 must join it.
    The top plate is contacted by a short via3 row at one edge only. Magic counts met4 over
    capm as wiring capacitance on top of the device, so that met4 is kept small.
    Returns the met4 contact centre and the met2 landing.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    grow = {"left": (0.9, 0.14, 0.14, 0.14), "right": (0.14, 0.14, 0.9, 0.14),
            "bottom": (0.14, 0.9, 0.14, 0.14), "top": (0.14, 0.14, 0.14, 0.9),
            None: (0.14, 0.14, 0.14, 0.14)}[bottom_side]
    rect(cell, "m3", x - grow[0], y - grow[1], x + w + grow[2], y + l + grow[3])
    landing = {"left": (x - 0.5, y + l / 2), "right": (x + w + 0.5, y + l / 2),
               "bottom": (x + w / 2, y - 0.5), "top": (x + w / 2, y + l + 0.5), None: None}[bottom_side]
    if landing:
        rect(cell, "via2", landing[0] - 0.1, landing[1] - 0.1, landing[0] + 0.1, landing[1] + 0.1)
        rect(cell, "m2", landing[0] - 0.185, landing[1] - 0.185, landing[0] + 0.185, landing[1] + 0.185)

    vertical = top_side in ("left", "right")
    span = l if vertical else w
    count = min(3, len(contact_rows(span, 0.4, 0.3)))
    offsets = [(span - (count - 1) * 0.4) / 2 + i * 0.4 for i in range(count)]
    inset = 0.3
    edge = {"left": x + inset, "right": x + w - inset, "bottom": y + inset, "top": y + l - inset}[top_side]
    for offset in offsets:
        cx, cy = (edge, y + offset) if vertical else (x + offset, edge)
        rect(cell, "via3", cx - 0.1, cy - 0.1, cx + 0.1, cy + 0.1)
    low, high = offsets[0] - 0.165, offsets[-1] + 0.165
    if vertical:
        rect(cell, "m4", edge - 0.165, y + low, edge + 0.165, y + high)
        return (edge, y + span / 2), landing
    rect(cell, "m4", x + low, edge - 0.165, x + high, edge + 0.165)
    return (x + span / 2, edge), landing


def down(cell, terminal, y_track, top="m2"):
    """Source or drain column on met1 to a track below (or above) it."""
    x, low, high = terminal
    vwire(cell, "m1", x, y_track, low if y_track < low else high)
    via(cell, x, y_track, "m1", top)


def up(cell, gate, y_track, top="m2"):
    x, y = gate
    vwire(cell, "m1", x, y, y_track)
    via(cell, x, y_track, "m1", top)


# PASSIVE AMPLIFIER
def sink(cell, x, row, size, count):
    """Switched follower sink: a substrate tap, the bias_en switch XMen and count unit sinks XMs
    side by side, and a second tap."""
    latchup = tap(cell, "p", x, row, 0.5, 1.0)
    enable = mos(cell, "n", x + 1.2, row, *size["XMen"])
    x = enable["box"][2] + 0.7
    units = []
    for _ in range(count):
        units.append(mos(cell, "n", x, row, *size["XMs"]))
        x = units[-1]["box"][2] + 0.7
    ground = tap(cell, "p", x, row, 0.5, 1.0)
    return latchup, enable, units, ground


def degenerated_sink(cell, x, row, size, count):
    """As sink, with each unit followed by its degeneration XMd, gate pad below, and the unit's
    right column joined to the degeneration's left one on met1. A third tap after the second
    pair keeps every diffusion within 15 um of one (LU.2)."""
    latchup = tap(cell, "p", x, row, 0.5, 1.0)
    enable = mos(cell, "n", x + 1.2, row, *size["XMen"])
    x = enable["box"][2] + 0.7
    units, degenerations, middle = [], [], None
    for index in range(count):
        if index == 2:
            middle = tap(cell, "p", x, row, 0.5, 1.0)
            x += 1.2
        unit = mos(cell, "n", x, row, *size["XMs"])
        degeneration = mos(cell, "n", unit["box"][2] + 0.7, row, *size["XMd"], gate="bottom")
        hwire(cell, "m1", unit["d"][0], degeneration["s"][0], degeneration["s"][1] + 0.145)
        units.append(unit)
        degenerations.append(degeneration)
        x = degeneration["box"][2] + 0.7
    ground = tap(cell, "p", x, row, 0.5, 1.0)
    return latchup, enable, units, degenerations, middle, ground


def passive_amp():
    size = SIZES["passive_amp"]
    cell = gdstk.Cell("passive_amp")
    gnd_y, sd_y, vdd_y = -0.9, -1.5, -2.1
    inv_y = max(size[name][0] for name in ("XMinv", "XMvar", "XMdep")) + 1.0
    dep_y = inv_y + 0.6

    # devices, the MIM clear of the via stack on the varactor gate
    ground = tap(cell, "p", 0, 0, 0.5, 1.0)
    inv = mos(cell, "n", 1.5, 0, *size["XMinv"])
    var = mos(cell, "n", inv["box"][2] + 1.0, 0, *size["XMvar"])
    cap_w, cap_l = size["XCp"]
    cap_x = max(var["box"][2] + 1.3, var["g"][0] + 1.75)
    plate, landing = mim(cell, cap_x, 0, cap_w, cap_l, "bottom", "left")
    dep = mos(cell, "p", cap_x + cap_w + 1.55, 0, *size["XMdep"])
    well = tap(cell, "n", dep["box"][2] + 0.63, 0, 0.5, 1.0)
    rect(cell, "nwell", dep["box"][0] - 0.2, -0.2, well[0] + 0.45, max(dep["box"][3], 1.0) + 0.2)

    # gnd
    vwire(cell, "m1", ground[0], ground[1], gnd_y)
    via(cell, ground[0], gnd_y, "m1", "m2")
    down(cell, inv["s"], gnd_y)
    vwire(cell, "m2", landing[0], landing[1], gnd_y)
    hwire(cell, "m2", ground[0], landing[0], gnd_y)

    # sd
    for terminal in (inv["d"], var["s"], var["d"], dep["s"]):
        down(cell, terminal, sd_y)
    hwire(cell, "m2", inv["d"][0], dep["s"][0], sd_y)

    # vdd
    down(cell, dep["d"], vdd_y)
    vwire(cell, "m1", well[0], well[1], vdd_y)
    via(cell, well[0], vdd_y, "m1", "m2")
    hwire(cell, "m2", dep["d"][0], well[0] + 1, vdd_y)

    # g, straight up from the gate pad to the top plate
    via(cell, *var["g"], "m1", "m4")
    hwire(cell, "m4", var["g"][0], plate[0], var["g"][1])
    vwire(cell, "m4", plate[0], var["g"][1], plate[1])

    # controls
    up(cell, inv["g"], inv_y)
    hwire(cell, "m2", inv["g"][0] - 1, inv["g"][0], inv_y)
    up(cell, dep["g"], dep_y)
    hwire(cell, "m2", dep["g"][0], dep["g"][0] + 1, dep_y)

    for name, x, y in (("gnd", ground[0], gnd_y), ("vdd", well[0] + 1, vdd_y), ("g", var["g"][0], var["g"][1]),
                       ("inv", inv["g"][0] - 1, inv_y), ("dep_n", dep["g"][0] + 1, dep_y)):
        label(cell, "m4" if name == "g" else "m2", name, x, y)
    return cell


def length(size):
    return 2 * SD + size[1]


def deep_well(cell, x0, y0, x1, y1, hole):
    """Deep n-well from (x0, y0) to (x1, y1) with the n-well ring that ties it.

    hole is the p-well opening (x0, y0, x1, y1). The ring must cover 0.4 outside the deep
    n-well and 1.03 inside it, so the hole keeps 1.03 from every deep n-well edge.
    """
    rect(cell, "dnwell", x0, y0, x1, y1)
    hx0, hy0, hx1, hy1 = hole
    rect(cell, "nwell", x0 - 0.4, y0 - 0.4, x1 + 0.4, hy0)
    rect(cell, "nwell", x0 - 0.4, hy1, x1 + 0.4, y1 + 0.4)
    rect(cell, "nwell", x0 - 0.4, hy0, hx0, hy1)
    rect(cell, "nwell", hx1, hy0, x1 + 0.4, hy1)


# CDS STAGE
def cds_stage():
    size = SIZES["cds_stage"]
    cell = gdstk.Cell("cds_stage")
    row = 1.63
    fo_y, vdd_y, out_y, sink_y, gnd_y = -1.0, -1.6, -2.2, -2.8, -3.4
    vbs_y = row + max(size["XMen"][0], size["XMs"][0]) + 0.7
    enable_y = vbs_y + 0.6

    # follower and sample switch in their own p-well, clamp in the ring above them
    body = tap(cell, "p", 1.53, row, 0.5, 1.0)
    sample = mos(cell, "n", 2.6, row, *size["XMsa"])
    follower = mos(cell, "n", sample["box"][2] + 0.7, row, *size["XMf"])
    x_node = follower["g"]
    hole = (1.03, 1.03, follower["box"][2] + 0.6, x_node[1] + 0.5)
    clamp = mos(cell, "p", x_node[0] - length(size["XMcl"]) + 0.165, hole[3] + 0.5, *size["XMcl"])
    well_top = hole[3] + max(2.1, size["XMcl"][0] + 1.6)
    deep_well(cell, 0, 0, hole[2] + 1.03, well_top, hole)
    ring = tap(cell, "n", 0.3, 0.25, 0.6, 0.5)
    upper = tap(cell, "n", 0.3, well_top - 0.75, 0.6, 0.5)     # keeps the clamp within 15 um of a well tap
    vwire(cell, "m1", ring[0], ring[1], upper[1])
    vpre_y = well_top + 0.8
    clamp_y, sample_y = vpre_y + 0.6, vpre_y + 1.2

    # sink
    latchup, enable, units, degenerations, middle, ground = degenerated_sink(cell, hole[2] + 1.03 + 1.0, row, size, 5)

    # capacitors, both top plates on X
    coupling_w, coupling_l = size["XCc"]
    divider_w, divider_l = size["XCx"]
    coupling_x = x_node[0] + 1.89
    coupling_top, coupling_bottom = mim(cell, coupling_x, x_node[1] - coupling_l / 2, coupling_w, coupling_l,
                                        "top", "left")
    divider_x = coupling_x + coupling_w + 1.48
    divider_top, divider_bottom = mim(cell, divider_x, x_node[1] - divider_l / 2, divider_w, divider_l,
                                      "right", "left")

    # X on met4, short
    vwire(cell, "m1", x_node[0], x_node[1], clamp["d"][1])
    via(cell, *x_node, "m1", "m4")
    hwire(cell, "m4", x_node[0], divider_top[0], x_node[1])

    # fo
    for terminal in (sample["s"], follower["s"], enable["d"]):
        down(cell, terminal, fo_y)
    vwire(cell, "m1", body[0], body[1], fo_y)
    via(cell, body[0], fo_y, "m1", "m2")
    hwire(cell, "m2", body[0], enable["d"][0], fo_y)

    # vdd, also on the degeneration gates
    down(cell, follower["d"], vdd_y)
    vwire(cell, "m1", ring[0], ring[1], vdd_y)
    via(cell, ring[0], vdd_y, "m1", "m2")
    for degeneration in degenerations:
        up(cell, degeneration["g"], vdd_y)
    hwire(cell, "m2", ring[0] - 0.5, degenerations[-1]["g"][0], vdd_y)

    # out
    down(cell, sample["d"], out_y)
    hwire(cell, "m2", ring[0] - 0.5, sample["d"][0], out_y)

    # sink
    down(cell, enable["s"], sink_y)
    for unit in units:
        down(cell, unit["s"], sink_y)
    hwire(cell, "m2", enable["s"][0], units[-1]["s"][0], sink_y)

    # gnd, with the divider's bottom plate brought down through the substrate tap
    for degeneration in degenerations:
        down(cell, degeneration["d"], gnd_y)
    vwire(cell, "m1", ground[0], divider_bottom[1], gnd_y)
    via(cell, ground[0], gnd_y, "m1", "m2")
    via(cell, ground[0], divider_bottom[1], "m1", "m2")
    hwire(cell, "m2", divider_bottom[0], ground[0], divider_bottom[1])
    for substrate in (latchup, middle):
        vwire(cell, "m1", substrate[0], substrate[1], gnd_y)
        via(cell, substrate[0], gnd_y, "m1", "m2")
    hwire(cell, "m2", latchup[0], ground[0] + 0.5, gnd_y)

    # clamp source and gate
    source_x, source_low, _ = clamp["s"]
    via(cell, source_x, source_low + 0.15, "m1", "m2")
    vwire(cell, "m2", source_x, source_low + 0.15, vpre_y)
    hwire(cell, "m2", ring[0] - 0.5, source_x, vpre_y)
    up(cell, clamp["g"], clamp_y)
    hwire(cell, "m2", ring[0] - 0.5, clamp["g"][0], clamp_y)

    # sample, bias_en, vbs
    up(cell, sample["g"], sample_y)
    hwire(cell, "m2", ring[0] - 0.5, sample["g"][0], sample_y)
    up(cell, enable["g"], enable_y)
    hwire(cell, "m2", enable["g"][0], enable["g"][0] + 1, enable_y)
    for unit in units:
        up(cell, unit["g"], vbs_y)
    hwire(cell, "m2", units[0]["g"][0], units[-1]["g"][0], vbs_y)

    # unit sources, labelled so that extraction keeps the schematic's names of the five alike nets
    for index, degeneration in enumerate(degenerations, 1):
        label(cell, "m1", f"s{index}", degeneration["s"][0], degeneration["s"][1] + 0.145)

    for name, layer, x, y in (("vdd", "m2", ring[0] - 0.5, vdd_y), ("gnd", "m2", ground[0] + 0.5, gnd_y),
                              ("in", "m2", *coupling_bottom), ("out", "m2", ring[0] - 0.5, out_y),
                              ("clamp_n", "m2", ring[0] - 0.5, clamp_y), ("vpre", "m2", ring[0] - 0.5, vpre_y),
                              ("sample", "m2", ring[0] - 0.5, sample_y),
                              ("bias_en", "m2", enable["g"][0] + 1, enable_y),
                              ("vbs", "m2", units[-1]["g"][0], vbs_y)):
        label(cell, layer, name, x, y)
    return cell


# MEMORY BANK
def memory_bank():
    size = SIZES["memory_bank"]
    cell = gdstk.Cell("memory_bank")
    row = 1.63
    wf_y, sink_y, gnd_y, vdd_y, rd_y, col_y = -1.0, -1.6, -2.2, -2.8, -3.4, -4.0
    lower = max(size["XMwf"][0] / 2, *(size[name][0] for name in ("XMen", "XMs", "XMce")))
    vbn_y = row + size["XMs"][0] + 0.65
    island_y = row + lower + 1.6
    cap_y = island_y + 1.64
    cell_w, cell_l = size["XCc"]
    sheet_top = cap_y + cell_l + 0.14
    bus_y = sheet_top + 0.45
    raised = bus_y - 1.2

    # read enable, then the devices on the bus, raised up to it so that the bus stays short
    corner = tap(cell, "p", 0, row, 0.5, 1.0)
    read_enable = mos(cell, "n", 1.2, row, *size["XMce"])
    write = mos(cell, "n", read_enable["box"][2] + 0.8, raised - size["XMwr"][0], *size["XMwr"])
    reset = mos(cell, "n", write["box"][2] + 0.8, raised - size["XMbr"][0], *size["XMbr"])

    # read follower in its own n-well on col
    reader_w, reader_l = size["XMrf"]
    reader_y = raised - reader_w / 2
    reader = fingers(cell, "p", reset["box"][2] + 1.4, reader_y, reader_w / 2, reader_l, 2)
    well = tap(cell, "n", reader["box"][2] + 0.6, reader_y, 0.5, 1.0)
    rect(cell, "nwell", reader["box"][0] - 0.2, reader_y - 0.2, well[0] + 0.45, raised + 0.2)

    # dummy, 16 cells, dummy, over one gnd sheet of met3
    pitch = max(cell_w + 1.0, length(size["XMc"]) + 1.5)
    sheet_x = well[0] + 2.5
    columns = [sheet_x + 1.0 + pitch * i for i in range(18)]
    rect(cell, "m3", sheet_x - 0.14, cap_y - 0.14, columns[-1] + cell_w + 0.14, sheet_top)

    # write follower in its own p-well, under the cells past the first dummy's gnd drop
    left = columns[0] + cell_w / 2 + 1.0
    follower_w, follower_l = size["XMwf"]
    body = tap(cell, "p", left + 1.53, row, 0.5, follower_w / 2)  # full finger width, for LU.2.1
    follower = fingers(cell, "n", left + 2.6, row, follower_w / 2, follower_l, 2)
    hole = (left + 1.03, 1.03, follower["box"][2] + 0.6, follower["g"][1] + 0.5)
    deep_well(cell, left, 0, hole[2] + 1.03, hole[3] + 1.03, hole)
    ring = tap(cell, "n", left + 0.3, 0.25, 0.6, 0.5)

    # sink
    latchup, enable, units, ground = sink(cell, hole[2] + 1.03 + 1.0, row, size, 4)

    switches, plates = [], []
    for left in columns:
        plate, _ = mim(cell, left, cap_y, cell_w, cell_l, None, "bottom")
        switch_y = cap_y + cell_l - 0.9 - size["XMc"][0]
        switches.append(mos(cell, "n", left + cell_w / 2 - 0.165, switch_y, *size["XMc"]))
        plates.append(plate)

    # substrate taps in the gaps between plates, tied up into the sheet
    # Each gap also carries a gnd shield on met1, met2 and met4. Without it neighbouring cells
    # coupled 0.105 fF, so a light frame written beside a held dark cell moved it by 2 mV.
    gaps = [(sheet_x, columns[0])] + [(left + cell_w, left + pitch) for left in columns[:-1]]
    for start, end in gaps:
        centre = tap(cell, "p", (start + end) / 2 - 0.2, cap_y + 0.8, 0.4, 1.0)
        via(cell, *centre, "m1", "m4")
        for layer in ("m1", "m2", "m4"):
            vwire(cell, layer, centre[0], island_y - 0.6, sheet_top, 0.4)

    # cell i: source down to its plate through a via stack clear of capm, drain up to the bus
    # The two leave on opposite sides. With both below the plate, the bus coupled 0.28 fF into
    # every cell and the droop row read 10.3 mV at ff. The drain's met1 passes the gate pad
    # 0.185 apart at L=0.5, so a shorter switch needs its drain taken up on met2.
    for index, (switch, plate) in enumerate(zip(switches, plates)):
        source_x = switch["s"][0]
        down(cell, switch["s"], island_y, "m4")
        vwire(cell, "m4", source_x, island_y, plate[1])
        if index in (0, 17):
            continue
        drain_x, _, drain_high = switch["d"]
        vwire(cell, "m1", drain_x, drain_high, bus_y, 0.23)
        via(cell, drain_x, bus_y, "m1", "m2")
        label(cell, "m1", f"sel{index - 1}", *switch["g"])

    # dummies: every terminal on the sheet, which is gnd
    for index in (0, 17):
        switch, left = switches[index], columns[index]
        box = switch["box"]
        rect(cell, "m1", box[0] + 0.05, box[1] - 0.05, box[2] - 0.05, switch["g"][1] + 0.175)
        rect(cell, "m3", left - 0.14, island_y - 0.4, left + cell_w + 0.14, cap_y)

    # bus above the plates, clear of the cell nodes below them
    hwire(cell, "m2", write["d"][0], switches[16]["d"][0], bus_y, 0.2)
    up(cell, reader["g"], bus_y)
    for switch in (write, reset):
        drain_x, drain_low, drain_high = switch["d"]
        via(cell, drain_x, (drain_low + drain_high) / 2, "m1", "m2")
        vwire(cell, "m2", drain_x, (drain_low + drain_high) / 2, bus_y, 0.2)

    # wf
    for terminal in follower["s"]:
        down(cell, terminal, wf_y)
    down(cell, enable["d"], wf_y)
    down(cell, write["s"], wf_y)
    vwire(cell, "m1", body[0], body[1], wf_y)
    via(cell, body[0], wf_y, "m1", "m2")
    hwire(cell, "m2", write["s"][0], enable["d"][0], wf_y)

    # sink
    down(cell, enable["s"], sink_y)
    for unit in units:
        down(cell, unit["d"], sink_y)
    hwire(cell, "m2", enable["s"][0], units[-1]["d"][0], sink_y)

    # gnd: sinks, tap, reset, read enable, and the sheet through the first dummy
    for terminal in [unit["s"] for unit in units] + [reset["s"], read_enable["s"]]:
        down(cell, terminal, gnd_y)
    for contact in (corner, ground, latchup):
        vwire(cell, "m1", contact[0], contact[1], gnd_y)
        via(cell, contact[0], gnd_y, "m1", "m2")
    dummy_x = switches[0]["s"][0]
    vwire(cell, "m1", dummy_x, island_y, gnd_y)
    via(cell, dummy_x, gnd_y, "m1", "m2")
    hwire(cell, "m2", corner[0], ground[0], gnd_y)

    # vdd
    for terminal in follower["d"]:
        down(cell, terminal, vdd_y)
    vwire(cell, "m1", ring[0], ring[1], vdd_y)
    via(cell, ring[0], vdd_y, "m1", "m2")
    hwire(cell, "m2", ring[0], follower["d"][-1][0], vdd_y)

    # rd and col
    down(cell, read_enable["d"], rd_y)
    for terminal in reader["d"]:
        down(cell, terminal, rd_y)
    hwire(cell, "m2", read_enable["d"][0], reader["d"][-1][0], rd_y)
    for terminal in reader["s"]:
        down(cell, terminal, col_y)
    vwire(cell, "m1", well[0], well[1], col_y)
    via(cell, well[0], col_y, "m1", "m2")
    hwire(cell, "m2", reader["s"][0][0], well[0] + 1.0, col_y)

    # vbn
    for unit in units:
        up(cell, unit["g"], vbn_y)
    hwire(cell, "m2", units[0]["g"][0], units[-1]["g"][0], vbn_y)

    for name, layer, (x, y) in (("in", "m1", follower["g"]), ("bias_en", "m1", enable["g"]),
                                ("wr_en", "m1", write["g"]), ("bus_rst", "m1", reset["g"]),
                                ("col_en", "m1", read_enable["g"]), ("vbn", "m2", (units[0]["g"][0], vbn_y)),
                                ("vdd", "m2", (ring[0], vdd_y)), ("gnd", "m2", (units[0]["s"][0], gnd_y)),
                                ("col", "m2", (well[0] + 1.0, col_y))):
        label(cell, layer, name, x, y)
    return cell


# PIXEL CORE
def pixel_core():
    size = SIZES["pixel_core"]
    cell = gdstk.Cell("pixel_core")
    row = 1.63
    out_y, vdd_y, sink_y, gnd_y = -1.0, -1.6, -2.2, -2.8
    vbs_y = row + max(size["XMen"][0], size["XMs"][0]) + 0.7
    enable_y = vbs_y + 0.6

    # SF1 in its own p-well, body on out
    body = tap(cell, "p", 1.53, row, 0.5, 1.0)
    follower_w, follower_l = size["XMsf"]
    follower = fingers(cell, "n", 2.6, row, follower_w / 2, follower_l, 2, 1.0)   # drain contacts kept off FD
    fd_x, gate_y = follower["g"]
    pfet_y = gate_y + 0.905
    hole = (1.03, 1.03, follower["box"][2] + 0.6, pfet_y - 0.2)    # FD's strap lies over the p-well, on out

    # reset, its dummy and the inverter's pfet in the ring above SF1's gate
    # The reset shares its drain with the dummy and its source with the inverter, so FD has
    # two p+ regions. The three gate contacts share one npc opening, which keeps its spacing.
    reset = mos(cell, "p", fd_x + 0.165 - length(size["XMrst"]), pfet_y, *size["XMrst"])
    dummy = mos(cell, "p", reset["box"][2] - 0.33, pfet_y, *size["XMdum"])
    inverter_p = mos(cell, "p", reset["box"][0] + 0.33 - length(size["XMip"]), pfet_y, *size["XMip"])
    rect(cell, "npc", inverter_p["g"][0] - 0.19, reset["g"][1] - 0.19, dummy["g"][0] + 0.19, reset["g"][1] + 0.19)
    well_top = max(pfet_y + 0.6, hole[3] + 1.03)
    deep_well(cell, 0, 0, hole[2] + 1.03, well_top, hole)
    ring = tap(cell, "n", 0.3, 0.25, 0.6, 0.5)
    middle_y = pfet_y + 0.21                                   # contact row of the W=0.42 devices
    upper = tap(cell, "n", 0.3, middle_y - 0.25, 0.6, 0.5)
    fd_rst_y, fd_rst_n_y = dummy["g"][1], pfet_y + 1.4

    # TX above the ring, FD on its left column
    riser_x = dummy["d"][0] + 0.15
    transfer = mos(cell, "n", riser_x - 0.165, well_top + 0.8, *size["XMtx"])
    pd = (transfer["d"][0], (transfer["d"][1] + transfer["d"][2]) / 2)
    via(cell, *pd, "m1", "m2")

    # inverter's nfet and a substrate tap left of the deep n-well
    inverter_n = mos(cell, "n", -1.9, pfet_y, *size["XMin"])
    corner = tap(cell, "p", -2.85, middle_y - 0.5, 0.5, 1.0)

    # sink and the output filter over its switch
    latchup, enable, units, degenerations, middle, ground = degenerated_sink(cell, hole[2] + 2.03, row, size, 5)
    cap_w, cap_l = size["XCsf"]
    plate, landing = mim(cell, latchup[0] + 0.5, 1.5, cap_w, cap_l, "left", "bottom")
    via(cell, *landing, "m1", "m2")
    vwire(cell, "m1", latchup[0], latchup[1], landing[1])

    # FD below the pfets, clear of the dummy's gate, and up past its right side to TX
    strap_y = pfet_y - 0.3
    for column in (dummy["s"], dummy["d"]):
        vwire(cell, "m1", column[0], strap_y, column[1], 0.23)
    hwire(cell, "m1", fd_x, riser_x, strap_y, 0.17)
    vwire(cell, "m1", fd_x, gate_y, strap_y, 0.17)
    vwire(cell, "m1", riser_x, strap_y, transfer["s"][1], 0.17)

    # fd_rst
    hwire(cell, "m1", inverter_p["s"][0] - 0.375, inverter_p["s"][0], middle_y, 0.23)
    vwire(cell, "m1", inverter_p["s"][0] - 0.375, middle_y, fd_rst_y, 0.23)
    via(cell, inverter_p["s"][0] - 0.375, fd_rst_y, "m1", "m2")
    via(cell, *dummy["g"], "m1", "m2")
    via(cell, inverter_n["d"][0], middle_y, "m1", "m2")
    vwire(cell, "m2", inverter_n["d"][0], middle_y, fd_rst_y)
    hwire(cell, "m2", inverter_n["d"][0], dummy["g"][0], fd_rst_y)

    # fd_rst_n
    for device in (inverter_n, inverter_p, reset):
        up(cell, device["g"], fd_rst_n_y)
    hwire(cell, "m2", corner[0], reset["g"][0], fd_rst_n_y)

    # vdd in the ring, down its left side
    via(cell, reset["s"][0], middle_y, "m1", "m2")
    via(cell, *upper, "m1", "m2")
    hwire(cell, "m2", upper[0], reset["s"][0], middle_y)
    vwire(cell, "m1", ring[0], upper[1], vdd_y)
    via(cell, ring[0], vdd_y, "m1", "m2")
    for column in follower["d"]:
        down(cell, column, vdd_y)
    for degeneration in degenerations:
        up(cell, degeneration["g"], vdd_y)
    hwire(cell, "m2", ring[0], degenerations[-1]["g"][0], vdd_y)

    # out, with the filter's top plate
    for column in follower["s"]:
        down(cell, column, out_y)
    vwire(cell, "m1", body[0], body[1], out_y)
    via(cell, body[0], out_y, "m1", "m2")
    down(cell, enable["d"], out_y)
    hwire(cell, "m2", body[0], enable["d"][0], out_y)
    vwire(cell, "m4", plate[0], plate[1], out_y)
    via(cell, plate[0], out_y, "m2", "m4")

    # sink
    down(cell, enable["s"], sink_y)
    for unit in units:
        down(cell, unit["s"], sink_y)
    hwire(cell, "m2", enable["s"][0], units[-1]["s"][0], sink_y)

    # gnd
    hwire(cell, "m1", corner[0], inverter_n["s"][0], middle_y, 0.23)
    for degeneration in degenerations:
        down(cell, degeneration["d"], gnd_y)
    for substrate in (corner, latchup, middle, ground):
        vwire(cell, "m1", substrate[0], substrate[1], gnd_y)
        via(cell, substrate[0], gnd_y, "m1", "m2")
    hwire(cell, "m2", corner[0], ground[0] + 0.5, gnd_y)

    # vbs, bias_en
    for unit in units:
        up(cell, unit["g"], vbs_y)
    hwire(cell, "m2", units[0]["g"][0], units[-1]["g"][0], vbs_y)
    up(cell, enable["g"], enable_y)
    hwire(cell, "m2", enable["g"][0], enable["g"][0] + 1, enable_y)

    # inner nets, labelled so that extraction keeps the schematic's names
    for index, degeneration in enumerate(degenerations, 1):
        label(cell, "m1", f"s{index}", degeneration["s"][0], degeneration["s"][1] + 0.145)
    label(cell, "m2", "sink", units[0]["s"][0], sink_y)
    label(cell, "m2", "fd_rst", dummy["g"][0], fd_rst_y)

    for name, layer, x, y in (("vdd", "m2", ring[0], vdd_y), ("gnd", "m2", corner[0], gnd_y),
                              ("pd", "m2", *pd),
                              ("fd", "m1", riser_x, (pfet_y + transfer["s"][1]) / 2),
                              ("tx", "m1", *transfer["g"]), ("fd_rst_n", "m2", corner[0], fd_rst_n_y),
                              ("bias_en", "m2", enable["g"][0] + 1, enable_y),
                              ("vbs", "m2", units[-1]["g"][0], vbs_y), ("out", "m2", body[0], out_y)):
        label(cell, layer, name, x, y)

    # boundary for tiling in a column
    # Every deep n-well keeps 3.15 and every n-well 2.25 from it, half of the kit's 6.3 between
    # deep n-wells and 4.5 from a deep n-well to an n-well, so abutted cells stay legal.
    rect(cell, "boundary", -3.15, -3.15, ground[0] + 1.0, well_top + 3.15)
    return cell


def main(out):
    out.mkdir(parents=True, exist_ok=True)
    for build in (passive_amp, cds_stage, memory_bank, pixel_core):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(build())
        library.write_gds(out / f"{build.__name__}.gds")


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds"))
