import gdstk

from devices import (LAYERS, SD, active, contact_column, deep_well, diffusion_columns, down, fingers, hwire, label, mim,
                     mos, poly_contact, poly_resistor, rect, tap, via, vwire)

# DEVICE SIZES (um), as in spice/column_bias.spice
# Each entry is (finger width, L, fingers, source, gate, drain). Wide devices are fingers of
# 7 um or more, which stay in the model bin of the single device the schematic names.
GND_DUMMY = (8, 2, 1, "gnd", "gnd", "gnd")
VDD_DUMMY = (8, 1, 1, "vdd", "vdd", "vdd")

# BANDS
# Devices stand top-aligned in each band, with their source and drain lanes over them and their
# gate lanes above. ("up", name, w, l, bottom, gate, top) is a long gate stood on end.
# ("well", body) opens a pfet well, ("substrate",) an nfet stretch, and ("deep",) to ("enddeep",)
# the p-wells of one deep n-well, each from ("hole", body) to ("endhole",).
BAND_A = [
    "tap", GND_DUMMY,
    ("XM2A", 8, 2, 1, "s", "n1", "m2"), ("XM2B", 8, 2, 1, "s", "n1", "m2"),
    ("XM1", 8, 2, 1, "gnd", "n1", "n1"),
    ("XM2C", 8, 2, 1, "s", "n1", "m2"), ("XM2D", 8, 2, 1, "s", "n1", "m2"),
    GND_DUMMY, "tap", GND_DUMMY,
    ("XMT", 8, 2, 1, "n1", "y", "y"), ("XMX", 8, 2, 1, "m2", "y", "pg"),
    ("XMC", 8, 2, 1, "gnd", "n1", "mc"), ("XMCC", 8, 2, 1, "mc", "y", "pb"),
    ("XMF", 8, 2, 1, "x", "y", "pb"),
    GND_DUMMY, "tap",
    ("XSN", 8, 1, 2, "gnd", "n1", "st"), ("XS1", 0.42, 1, 1, "n1", "st", "pg"),
    ("XHS", 0.42, 1, 1, "gnd", "st", "dl"), "tap",
    ("XDB", 1, 2, 1, "gnd", "vbn", "e1"), ("XKB1", 1, 2, 1, "gnd", "vbn", "e2"),
    ("XKB2", 1, 2, 1, "gnd", "vbn", "e2"),
    ("XDC", 8, 0.5, 1, "e1", "vcasc", "vbn"), ("XKC1", 8, 0.5, 1, "e2", "vck", "kd"),
    ("XKC2", 8, 0.5, 1, "e2", "vck", "kd"),
    ("XKE", 2, 0.15, 1, "kd", "run", "vbpd"), ("XKH", 0.42, 0.15, 1, "vbpd", "run", "vbph"),
    "tap",
    ("XSE", 0.42, 0.15, 1, "vbsr", "vdd", "rd"), ("XSU", 1, 2, 1, "rs", "vbsr", "rd"),
    ("XSD", 0.42, 2, 1, "gnd", "vdd", "rs"),
    "tap",
    ("up", "XCB", 0.42, 16, "gnd", "vcasc", "vcasc"), "tap", ("up", "XKG", 0.42, 16, "gnd", "vck", "vck"), "tap",
    ("up", "XGS", 0.42, 16, "gnd", "vcasc", "g"), "tap",
    ("well", "sr"), "tap", ("XPR", 2, 0.5, 1, "sr", "g", "g"),
    ("well", "vpre"), "tap", ("XPF", 10, 0.5, 3, "vpre", "gf", "gnd"),
]

