import gdstk

from devices import (active, contact_column, deep_well, down, fingers, hwire, label, mim, mos, poly_contact,
                     poly_resistor, rect, tap, via, vwire)

# DEVICE SIZES (um), as in spice/column_bias.spice
# Each entry is (finger width, L, fingers, source, gate, drain). Wide devices are fingers of
# 7 um or more, which stay in the model bin of the single device the schematic names.
GND_DUMMY = (8, 2, 1, "gnd", "gnd", "gnd")
VDD_DUMMY = (8, 1, 1, "vdd", "vdd", "vdd")

CORE = [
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
    ("XHS", 0.42, 1, 1, "gnd", "st", "dl"), ("XHN", 0.42, 1, 1, "gnd", "dl", "hold"),
    ("XIN", 0.42, 0.15, 1, "gnd", "bias_en", "run"), "tap",
]

SOURCE = [
    "tap",
    ("XDB", 1, 2, 1, "gnd", "vbn", "e1"), ("XKB1", 1, 2, 1, "gnd", "vbn", "e2"),
    ("XKB2", 1, 2, 1, "gnd", "vbn", "e2"),
    ("XDC", 8, 0.5, 1, "e1", "vcasc", "vbn"), ("XKC1", 8, 0.5, 1, "e2", "vck", "kd"),
    ("XKC2", 8, 0.5, 1, "e2", "vck", "kd"),
    ("XKE", 2, 0.15, 1, "kd", "run", "vbpd"), ("XKH", 0.42, 0.15, 1, "vbpd", "run", "vbph"),
    "tap",
    ("XSE", 0.42, 0.15, 1, "vbsr", "vdd", "rd"), ("XSU", 1, 2, 1, "rs", "vbsr", "rd"),
    ("XSD", 0.42, 2, 1, "gnd", "vdd", "rs"),
    "tap",
    ("XGN0", 0.42, 0.15, 1, "gl0", "trim0", "pb"), ("XGN1", 0.42, 0.15, 1, "gl1", "trim1", "pb"),
    ("XGN2", 0.42, 0.15, 1, "gl2", "trim2", "pb"), ("XGN3", 0.42, 0.15, 1, "gl3", "trim3", "pb"),
    "tap",
    ("XVR", 10, 2, 10, "gnd", "b", "b"),
    "tap",
]

LONG = [
    "tap",
    ("XCB", 0.42, 16, 1, "gnd", "vcasc", "vcasc"), "tap", ("XKG", 0.42, 16, 1, "gnd", "vck", "vck"), "tap",
    ("XGS", 0.42, 16, 1, "gnd", "vcasc", "g"),
    "tap",
]

# p-wells in one deep n-well, each tapped to its own body net
POCKETS = [
    ("g", [("XFD", 10, 1, 1, "g", "gbg", "gbg"), ("XFR", 0.42, 16, 1, "g", "gbg", "gf"),
           ("XFS", 0.42, 0.15, 1, "g", "hold", "gf")]),
    ("pb", [("XOD", 10, 1, 4, "pb", "gbo", "gbo"), ("XOR", 0.42, 16, 1, "pb", "gbo", "pbo"),
            ("XOS", 0.42, 0.15, 1, "pb", "hold", "pbo")]),
    ("a", [("XCR", 1, 0.5, 1, "a", "sr", "sr")]),
]

MIRRORS = [
    "tap",
    ("XP1", 10, 1, 2, "vdd", "pg", "y"), ("XP2", 10, 1, 2, "vdd", "pg", "pg"),
    ("XPS", 11.8, 1, 5, "vdd", "pb", "pb"),
    "tap",
    ("XCF", 10, 1, 2, "vdd", "pb", "vcasc"), ("XKF", 10, 1, 2, "vdd", "pb", "vck"),
    ("XPD", 10, 2, 2, "vdd", "vbpd", "vbpd"),
    "tap",
    ("XPC1", 10, 2, 2, "vdd", "vbp", "col"), ("XPC2", 10, 2, 2, "vdd", "vbp", "col"),
    "tap",
    ("well", "sr"), "tap", ("XPR", 2, 0.5, 1, "sr", "g", "g"), "tap",
]

BUFFER = [
    "tap",
    ("XR1", 10, 1, 12, "vdd", "pb", "sr"),
    "tap",
    ("XPOA", 10, 1, 14, "vdd", "pbo", "vpre"),
    "tap",
    ("XPOB", 10, 1, 16, "vdd", "pbo", "vpre"),
    "tap",
    ("well", "vpre"), "tap", ("XPF", 10, 0.5, 3, "vpre", "gf", "gnd"), "tap",
]

