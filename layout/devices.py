import gdstk

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
    "poly_res": (66, 13), "rpm": (86, 20), "boundary": (235, 4),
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


def diffusion_columns(cell, kind, x, y, w, l, count, drain_contacts=None):
    """Diffusion of count gates of length l side by side, with a contact column at each end and
    between each two. Returns the columns (x, bottom, top) and the diffusion's length."""
    pitch = l + 0.39
    length = 0.33 + count * pitch
    active(cell, kind, x, y, length, w)
    columns = []
    for index in range(count + 1):
        centre = x + 0.165 + index * pitch
        span = drain_contacts if index % 2 and drain_contacts else w
        columns.append((centre, *contact_column(cell, centre, y, span)))
    return columns, length


def fingers(cell, kind, x, y, w, l, count, drain_contacts=None):
    """count gates of width w side by side with their lower left diffusion corner at (x, y),
    sharing source and drain columns, source at the left end. Returns the source and drain
    columns as lists, the gate pad centre and the diffusion box.

    drain_contacts, a length from the bottom, keeps the drain contacts off the rest of the
    column, where their li and met1 would couple to the gates beside them.
    """
    columns, length = diffusion_columns(cell, kind, x, y, w, l, count, drain_contacts)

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



# SINKS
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



# POLY RESISTOR
def poly_resistor(cell, x, y, length):
    """sky130_fd_pr__res_high_po_0p35 along x from (x, y), y being the strip's lower edge.

    length is the device's l, the length of the 66/13 marker. As Magic writes it, the marker
    reaches 0.08 into each 2.16 long contact head, up to the head's one 0.19 x 2.0 licon.
    The caller draws psdm, npc and rpm over the whole bank. Returns the met1 centres of the
    two heads.
    """
    head = 2.16
    rect(cell, "poly", x, y, x + length + 2 * head - 0.16, y + 0.35)
    rect(cell, "poly_res", x + head - 0.08, y, x + head - 0.08 + length, y + 0.35)
    ends = []
    for left in (x, x + head - 0.16 + length):
        rect(cell, "licon", left + 0.08, y + 0.08, left + 2.08, y + 0.27)
        rect(cell, "li", left, y, left + head, y + 0.35)
        centre = left + head / 2
        for offset in (-0.36, 0, 0.36):
            rect(cell, "mcon", centre + offset - 0.085, y + 0.09, centre + offset + 0.085, y + 0.26)
        rect(cell, "m1", centre - 0.58, y + 0.03, centre + 0.58, y + 0.32)
        ends.append((centre, y + 0.175))
    return ends