BAND_C = [
    "tap",
    ("up", "XFBA", 0.42, 16, "vdd", "pb", "xfb1"), ("up", "XFBB", 0.42, 16, "xfb2", "pb", "xfb1"),
    ("up", "XFBC", 0.42, 16, "xfb2", "pb", "xfb3"), ("up", "XFBD", 0.42, 16, "gbg", "pb", "xfb3"), "tap",
    ("up", "XOBA", 0.42, 16, "vdd", "pb", "xob1"), ("up", "XOBB", 0.42, 16, "xob2", "pb", "xob1"),
    ("up", "XOBC", 0.42, 16, "xob2", "pb", "xob3"), ("up", "XOBD", 0.42, 16, "gbo", "pb", "xob3"), "tap",
    ("up", "XHI", 0.42, 16, "vdd", "pb", "dl"), ("up", "XSP", 0.42, 8, "vdd", "n1", "st"),
    ("XGP0", 0.42, 0.15, 1, "vdd", "trim0", "gl0"), ("XGP1", 0.42, 0.15, 1, "vdd", "trim1", "gl1"),
    ("XGP2", 0.42, 0.15, 1, "vdd", "trim2", "gl2"), ("XGP3", 0.42, 0.15, 1, "vdd", "trim3", "gl3"),
    ("XIP", 0.42, 0.15, 1, "vdd", "bias_en", "run"), ("XHP", 0.42, 1, 1, "vdd", "dl", "hold"),
    "tap",
    ("substrate",), "tap",
    ("XGN0", 0.42, 0.15, 1, "gl0", "trim0", "pb"), ("XGN1", 0.42, 0.15, 1, "gl1", "trim1", "pb"),
    ("XGN2", 0.42, 0.15, 1, "gl2", "trim2", "pb"), ("XGN3", 0.42, 0.15, 1, "gl3", "trim3", "pb"),
    ("XIN", 0.42, 0.15, 1, "gnd", "bias_en", "run"), ("XHN", 0.42, 1, 1, "gnd", "dl", "hold"),
    "tap",
    ("deep",),
    ("hole", "g"), ("XFD", 10, 1, 1, "g", "gbg", "gbg"), ("up", "XFR", 0.42, 16, "g", "gbg", "gf"),
    ("XFS", 0.42, 0.15, 1, "g", "hold", "gf"), ("endhole",),
    ("hole", "pb"), ("XOD", 10, 1, 4, "pb", "gbo", "gbo"), ("up", "XOR", 0.42, 16, "pb", "gbo", "pbo"),
    ("XOS", 0.42, 0.15, 1, "pb", "hold", "pbo"), ("endhole",),
    ("hole", "a"), ("XCR", 1, 0.5, 1, "a", "sr", "sr"), ("endhole",),
    ("enddeep",),
    # XVR in two groups whose fingers add up to exactly W=100, since the sink bench finds a
    # device by its summed width, with contacts on the 5 nm grid
    ("substrate",), "tap", ("XVRA", 16.67, 2, 4, "gnd", "b", "b"), ("XVRB", 16.66, 2, 2, "gnd", "b", "b"), "tap",
]

BAND_B = [
    "tap",
    ("XP1", 10, 1, 2, "vdd", "pg", "y"), ("XP2", 10, 1, 2, "vdd", "pg", "pg"),
    ("XPS", 11.8, 1, 5, "vdd", "pb", "pb"),
    "tap",
    ("XCF", 10, 1, 2, "vdd", "pb", "vcasc"), ("XKF", 10, 1, 2, "vdd", "pb", "vck"),
    ("XPD", 10, 2, 2, "vdd", "vbpd", "vbpd"),
    ("XPC1", 10, 2, 2, "vdd", "vbp", "col"), ("XPC2", 10, 2, 2, "vdd", "vbp", "col"),
    "tap",
    ("well", "vdd"), "tap",
    ("XR1", 10, 1, 12, "vdd", "pb", "sr"),          # 12 um fingers moved sr, and vpre 9 mV at tt
    "tap",
    ("XPOA", 12, 1, 12, "vdd", "pbo", "vpre"),
    "tap",
    ("XPOB", 12, 1, 13, "vdd", "pbo", "vpre"),
    "tap",
    "tap",
]

# Trim legs: the base leg's 18 units and bits 3 to 0 spread symmetrically about bit 0.
HALF = ["pb", "gl3", "pb", "gl2", "pb", "gl3", "pb", "pb", "gl1", "pb", "gl3", "pb", "gl2", "pb", "gl3", "pb"]
LEGS = HALF + ["gl0"] + HALF[::-1]

# Resistors as strips in series, in two banks stacked beside the trim legs: (name, ends, l of
# each strip). Every extra strip adds one head resistance (590 Ohm), so the strips are
# shortened by 0.53 um for each.
RESISTORS = [
    [("XRC", ("x", "gnd"), [52.79] * 11), ("XRP", ("vbph", "vbp"), [49.6] * 4)],
    [("XRS", ("vbsr", "vbs"), [49.525] * 10), ("XRB", ("s", "gnd"), [47.835] * 2),
     ("XRL", ("a", "b"), [36.7] * 4)],
]