REPLICA_BIAS = [
    "tap",
    ("XFBA", 0.42, 16, 1, "vdd", "pb", "xfb1"), "tap", ("XFBB", 0.42, 16, 1, "xfb1", "pb", "xfb2"), "tap",
    ("XFBC", 0.42, 16, 1, "xfb2", "pb", "xfb3"), "tap", ("XFBD", 0.42, 16, 1, "xfb3", "pb", "gbg"), "tap",
    ("XHI", 0.42, 16, 1, "vdd", "pb", "dl"),
    "tap",
]

BUFFER_BIAS = [
    "tap",
    ("XOBA", 0.42, 16, 1, "vdd", "pb", "xob1"), "tap", ("XOBB", 0.42, 16, 1, "xob1", "pb", "xob2"), "tap",
    ("XOBC", 0.42, 16, 1, "xob2", "pb", "xob3"), "tap", ("XOBD", 0.42, 16, 1, "xob3", "pb", "gbo"), "tap",
    ("XSP", 0.42, 8, 1, "vdd", "n1", "st"),
    ("XGP0", 0.42, 0.15, 1, "vdd", "trim0", "gl0"), ("XGP1", 0.42, 0.15, 1, "vdd", "trim1", "gl1"),
    ("XGP2", 0.42, 0.15, 1, "vdd", "trim2", "gl2"), ("XGP3", 0.42, 0.15, 1, "vdd", "trim3", "gl3"),
    ("XIP", 0.42, 0.15, 1, "vdd", "bias_en", "run"), ("XHP", 0.42, 1, 1, "vdd", "dl", "hold"),
    "tap",
]

# Trim legs: the base leg's 18 units and bits 3 to 0 spread symmetrically about bit 0.
HALF = ["pb", "gl3", "pb", "gl2", "pb", "gl3", "pb", "pb", "gl1", "pb", "gl3", "pb", "gl2", "pb", "gl3", "pb"]
LEGS = HALF + ["gl0"] + HALF[::-1]

# Resistors as strips in series, in two columns: (name, ends, l of each strip). Every extra
# strip adds one head resistance (590 Ohm), so the strips are shortened by 0.53 um for each.
# The left column lies under the met3 lines, and the right one sits half a pitch higher so
# that its end tracks pass between the left one's.
RESISTORS = [
    [("XRC", ("x", "gnd"), [58.125] * 10), ("XRP", ("vbph", "vbp"), [49.6] * 4)],
    [("XRS", ("vbsr", "vbs"), [55.085] * 9), ("XRB", ("s", "gnd"), [47.835] * 2),
     ("XRL", ("a", "b"), [58.645] * 3)],
]
RESISTOR_X = [-33.1, 30.5]

# MIMs in rows from the top: (name, top plate, bottom plate, side, column offset)
MIMS = [
    [("XCV1", "vbn", "gnd", 22, 0), ("XCV2", "vbn", "gnd", 22, 1), ("XCV3", "vbn", "gnd", 22, 2),
     ("XCV4", "vbn", "gnd", 22, 3)],
    [("XCS1", "vbs", "gnd", 22, 0), ("XCS2", "vbs", "gnd", 22, 1), ("XCS3", "vbs", "gnd", 22, 2),
     ("XCS4", "vbs", "gnd", 22, 3)],
    [("XCP", "vpre", "gnd", 22, 0), ("XCP2", "vpre", "gnd", 22, 1), ("XCBP1", "vbp", "vdd", 22, 2),
     ("XCBP2", "vbp", "vdd", 22, 3)],
    [("XCG", "gf", "gnd", 22, 0), ("XCG2", "gf", "gnd", 22, 1), ("XCO", "pbo", "vdd", 16, 2),
     ("XHC", "dl", "gnd", 11, 3), ("XCK", "vbs", "run", 2.75, 3.55)],
]

PORTS = ["vdd", "gnd", "trim0", "trim1", "trim2", "trim3", "bias_en", "vbn", "vbs", "vpre", "col"]
PROBED = ["g", "gf", "pb", "pbo", "hold", "st", "a", "b", "sr", "vbsr", "rd", "rs", "n1", "y", "pg", "dl", "run", "vbp"]

# The filter nodes float on GOhm once the hold releases, so a moving net beside them leaves
# its step on vpre for milliseconds. dl rising 1.1 V after the release moved vpre 3.3 mV
# through 6.5 fF of wiring. Their met3 lines and met4 straps have quiet neighbours.
QUIET = ["gf", "pbo"]
STATIC = ["gnd", "vdd"]

# ROW TRACKS
# Source, drain and body tracks from the devices down, gate tracks from the devices up. Nets
# in one entry share a lane and must not meet along it.
TRACKS = {
    "CORE": (["s", "m2 mc", "n1", "y", "pg", "pb", "x", "st", "dl", "hold", "run", "gnd"],
             ["n1", "y", "st", "dl", "bias_en", "gnd"]),
    "SOURCE": (["e1 kd rs", "e2 rd", "vbn", "vbpd", "vbph", "vbsr", "gl0", "pb", "gl1", "gl2", "gl3", "b", "gnd"],
               ["vbn", "vcasc", "vck", "vbsr", "b", "trim0", "trim1", "trim2", "trim3", "run", "vdd"]),
    "LONG": (["vcasc", "vck", "g", "gnd"], ["vcasc", "vck"]),
    "POCKETS": (["vdd", "g", "gbg", "gf", "pb", "gbo", "pbo", "a", "sr"], ["gbg", "hold", "gbo", "sr"]),
    "MIRRORS": (["y", "pg", "pb", "vcasc", "vck", "vbpd", "col", "sr", "g", "vdd"], ["pg", "pb", "vbpd", "vbp", "g"]),
    "BUFFER": (["sr", "vpre", "vdd", "gnd"], ["pbo", "gf", "pb"]),
    "REPLICA_BIAS": (["xfb1 xfb2 xfb3", "gbg", "dl", "vdd"], ["pb"]),
    "BUFFER_BIAS": (["xob1 xob2 xob3", "gbo", "st", "gl0", "gl1", "gl2", "gl3", "run", "hold", "vdd"],
                    ["pb", "n1", "trim0", "trim1", "trim2", "trim3", "bias_en", "dl"]),
}

# MIM STRAPS
# met4 straps below each MIM row, nearest the row first. A gnd strap parts a quiet net from a
# moving one. The shield, a gnd strap as long as the one before it, keeps run off vbs: their
# wiring adds to XCK, which is sized to cancel the sinks' charge alone.
STRAPS = [["vbn"], ["vbs"], ["vpre", "vdd", "vbp"], ["gf", "vdd", "pbo", "gnd", "dl", "vbs", "shield", "run"]]

# SPINE
# x of each shared net's vertical met3 line. Nets whose spans do not meet share an x.
SPINE = {
    "gnd": -2.5, "s": -3.4, "gf": -3.4, "x": -5.2, "pbo": -5.2, "vbph": -12.4, "vbn": -7.0, "vbp": -7.9,
    "vbsr": -8.8, "vbs": -9.7, "a": -10.6, "gbg": -10.6, "b": -11.5, "g": -11.5, "hold": -13.3,
    "dl": -14.2, "st": -15.1, "pb": -16.0, "pg": -16.9, "y": -17.8, "vpre": -17.8, "n1": -18.7, "bias_en": -19.6,
    "gl3": -20.5, "gl2": -21.4, "gl1": -22.3, "gl0": -23.2, "vbpd": -24.1, "vcasc": -25.0, "vck": -25.9,
    "trim0": -26.8, "trim1": -27.7, "trim2": -28.6, "trim3": -29.5, "vdd": -30.4, "sr": -31.3, "gbo": -32.2,
    "col": -33.1, "run": -34.0,
}

TRACK = 0.6          # met2 track pitch
GAP = 0.7            # between devices in a row
STRAP_PITCH = 0.9
MIM_COLUMN = 24.0
MIM_X = 1.0