# MIMs in rows from the top: (name, top plate, bottom plate, side, column offset)
MIMS = [
    [("XCV1", "vbn", "gnd", 22, 0), ("XCV2", "vbn", "gnd", 22, 1), ("XCV3", "vbn", "gnd", 22, 2),
     ("XCV4", "vbn", "gnd", 22, 3)],
    [("XCS1", "vbs", "gnd", 22, 0), ("XCS2", "vbs", "gnd", 22, 1), ("XCS3", "vbs", "gnd", 22, 2),
     ("XCS4", "vbs", "gnd", 22, 3)],
    [("XCP", "vpre", "gnd", 22, 0), ("XCP2", "vpre", "gnd", 22, 1), ("XCBP1", "vbp", "vdd", 22, 2),
     ("XCBP2", "vbp", "vdd", 22, 3)],
    [("XCG", "gf", "gnd", 22, 0), ("XCG2", "gf", "gnd", 22, 1), ("XCO", "pbo", "vdd", 16, 2),
     ("XHC", "dl", "gnd", 11, 3), ("XCK", "vbs", "run", 2.75, 3.729)],
]

PORTS = ["vdd", "gnd", "trim0", "trim1", "trim2", "trim3", "bias_en", "vbn", "vbs", "vpre", "col"]
PROBED = ["g", "gf", "pb", "pbo", "hold", "st", "a", "b", "sr", "vbsr", "rd", "rs", "n1", "y", "pg", "dl", "run", "vbp"]

# gf and pbo float on GOhm once the hold releases, so a moving net beside them leaves its step
# on vpre for milliseconds. dl rising 1.1 V after the release moved vpre 3.3 mV through 6.5 fF
# of wiring. Their lanes, lines and straps have static neighbours, and no met4 strap of dl, hold
# or run lies over their lanes.

# LANES
# Source, drain and body lanes from the band's top down, over its devices, and gate lanes from
# the devices up. Nets in one entry share a lane and must not meet along it.
TRACKS = {
    "BAND_A": (["gnd", "s e1", "m2 mc", "n1", "x e2", "y kd", "pg rd", "pb", "st rs", "dl", "vbn", "vbpd", "vbph",
                "vbsr", "vcasc", "vck", "g", "sr", "vpre"],
               ["run", "n1", "y", "st", "gnd", "vbn", "vcasc", "vck", "vbsr", "vdd", "gf"]),
    "BAND_C": (["vdd", "xfb1 xfb3 xob1 xob3", "xfb2 xob2", "gbg", "gbo", "gl0", "gl1", "gl2", "gl3", "st", "run",
                "dl", "hold", "b", "pb", "gf", "g", "pbo", "a", "sr", "gnd"],
               ["pb", "n1", "trim0", "trim1", "trim2", "trim3", "bias_en", "dl", "hold", "sr", "gbg", "b", "gbo"]),
    "BAND_B": (["vdd", "y", "pg", "pb", "vcasc", "vck", "vbpd", "col", "sr", "vpre"],
               ["pg", "vbpd", "vbp", "pb", "pbo"]),
}

# MIM STRAPS
# met4 straps of each MIM row, nearest the row first, in the gap below or above it. A gnd strap
# parts a quiet net from a moving one. The shield, a gnd strap as long as the one before it,
# keeps run off vbs: run's wiring to vbs adds to XCK, which is sized to cancel the sinks'
# charge alone. On the other side run faces the vdd strap of the row above.
STRAPS = [("below", ["vbn"]), ("above", ["vbs"]), ("below", ["vpre", "vbp", "vdd"]),
          ("above", ["gf", "vdd", "pbo", "gnd", "dl", "vbs", "shield", "run"])]

# SPINE
# x of each shared net's vertical met3 line. Nets whose spans do not meet share an x. gnd lies
# next to the MIMs, whose bottom plates it joins; gf and pbo lie between static lines, and run
# next to vdd, away from vbs, vbsr, g and b.
SPINE = {
    "gnd": -0.9, "gf": -1.7, "vbn": -2.4, "pbo": -3.1, "vdd": -3.8, "run": -4.5, "gbg": -4.5,
    "col": -4.5, "vpre": -5.2, "hold": -5.9, "dl": -6.6, "st": -7.3, "n1": -8.0, "y": -8.7, "pg": -9.4,
    "pb": -10.1, "s": -10.8, "x": -11.5, "vbph": -12.2, "vbpd": -12.9, "vcasc": -13.6, "vck": -14.3, "gl0": -15.0,
    "gl1": -15.7, "gl2": -16.4, "gl3": -17.1, "vbsr": -17.8, "vbs": -18.5, "vbp": -19.2, "g": -19.9, "b": -20.6,
    "a": -21.3, "sr": -22.0, "gbo": -22.7,
}