# DRAWERS OF THIS BLOCK
def units(cell, kind, x, y, w, l, count, gate="top"):
    """count gates on one diffusion with a contact column between each two, each gate with
    its own pad above (or below) the diffusion. Returns the columns and the gate pads."""
    pitch = l + 0.39
    length = 0.33 + count * pitch
    active(cell, kind, x, y, length, w)
    columns = []
    for index in range(count + 1):
        centre = x + 0.165 + index * pitch
        columns.append((centre, *contact_column(cell, centre, y, w)))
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
    """met2 tracks of every row and met4 straps of the MIM rows. A net with a line in SPINE is
    joined to it at the end of each of its tracks."""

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
            assert net in SPINE or (len(ys) == 1 and net not in PORTS), f"{net} needs a line in SPINE"

        # lines from the lowest to the highest track of their net
        spans = {}
        for net, y in [(net, y) for net, y, *_ in self.tracks] + self.points:
            if net in SPINE:
                low, high = spans.get(net, (y, y))
                spans[net] = (min(low, y), max(high, y))
        # nets that share a lane
        lanes = {}
        for net, y, x0, x1, layer in self.tracks:
            if layer == "m2":
                if net in SPINE:
                    x0, x1 = min(x0, SPINE[net]), max(x1, SPINE[net])
                lanes.setdefault(round(y, 3), []).append((x0, x1, net))
        for y, spans_here in lanes.items():
            spans_here.sort()
            for (_, end, net), (start, _, other) in zip(spans_here, spans_here[1:]):
                assert net == other or start - end > 0.6, f"{net} and {other} meet at y = {y}"

        for net, (low, high) in spans.items():
            for other, (other_low, other_high) in spans.items():
                if other != net and SPINE[other] == SPINE[net]:
                    assert high + 1.2 < other_low or low > other_high + 1.2, f"{net} and {other} lines meet"
            vwire(cell, "m3", SPINE[net], low, high, 0.5)

        for net, y, x0, x1, layer in self.tracks:
            if net in SPINE:
                x0, x1 = min(x0, SPINE[net]), max(x1, SPINE[net])
                via(cell, SPINE[net], y, layer if layer == "m2" else "m3", "m4" if layer == "m4" else "m3")
            if x1 > x0:
                hwire(cell, layer, x0, x1, y, 0.37 if layer == "m2" else 0.4)
        return spans


def place_row(cell, wiring, kind, cursor, name):
    """Devices left to right from x = 0 with their diffusion bottoms above cursor, source and
    drain tracks below and gate tracks above, in the order TRACKS gives. Returns the devices by
    name and the row's top."""
    items = globals()[name]
    below, above = TRACKS[name]
    y = cursor + 0.9 + len(below) * TRACK
    x, placed, taps, wells = 0.0, {}, [], []
    body = "gnd" if kind == "n" else "vdd"
    segment = [x, body]
    tallest = 0.0
    for item in items:
        if item == "tap":
            centre = tap(cell, "p" if kind == "n" else "n", x, y, 0.5, 1.0)
            taps.append((centre, body))
            x += 1.2
            continue
        if item[0] == "well":
            wells.append((segment[0], x - GAP, segment[1]))
            x += 1.6
            body = item[1]
            segment = [x, body]
            continue
        if item[0] == "stack":
            _, name, w, l, count, source, gate, drain = item
            device = stack(cell, kind, x, y, w, l, count)
        else:
            if len(item) == 6:
                name, (w, l, count, source, gate, drain) = f"dummy{len(placed)}", item
            else:
                name, w, l, count, source, gate, drain = item
            if count == 1:
                device = mos(cell, kind, x, y, w, l)
                device["s"], device["d"] = [device["s"]], [device["d"]]
            else:
                device = fingers(cell, kind, x, y, w, l, count)
        device["nets"] = (source, gate, drain)
        placed[name] = device
        tallest = max(tallest, w, 1.0)
        x = device["box"][2] + GAP
    wells.append((segment[0], x - GAP, segment[1]))
    if kind == "p":
        for left, right, _ in wells:
            rect(cell, "nwell", left - 0.4, y - 0.4, right + 0.4, y + tallest + 0.4)

    # source and drain tracks below, gate tracks above
    low = {net: y - 0.9 - index * TRACK for index, lane in enumerate(below) for net in lane.split()}
    top = y + tallest + 1.2
    high = {net: top + index * TRACK for index, lane in enumerate(above) for net in lane.split()}

    reach = {}
    for device in placed.values():
        source, gate, drain = device["nets"]
        for net, columns in ((source, device["s"]), (drain, device["d"])):
            for column in columns:
                down(cell, column, low[net])
                reach.setdefault((net, low[net]), []).append(column[0])
        gate_x, gate_y = device["g"]
        vwire(cell, "m1", gate_x, gate_y, high[gate])
        via(cell, gate_x, high[gate], "m1", "m2")
        reach.setdefault((gate, high[gate]), []).append(gate_x)
    for (centre_x, centre_y), net in taps:
        vwire(cell, "m1", centre_x, centre_y, low[net])
        via(cell, centre_x, low[net], "m1", "m2")
        reach.setdefault((net, low[net]), []).append(centre_x)
    for (net, track_y), xs in reach.items():
        wiring.track(net, track_y, min(xs), max(xs))
    return placed, top + len(above) * TRACK


def pockets(cell, wiring, y):
    """The three p-wells of the pseudo-resistors, the bias diodes and the follower replica, in
    one deep n-well whose ring is tied to vdd. Returns the top of the band."""
    ring_tap = tap(cell, "n", 0.3, y + 0.25, 0.6, 0.5)
    x = 1.03 + 0.6
    row = y + 1.03 + 0.6
    holes, placed = [], {}
    for body, devices in POCKETS:
        start = x
        body_tap = tap(cell, "p", x, row, 0.5, 1.0)
        x += 1.2
        for name, w, l, count, source, gate, drain in devices:
            device = mos(cell, "n", x, row, w, l) if count == 1 else fingers(cell, "n", x, row, w, l, count)
            if count == 1:
                device["s"], device["d"] = [device["s"]], [device["d"]]
            device["nets"] = (source, gate, drain)
            placed[name] = device
            x = device["box"][2] + GAP
        end_tap = tap(cell, "p", x, row, 0.5, 1.0)
        x += 1.2
        holes.append((start - 0.6, x - GAP + 0.6, body, body_tap, end_tap))
        x += 2.0 + 1.2
    tallest = max(device["box"][3] for device in placed.values()) - row
    hole_top = row + tallest + 1.0
    right = holes[-1][1] + 1.03
    deep_well(cell, 0, y, right, hole_top + 1.03, (holes[0][0], row - 0.6, holes[-1][1], hole_top))
    for (_, end, *_), (start, *_) in zip(holes, holes[1:]):
        rect(cell, "nwell", end, row - 0.6, start, hole_top)

    below, above = TRACKS["POCKETS"]
    low = {net: y - 0.9 - index * TRACK for index, net in enumerate(below)}
    top = hole_top + 1.03 + 1.0
    high = {net: top + index * TRACK for index, net in enumerate(above)}
    reach = {}
    for device in placed.values():
        source, gate, drain = device["nets"]
        for net, columns in ((source, device["s"]), (drain, device["d"])):
            for column in columns:
                down(cell, column, low[net])
                reach.setdefault((net, low[net]), []).append(column[0])
        vwire(cell, "m1", device["g"][0], device["g"][1], high[gate])
        via(cell, device["g"][0], high[gate], "m1", "m2")
        reach.setdefault((gate, high[gate]), []).append(device["g"][0])
    for _, _, body, *contacts in holes:
        for centre_x, centre_y in contacts:
            vwire(cell, "m1", centre_x, centre_y, low[body])
            via(cell, centre_x, low[body], "m1", "m2")
            reach.setdefault((body, low[body]), []).append(centre_x)
    vwire(cell, "m1", ring_tap[0], ring_tap[1], low["vdd"])
    via(cell, ring_tap[0], low["vdd"], "m1", "m2")
    reach.setdefault(("vdd", low["vdd"]), []).append(ring_tap[0])
    for (net, track_y), xs in reach.items():
        wiring.track(net, track_y, min(xs), max(xs))
    return placed, top + len(above) * TRACK


def trim_legs(cell, wiring, y):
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
        left = mos(cell, "p", 1.2, row_y, dummy_w, dummy_l, gate)
        columns, pads, box = units(cell, "p", left["box"][2] + GAP, row_y, 8, 1, len(LEGS), gate)
        right = mos(cell, "p", box[2] + GAP, row_y, dummy_w, dummy_l, gate)
        start = tap(cell, "n", 0, row_y, 0.5, 1.0)
        end = tap(cell, "n", right["box"][2] + 0.7, row_y, 0.5, 1.0)
        strip_y = row_y + 8 + 0.9 if gate == "top" else row_y - 1.4
        strip = well_strip(cell, 0, end[0] + 0.25, strip_y)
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
    rect(cell, "nwell", -0.4, y - 0.4, end[0] + 0.65, upper + 8.4)
    for (net, track_y), xs in reach.items():
        wiring.track(net, track_y, min(xs), max(xs))
    return tracks_above[-1] + 0.6