TRACK = 0.6          # met2 lane pitch
LINE = 0.34          # met3 line width, at 0.7 pitch
BAND_X = {"BAND_A": -22.7, "BAND_C": -20.7, "BAND_B": -20.7}      # left ends, under the met3 lines
DIODES = ["XPR"]     # gate joined to drain in place
RESISTOR_LIFT = 5.5  # puts every resistor end lane clear of the trim legs' lanes
GAP = 0.7            # between devices in a row
STRAP_PITCH = 0.9
MIM_COLUMN = 23.6
MIM_X = 1.0


# DRAWERS OF THIS BLOCK
def units(cell, kind, x, y, w, l, count, gate="top"):
    """count gates on one diffusion with a contact column between each two, each gate with
    its own pad above (or below) the diffusion. Returns the columns and the gate pads."""
    columns, length = diffusion_columns(cell, kind, x, y, w, l, count)
    pad = max(l, 0.33)
    edge, sign = (y + w, 1) if gate == "top" else (y, -1)
    near, far = edge + sign * 0.2, edge + sign * 0.53
    pads = []
    for index in range(count):
        left = columns[index][0] + 0.195
        centre = left + l / 2
        rect(cell, "poly", left, y - 0.13, left + l, y + w + 0.13)
        rect(cell, "poly", left, edge, left + l, near)
        rect(cell, "poly", centre - pad / 2, near, centre + pad / 2, far)
        poly_contact(cell, centre, (near + far) / 2)
        pads.append((centre, (near + far) / 2))
    return columns, pads, (x, y, x + length, y + w)


def well_strip(cell, x0, x1, y):
    """n-tap strip 0.5 high with licons on li only, so that met1 may cross it, and one mcon
    with a met1 pad at its left end."""
    rect(cell, "tap", x0, y, x1, y + 0.5)
    rect(cell, "nsdm", x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.625)
    rect(cell, "li", x0, y + 0.08, x1, y + 0.42)
    count = int((x1 - x0 - 0.34) / 0.5) + 1
    for index in range(count):
        left = x0 + 0.165 + index * 0.5
        rect(cell, "licon", left, y + 0.165, left + 0.17, y + 0.335)
    rect(cell, "mcon", x0 + 0.165, y + 0.165, x0 + 0.335, y + 0.335)
    rect(cell, "m1", x0 + 0.105, y + 0.105, x0 + 0.395, y + 0.395)
    return x0 + 0.25, y + 0.25


class Wiring:
    """met2 lanes of every band and met4 straps of the MIM rows. A net with a line in SPINE is
    joined to it at the end of each of its lanes."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = []          # (net, y, x0, x1, layer)
        self.points = []          # (net, y) that a line must reach without a track

    def track(self, net, y, x0, x1, layer="m2"):
        self.tracks.append((net, y, min(x0, x1), max(x0, x1), layer))

    def reach(self, net, y):
        self.points.append((net, y))

    def finish(self):
        cell = self.cell
        uses = {}
        for net, y, *_ in self.tracks:
            uses.setdefault(net, set()).add(round(y, 3))
        for net, ys in uses.items():
            assert net in SPINE or len(ys) == 1, f"{net} needs a line in SPINE"

        # lines from the lowest to the highest track of their net
        spans = {}
        for net, y in [(net, y) for net, y, *_ in self.tracks] + self.points:
            if net in SPINE:
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
        # met2 of different nets, lanes and resistor ends alike, must not meet
        lanes = []
        for net, y, x0, x1, layer in self.tracks:
            if layer == "m2":
                if net in SPINE:
                    x0, x1 = min(x0, SPINE[net]), max(x1, SPINE[net])
                lanes.append((x0, x1, y, net))
        lanes.sort()
        for index, (x0, x1, y, net) in enumerate(lanes):
            for other_x0, other_x1, other_y, other in lanes[index + 1:]:
                if other_x0 > x1 + 0.6:
                    break
                assert other == net or abs(other_y - y) > 0.55, f"{net} and {other} meet at ({other_x0}, {y})"

        for net, (low, high) in spans.items():
            for other, (other_low, other_high) in spans.items():
                if other != net and SPINE[other] == SPINE[net]:
                    assert high + 1.2 < other_low or low > other_high + 1.2, f"{net} and {other} lines meet"
            vwire(cell, "m3", SPINE[net], low, max(high, low + 0.6), LINE)      # a single via needs length for met3 area

        for net, y, x0, x1, layer in self.tracks:
            if net in SPINE:
                x0, x1 = min(x0, SPINE[net]), max(x1, SPINE[net])
                line_via(cell, SPINE[net], y, layer)
            if x1 > x0:
                hwire(cell, layer, x0, x1, y, 0.37 if layer == "m2" else 0.4)
        return spans


def line_via(cell, x, y, layer):
    """via2 (met2 lane) or via3 (met4 strap) onto a met3 line, its met3 no wider than the line."""
    cut = "via2" if layer == "m2" else "via3"
    rect(cell, cut, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "m3", x - LINE / 2, y - 0.25, x + LINE / 2, y + 0.25)
    pad = 0.37 if layer == "m2" else 0.5
    rect(cell, layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def upright(cell, kind, x, y, w, l):
    """Long gate stood on end, bottom contact at y. The gate pad sits at the top left, and the
    bottom contact is brought up on met1 at the right so that both ends reach lanes above."""
    height = l + 2 * SD
    active(cell, kind, x, y, w, height)
    centre = x + w / 2
    low = contact_column(cell, centre, y, SD)
    high = contact_column(cell, centre, y + height - SD, SD)
    rect(cell, "poly", x - 0.13, y + SD, x + w + 0.13, y + SD + l)
    pad_y = y + SD + l - 0.165
    rect(cell, "poly", x - 0.53, pad_y - 0.165, x - 0.13, pad_y + 0.165)
    poly_contact(cell, x - 0.365, pad_y)
    riser = x + w + 0.38
    hwire(cell, "m1", centre, riser, (low[0] + low[1]) / 2, 0.29)
    return {"s": [(riser, *low)], "d": [(centre, *high)], "g": (x - 0.365, pad_y),
            "box": (x - 0.53, y, riser + 0.16, y + height)}


def height(item):
    if item[0] == "up":
        return item[3] + 2 * SD
    return item[0] if len(item) == 6 else item[1]


def band(cell, wiring, name, x, base):
    """Devices of one band from x, top-aligned, above base. Returns the placed devices and the
    top of the gate lanes."""
    items = globals()[name]
    below, above = TRACKS[name]
    depth = max(height(item) for item in items if isinstance(item, tuple) and item[0] not in
                ("well", "substrate", "deep", "enddeep", "hole", "endhole"))
    deep = any(item == ("deep",) for item in items)
    floor = base + (2.1 if deep else 0.9)
    floor = max(floor, base + 0.9 + len(below) * TRACK - depth)
    top = floor + depth
    lane = {net: top - TRACK - index * TRACK for index, entry in enumerate(below) for net in entry.split()}
    gate_lane = {net: top + 1.2 + index * TRACK for index, entry in enumerate(above) for net in entry.split()}

    # each stretch's taps and well only as deep as its own devices
    stretches, tallest = [], 0.0
    for item in items:
        if isinstance(item, tuple) and item[0] in ("well", "substrate", "deep", "enddeep"):
            stretches.append(tallest)
            tallest = 0.0
        elif isinstance(item, tuple) and item[0] not in ("hole", "endhole"):
            tallest = max(tallest, height(item))
    stretches.append(tallest)

    kind = "n" if name == "BAND_A" else "p"
    body = "gnd" if kind == "n" else "vdd"
    placed, taps, segments, holes = {}, [], [], []
    stretch = stretches.pop(0)
    segment = [x, kind, stretch]
    for item in items:
        if item == "tap":
            centre = tap(cell, "p" if kind == "n" else "n", x, top - stretch, 0.5, stretch)
            taps.append((centre, body))
            x += 1.2
            continue
        key = item[0]
        if key in ("well", "substrate", "deep", "enddeep"):
            stretch = stretches.pop(0)
        if key in ("well", "substrate", "deep"):
            segments.append((segment[0], x - GAP, segment[1], segment[2]))
            if key == "deep":
                # 4.5 from the last n-well, then the ring and its tap to vdd
                deep_left = x - GAP + (0.4 if kind == "p" else 0) + 4.5
                ring = tap(cell, "n", deep_left + 0.2, floor, 0.5, depth)
                taps.append((ring, "vdd"))
                x = deep_left + 1.03 + 0.6
                continue
            x += 1.6
            kind, body = ("p", item[1]) if key == "well" else ("n", "gnd")
            segment = [x, kind, stretch]
            continue
        if key == "hole":
            hole_left = x - 0.6
            kind, body = "n", item[1]
            taps.append((tap(cell, "p", x, floor, 0.5, depth), body))
            x += 1.2
            continue
        if key == "endhole":
            taps.append((tap(cell, "p", x, floor, 0.5, depth), body))
            x += 1.2
            holes.append((hole_left, x - GAP + 0.6))
            x += 3.2
            continue
        if key == "enddeep":
            deep_right = holes[-1][1] + 1.03
            hole_box = (holes[0][0], floor - 0.6, holes[-1][1], top + 1.0)
            deep_well(cell, deep_left, floor - 1.63, deep_right, top + 2.03, hole_box)
            for (_, end), (start, _) in zip(holes, holes[1:]):
                rect(cell, "nwell", end, floor - 0.6, start, top + 1.0)
            x = deep_right + 4.5 + 0.4
            segment = [x, "none", stretch]
            continue
        if key == "up":
            _, device_name, w, l, bottom, gate, upper = item
            device = upright(cell, kind, x + 0.53, top - l - 2 * SD, w, l)
            device["nets"] = (bottom, gate, upper)
        else:
            if len(item) == 6:
                device_name, (w, l, count, source, gate, drain) = f"dummy{len(placed)}", item
            else:
                device_name, w, l, count, source, gate, drain = item
            if count == 1:
                device = mos(cell, kind, x, top - w, w, l)
                device["s"], device["d"] = [device["s"]], [device["d"]]
            else:
                device = fingers(cell, kind, x, top - w, w, l, count)
            device["nets"] = (source, gate, drain)
            device["diode"] = device_name in DIODES
        placed[device_name] = device
        x = device["box"][2] + GAP
    segments.append((segment[0], x - GAP, segment[1], segment[2]))
    for left, right, segment_kind, segment_depth in segments:
        if segment_kind == "p":
            rect(cell, "nwell", left - 0.4, top - segment_depth - 0.4, right + 0.4, top + 0.4)

    reach = {}
    for device in placed.values():
        source, gate, drain = device["nets"]
        for net, columns in ((source, device["s"]), (drain, device["d"])):
            for column in columns:
                down(cell, column, lane[net])
                reach.setdefault((net, lane[net]), []).append(column[0])
        gate_x, gate_y = device["g"]
        if device.get("diode"):
            # gate to drain on met1 above the diffusion, with no gate lane
            drain_x, _, drain_top = device["d"][0]
            hwire(cell, "m1", gate_x, drain_x, gate_y, 0.29)
            vwire(cell, "m1", drain_x, drain_top, gate_y, 0.23)
            continue
        vwire(cell, "m1", gate_x, gate_y, gate_lane[gate])
        via(cell, gate_x, gate_lane[gate], "m1", "m2")
        reach.setdefault((gate, gate_lane[gate]), []).append(gate_x)
    for (centre_x, centre_y), net in taps:
        vwire(cell, "m1", centre_x, centre_y, lane[net])
        via(cell, centre_x, lane[net], "m1", "m2")
        reach.setdefault((net, lane[net]), []).append(centre_x)
    for (net, track_y), xs in reach.items():
        wiring.track(net, track_y, min(xs), max(xs))
    return placed, top + 1.2 + (len(above) - 1) * TRACK


def trim_legs(cell, wiring, x0, y):
    """vbn legs with their gates up and the vbs legs above them with their gates down, both
    between vdd dummies, sharing the gate tracks between them. A tap strip beside each row's
    gate pads keeps the middle units within 15 um of a well tap (LU.3)."""
    dummy_w, dummy_l = VDD_DUMMY[:2]
    tracks_below = [y - 0.9, y - 0.9 - TRACK]                         # vdd, vbn
    gate_nets = ["pb", "gl3", "gl2", "gl1", "gl0"]
    gate_low = y + 8 + 2.0
    gate_y = {net: gate_low + index * TRACK for index, net in enumerate(gate_nets)}
    upper = gate_low + (len(gate_nets) - 1) * TRACK + 2.0
    tracks_above = [upper + 8 + 0.9, upper + 8 + 0.9 + TRACK]      # vdd, vbsr

    reach = {}
    for row_y, gate, drain, tracks in ((y, "top", "vbn", tracks_below), (upper, "bottom", "vbsr", tracks_above)):
        vdd_y, drain_y = tracks
        left = mos(cell, "p", x0 + 1.2, row_y, dummy_w, dummy_l, gate)
        columns, pads, box = units(cell, "p", left["box"][2] + GAP, row_y, 8, 1, len(LEGS), gate)
        right = mos(cell, "p", box[2] + GAP, row_y, dummy_w, dummy_l, gate)
        start = tap(cell, "n", x0, row_y, 0.5, 1.0)
        end = tap(cell, "n", right["box"][2] + 0.7, row_y, 0.5, 1.0)
        strip_y = row_y + 8 + 0.9 if gate == "top" else row_y - 1.4
        strip = well_strip(cell, x0, end[0] + 0.25, strip_y)
        vwire(cell, "m1", start[0], start[1], strip[1])
        for index, column in enumerate(columns):
            net_y = vdd_y if index % 2 == 0 else drain_y
            down(cell, column, net_y)
            reach.setdefault(("vdd" if index % 2 == 0 else drain, net_y), []).append(column[0])
        for dummy in (left, right):
            for column in (dummy["s"], dummy["d"]):
                down(cell, column, vdd_y)
            vwire(cell, "m1", dummy["g"][0], dummy["g"][1], vdd_y)
            via(cell, dummy["g"][0], vdd_y, "m1", "m2")
            reach.setdefault(("vdd", vdd_y), []).extend([dummy["s"][0], dummy["d"][0], dummy["g"][0]])
        for contact in (start, end):
            vwire(cell, "m1", contact[0], contact[1], vdd_y)
            via(cell, contact[0], vdd_y, "m1", "m2")
            reach[("vdd", vdd_y)].append(contact[0])
        for net, (pad_x, pad_y) in zip(LEGS, pads):
            vwire(cell, "m1", pad_x, pad_y, gate_y[net])
            if gate == "top":
                via(cell, pad_x, gate_y[net], "m1", "m2")
            reach.setdefault((net, gate_y[net]), []).append(pad_x)
    rect(cell, "nwell", x0 - 0.4, y - 0.4, end[0] + 0.65, upper + 8.4)
    for (net, track_y), xs in reach.items():
        wiring.track(net, track_y, min(xs), max(xs))
    return tracks_above[-1] + 0.6, end[0] + 0.65


def resistors(cell, wiring, x, y):
    """Every poly resistor as strips stacked at 1.0 um from (x, y), one bank above the other,
    joined in series at alternate ends on li. Returns the top."""
    pitch = 1.0
    strip_y = y
    for bank in RESISTORS:
        first = strip_y
        for name, (start, end), strips in bank:
            heads = []
            for length in strips:
                heads.append(poly_resistor(cell, x, strip_y, length))
                strip_y += pitch
            for index in range(len(heads) - 1):
                side = 1 if index % 2 == 0 else 0
                (ax, ay), (bx, by) = heads[index][side], heads[index + 1][side]
                rect(cell, "li", min(ax, bx) - 1.08, ay - 0.175, max(ax, bx) + 1.08, by + 0.175)
            for net, (head_x, head_y) in ((start, heads[0][0]), (end, heads[-1][len(heads) % 2 and 1 or 0])):
                via(cell, head_x, head_y, "m1", "m2")
                wiring.track(net, head_y, head_x, head_x)
        last = strip_y - pitch
        right = x + max(max(strips) for _, _, strips in bank) + 4.16
        rect(cell, "psdm", x - 0.125, first - 0.125, right + 0.125, last + 0.35 + 0.125)
        rect(cell, "npc", x - 0.095, first - 0.095, right + 0.095, last + 0.35 + 0.095)
        rect(cell, "rpm", x - 0.2, first - 0.2, right + 0.2, last + 0.35 + 0.2)
        strip_y += 0.6
    return strip_y


def capacitors(cell, wiring, top):
    """MIM rows from the top down, each with its met4 straps in a gap below or above it, so
    that two rows whose straps face each other share one gap. Returns the bottom of the
    lowest row."""
    cursor, after_strap = top, False
    for row, (facing, strap_order) in zip(MIMS, STRAPS):
        side = max(size for _, _, _, size, _ in row)
        count = len(strap_order)
        if facing == "below":
            row_top = cursor - (1.4 if after_strap else 0)
        else:
            row_top = cursor - STRAP_PITCH - 1.6 - STRAP_PITCH * (count - 1)
        row_y = row_top - side
        sign = -1 if facing == "below" else 1
        contacts, grounded, sheet = [], [], True
        for name, top_net, bottom_net, size, column in row:
            x = MIM_X + column * MIM_COLUMN
            y = row_y if facing == "below" else row_top - size
            edge = y if facing == "below" else y + size
            plate, _ = mim(cell, x, y, size, size, None, "bottom" if facing == "below" else "top")
            contacts.append((plate[0], top_net, plate[1]))
            sheet = sheet and bottom_net == "gnd"
            if sheet:
                grounded.append(x + size)          # on the sheet that reaches the gnd line
            elif name == "XCK":
                # run's tab beside the plate and level with it, off the gf lane of the band below
                rect(cell, "m3", x + size, edge - sign * 1.0, x + size + 1.3, edge + sign * 0.14)
                via(cell, x + size + 0.8, edge - sign * 0.43, "m3", "m4")
                contacts.append((x + size + 0.8, bottom_net, edge - sign * 0.43))
            elif name != "XCBP1":
                tab = x + size - 0.43 if name == "XCBP2" else x + 0.43
                rect(cell, "m3", tab - 0.57, edge, tab + 0.57, edge + sign * 1.3)
                via(cell, tab, edge + sign * 0.8, "m3", "m4")
                contacts.append((tab, bottom_net, edge + sign * 0.8))
            if name == "XCBP2":
                rect(cell, "m3", x - MIM_COLUMN + size, y - 0.14, x, y + size + 0.14)      # joins XCBP1's plate
        if grounded:
            rect(cell, "m3", SPINE["gnd"] - LINE / 2, row_y - 0.14, max(grounded) + 0.14, row_y + side + 0.14)
            wiring.reach("gnd", row_y)
            wiring.reach("gnd", row_y + side)

        reach = {}
        for contact_x, net, _ in contacts:
            reach[net] = max(reach.get(net, contact_x), contact_x)
        straps, starts = [], []
        for net in strap_order:
            if net == "shield":
                before = straps[-1][0]
                straps.append(("gnd", reach[before]))
                starts.append(SPINE[before] - 0.5)
            else:
                straps.append((net, reach[net]))
                starts.append(MIM_X)
        near = row_y if facing == "below" else row_top
        strap_y = [near + sign * (1.6 + index * STRAP_PITCH) for index in range(count)]
        for contact_x, net, contact_y in contacts:
            index = [name for name, _ in straps].index(net)
            crossed = [name for name, end in straps[:index] if end > contact_x - 0.8]
            assert not crossed, f"{net} strap stub crosses {crossed}"
            rect(cell, "m4", contact_x - 0.2, min(contact_y, strap_y[index]) - 0.2 * (facing == "below"),
                 contact_x + 0.2, max(contact_y, strap_y[index]) + 0.2 * (facing == "above"))
        for (net, end), start, y in zip(straps, starts, strap_y):
            wiring.track(net, y, start, end, "m4")
        if facing == "below":
            cursor, after_strap = strap_y[-1], True
        else:
            cursor, after_strap = row_y - 1.5, False
    return row_y - 0.14


def column_bias():
    cell = gdstk.Cell("column_bias")
    wiring = Wiring(cell)

    # bands bottom up, the trim legs and the resistors last
    top = 0.0
    for name in ("BAND_A", "BAND_C", "BAND_B"):
        _, top = band(cell, wiring, name, BAND_X[name], top + 0.6)
    trim_top, trim_right = trim_legs(cell, wiring, BAND_X["BAND_C"], top + 2.7)
    resistor_top = resistors(cell, wiring, trim_right + 2.5, top + RESISTOR_LIFT)
    top = max(trim_top, resistor_top)

    capacitors(cell, wiring, top)
    spans = wiring.finish()

    # ports and probed nets on their met3 lines, or on their one lane
    for net in PORTS + PROBED:
        if net in spans:
            label(cell, "m3", net, SPINE[net], spans[net][0])
        else:
            net_y = next(y for name, y, *_ in wiring.tracks if name == net)
            x0 = next(x for name, y, x, *_ in wiring.tracks if name == net)
            label(cell, "m2", net, x0, net_y)

    # boundary, with every deep n-well 3.15, every n-well 2.25 and all else 0.5 inside it
    margins = {LAYERS["dnwell"]: 3.15, LAYERS["nwell"]: 2.25}
    edges = []
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        margin = margins.get((polygon.layer, polygon.datatype), 0.5)
        edges.append((x0 - margin, y0 - margin, x1 + margin, y1 + margin))
    rect(cell, "boundary", min(e[0] for e in edges), min(e[1] for e in edges), max(e[2] for e in edges),
         max(e[3] for e in edges))
    return cell