def resistors(cell, wiring, y):
    """Every poly resistor as strips stacked at 1.2 um, joined in series at alternate ends on li."""
    pitch, top = 1.2, y
    for column, (x, bank) in enumerate(zip(RESISTOR_X, RESISTORS)):
        strip_y = first = y + column * pitch / 2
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
        strip_y -= pitch
        right = x + max(max(strips) for _, _, strips in bank) + 4.16
        rect(cell, "psdm", x - 0.125, first - 0.125, right + 0.125, strip_y + 0.35 + 0.125)
        rect(cell, "npc", x - 0.095, first - 0.095, right + 0.095, strip_y + 0.35 + 0.095)
        rect(cell, "rpm", x - 0.2, first - 0.2, right + 0.2, strip_y + 0.35 + 0.2)
        top = max(top, strip_y + 0.35 + 1.0)
    return top


def capacitors(cell, wiring, top):
    """MIM rows from top down, each with its met4 straps in the gap below it. Returns the
    bottom of the lowest row."""
    row_top = top
    for row, strap_order in zip(MIMS, STRAPS):
        side = max(size for _, _, _, size, _ in row)
        row_y = row_top - side
        contacts, grounded, sheet = [], [], True
        for name, top_net, bottom_net, size, column in row:
            x = MIM_X + column * MIM_COLUMN
            plate, _ = mim(cell, x, row_y, size, size, None, "bottom")
            contacts.append((plate[0], top_net, plate[1]))
            sheet = sheet and bottom_net == "gnd"
            if sheet:
                grounded.append(x + size)          # on the sheet that reaches the gnd line
            elif name == "XCK":
                rect(cell, "m3", x + size - 1.0, row_y - 1.3, x + size + 0.14, row_y)
                via(cell, x + size - 0.43, row_y - 0.8, "m3", "m4")
                contacts.append((x + size - 0.43, bottom_net, row_y - 0.8))
            elif name != "XCBP2":
                rect(cell, "m3", x - 0.14, row_y - 1.3, x + 1.0, row_y)
                via(cell, x + 0.43, row_y - 0.8, "m3", "m4")
                contacts.append((x + 0.43, bottom_net, row_y - 0.8))
            if name == "XCBP2":
                rect(cell, "m3", x - MIM_COLUMN + size, row_y - 0.14, x, row_y + size + 0.14)
        if grounded:
            rect(cell, "m3", SPINE["gnd"] - 0.25, row_y - 0.14, max(grounded) + 0.14, row_y + side + 0.14)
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
        strap_y = [row_y - 1.6 - index * STRAP_PITCH for index in range(len(straps))]
        for contact_x, net, contact_y in contacts:
            own = strap_y[[name for name, _ in straps].index(net)]
            crossed = [name for (name, end), y in zip(straps, strap_y) if y > own and end > contact_x - 0.8]
            assert not crossed, f"{net} strap stub crosses {crossed}"
            rect(cell, "m4", contact_x - 0.2, own - 0.2, contact_x + 0.2, contact_y)
        for (net, end), start, y in zip(straps, starts, strap_y):
            wiring.track(net, y, start, end, "m4")
        row_top = strap_y[-1] - 1.4
    return row_top


def column_bias():
    cell = gdstk.Cell("column_bias")
    wiring = Wiring(cell)

    # bottom up: resistors, nfet rows, p-wells, pfet rows, trim legs
    cursor = resistors(cell, wiring, 0.0)
    for name in ("CORE", "SOURCE", "LONG"):
        _, cursor = place_row(cell, wiring, "n", cursor + 0.5, name)
    _, cursor = pockets(cell, wiring, cursor + 0.9 + 10 * TRACK)
    cursor += 4.5
    for name in ("MIRRORS", "BUFFER", "REPLICA_BIAS", "BUFFER_BIAS"):
        _, cursor = place_row(cell, wiring, "p", cursor + 0.5, name)
    top = trim_legs(cell, wiring, cursor + 0.9 + 3 * TRACK)

    capacitors(cell, wiring, top)
    spans = wiring.finish()

    # ports and probed nets on their met3 lines
    for net in PORTS + PROBED:
        if net in spans:
            label(cell, "m3", net, SPINE[net], spans[net][0])
        else:
            net_y = next(y for name, y, *_ in wiring.tracks if name == net)
            x0 = next(x for name, y, x, *_ in wiring.tracks if name == net)
            label(cell, "m2", net, x0, net_y)

    # boundary, with every deep n-well 3.15 and every n-well 2.25 inside it
    (x0, y0), (x1, y1) = cell.bounding_box()
    rect(cell, "boundary", x0 - 3.15, y0 - 3.15, x1 + 3.15, y1 + 3.15)
    return cell
