import gdstk

from cds_stage import cds_stage
from devices import LAYERS, TEXT, hwire, label, rect, snap, via, vwire
from memory_bank import memory_bank
from passive_amp import passive_amp
from pixel_core import pixel_core

# SHARED TRACKS
# Lines that a column shares, on metal 3 from the bottom edge to the top edge, (name, width).
# The bias lines lie between gnd and vdd, away from the column line and the burst controls,
# which would couple their edges into them along the whole column.
SHARED = [("col", 0.5), ("gnd", 0.8), ("vbn", 0.5), ("vbs", 0.5), ("vpre", 0.5), ("vdd", 0.8),
          ("bias_en", 0.5), ("wr_en", 0.5), ("tx", 0.5), ("fd_rst_n", 0.5), ("clamp_n", 0.5),
          ("sample", 0.5), ("inv", 0.5), ("dep_n", 0.5)]
TRACK_EDGE = 0.6     # first track's left side
TRACK_GAP = 0.4

# Readout lines on metal 2 above the memory bank, each from its own gate to the right edge
READOUT = ["col_en", "bus_rst"] + [f"sel{k}" for k in range(16)]
READOUT_PITCH = 0.5
READOUT_WIDTH = 0.2

# PLACEMENT (um)
# Block origins from the cell's lower left corner. pixel_core sits in the memory bank's outline,
# right of its sink and below its cells, and passive_amp in the corner that the readout lines
# leave free below cds_stage. The memory bank's deep n-well keeps 4.5 from the bottom edge and
# cds_stage's 3.15 from the top edge.
BLOCK_X = 16.8
MEMORY_Y = 4.5
READOUT_Y = 17.2     # lowest readout line, from the memory bank's origin
CORE_X = BLOCK_X + 42.3
CORE_Y = MEMORY_Y + 0.6
AMP_X = BLOCK_X - 1.7
AMP_Y = MEMORY_Y + 20.4
CDS_Y = MEMORY_Y + 30.1
SF_X = BLOCK_X + 10.6  # sf's column, between the memory bank's reader and its cells
HEIGHT = round(CDS_Y + 14.595 + 3.15, 3)
WIDTH = BLOCK_X + 89.3

PIN_LAYER = {"li": "li1", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4"}


def track_positions():
    positions, x = {}, TRACK_EDGE
    for name, width in SHARED:
        positions[name] = (x + width / 2, width)
        x += width + TRACK_GAP
    return positions


def port(block, name):
    """Label point and wire of a block's port: the box of the longest piece of its metal under
    the label."""
    text = next((one for one in block.labels if one.text == name), None)
    if text is None:
        raise KeyError(f"{block.name} has no port {name}")
    layer = next(key for key, value in TEXT.items() if value == (text.layer, text.texttype))
    drawing = LAYERS[layer]
    pieces = [polygon.bounding_box() for polygon in block.polygons
              if (polygon.layer, polygon.datatype) == drawing and polygon.contain(text.origin)]
    if not pieces:
        raise KeyError(f"the label {name} of {block.name} lies on no {layer} shape")
    box = max(pieces, key=lambda box: max(box[1][0] - box[0][0], box[1][1] - box[0][1]))
    return layer, text.origin, box


def place(cell, block, x, y):
    cell.add(gdstk.Reference(block, (x, y)))
    return lambda name: _moved(port(block, name), x, y)


def _moved(found, x, y):
    layer, (px, py), ((x0, y0), (x1, y1)) = found
    return layer, (px + x, py + y), ((x0 + x, y0 + y), (x1 + x, y1 + y))


def pixel(pins=None):
    """The pixel cell. pins, when given, collects each port's (name, layer, box) for the LEF."""
    cell = gdstk.Cell("pixel")
    tracks = track_positions()
    pins = [] if pins is None else pins

    blocks = {"memory": memory_bank(), "cds": cds_stage(), "amp": passive_amp(), "core": pixel_core()}
    memory = place(cell, blocks["memory"], BLOCK_X, MEMORY_Y)
    cds = place(cell, blocks["cds"], BLOCK_X, CDS_Y)
    amp = place(cell, blocks["amp"], AMP_X, AMP_Y)
    core = place(cell, blocks["core"], CORE_X, CORE_Y)

    # shared tracks
    for name, (x, width) in tracks.items():
        vwire(cell, "m3", x, width / 2, HEIGHT - width / 2, width)
        label(cell, "m3", name, x, 0.5)
        pins.append((name, "m3", (x - width / 2, 0, x + width / 2, HEIGHT)))

    def stub(name, found, end=None):
        """A metal 2 wire at the port's height from its track to the port's wire."""
        _, (px, py), ((x0, _), _) = found
        x = tracks[name][0]
        hwire(cell, "m2", x, end if end is not None else x0 + 0.185, py)
        via(cell, x, py, "m2", "m3")

    def dogleg(name, y, x, port_y):
        """A metal 2 wire from its track at y to x, and down or up to the port's height."""
        hwire(cell, "m2", tracks[name][0], x, y)
        via(cell, tracks[name][0], y, "m2", "m3")
        vwire(cell, "m2", x, y, port_y)

    # memory bank
    for name in ("col", "vdd", "gnd", "vbn"):
        stub(name, memory(name))
    # bias_en keeps 2 um from the bias lines' stubs, whose sinks it switches, so that its edges
    # couple no more into them than the sinks do
    _, (px, py), _ = memory("bias_en")
    via(cell, px, py, "m1", "m2")
    dogleg("bias_en", MEMORY_Y + 5.5, px, py)

    # wr_en leaves on metal 1 first, clear of the write switch's drain on metal 2
    _, (px, py), _ = memory("wr_en")
    hwire(cell, "m1", px - 0.8, px, py, 0.23)
    via(cell, px - 0.8, py, "m1", "m2")
    hwire(cell, "m2", tracks["wr_en"][0], px - 0.8, py)
    via(cell, tracks["wr_en"][0], py, "m2", "m3")

    # cds_stage
    for name in ("vdd", "clamp_n", "vpre", "sample", "vbs", "gnd"):
        stub(name, cds(name))
    _, (px, py), _ = cds("bias_en")
    dogleg("bias_en", CDS_Y + 6.0, px - 1.0, py)

    # passive_amp, in the corner that the readout lines leave free below cds_stage
    for name in ("gnd", "vdd", "inv", "dep_n"):
        stub(name, amp(name))

    # g on one metal 3 column through the varactor's via stack, from the write follower's
    # gate up to cds_stage's output
    _, (g_x, g_y), _ = amp("g")
    _, (px, py), _ = memory("in")
    py -= 0.095                  # keeps the metal 2 clear of the gnd shield above the gate
    via(cell, px, py, "m1", "m2")
    hwire(cell, "m2", g_x, px, py)
    via(cell, g_x, py, "m2", "m3")
    g_bottom = py
    _, (px, py), _ = cds("out")
    hwire(cell, "m2", px, g_x, py)
    via(cell, g_x, py, "m2", "m3")
    vwire(cell, "m3", g_x, g_bottom, py)
    label(cell, "m3", "g", g_x, (g_y + py) / 2)

    # sf on metal 3, from pixel_core's filter via (its out label) down below the memory bank's
    # lines, left and up its own column into the coupling capacitor's bottom plate
    _, (filter_x, oy), _ = core("out")
    sf_y = MEMORY_Y - 3.8
    vwire(cell, "m3", filter_x, sf_y, oy)
    hwire(cell, "m3", SF_X, filter_x, sf_y)
    vwire(cell, "m3", SF_X, sf_y, CDS_Y + 8.8)
    label(cell, "m3", "sf", SF_X, MEMORY_Y + 5.0)

    # pixel_core
    # gnd runs on from the memory bank's, and vdd comes along the memory bank's below it and up
    # to the n-well ring on metal 1, across gnd
    _, (px, py), ((x0, _), _) = core("gnd")
    _, (mx, my), ((_, _), (mx1, _)) = memory("gnd")
    rect(cell, "m2", mx1 - 0.2, min(py, my) - 0.185, x0 + 0.2, max(py, my) + 0.185)
    _, (px, py), _ = core("vdd")
    _, (mx, my), ((_, _), (mx1, _)) = memory("vdd")
    hwire(cell, "m2", mx1 - 0.185, px, my)
    via(cell, px, my, "m1", "m2")
    vwire(cell, "m1", px, my, py, 0.23)
    stub("fd_rst_n", core("fd_rst_n"))
    _, (px, py), _ = core("tx")
    via(cell, px, py, "m1", "m2")
    stub("tx", core("tx"), px)

    # vbs comes in under the follower's p-well and bias_en on metal 4 over it, since across it
    # they added 0.2 fF to FD, and bias_en on metal 2 beside g's stub added 1.5 fF to g
    _, (px, py), _ = core("bias_en")
    y = CORE_Y + 8.4
    hwire(cell, "m4", tracks["bias_en"][0], px - 1.0, y)
    via(cell, tracks["bias_en"][0], y, "m3", "m4")
    via(cell, px - 1.0, y, "m2", "m4")
    vwire(cell, "m2", px - 1.0, y, py)
    _, (px, py), ((x0, _), _) = core("vbs")
    dogleg("vbs", CORE_Y + 0.3, x0 + 0.185, py)

    # pd and fd, the photodiode model's and charge source's nodes
    _, (px, py), _ = core("pd")
    label(cell, "m2", "pd", px, py)
    pins.append(("pd", "m2", (px - 0.185, py - 0.185, px + 0.185, py + 0.185)))
    _, (px, py), _ = core("fd")
    label(cell, "m1", "fd", px, py)
    pins.append(("fd", "m1", (px - 0.085, py - 0.2, px + 0.085, py + 0.2)))

    # readout lines, each from its gate up on metal 1 and out to the right edge on metal 2
    for index, name in enumerate(READOUT):
        _, (px, py), _ = memory(name)
        y = MEMORY_Y + READOUT_Y + index * READOUT_PITCH
        vwire(cell, "m1", px, py, y, 0.23)
        via(cell, px, y, "m1", "m2")
        hwire(cell, "m2", px, WIDTH - READOUT_WIDTH / 2, y, READOUT_WIDTH)
        label(cell, "m2", name, WIDTH - 0.2, y)
        pins.append((name, "m2", (WIDTH - 1.0, y - READOUT_WIDTH / 2, WIDTH, y + READOUT_WIDTH / 2)))

    # boundary at the column pitch
    rect(cell, "boundary", 0, 0, WIDTH, HEIGHT)
    return cell


def pixel_column3():
    pins = []
    unit = pixel(pins)
    cell = gdstk.Cell("pixel_column3")
    for row in range(3):
        cell.add(gdstk.Reference(unit, (0, row * HEIGHT)))
    for name, layer, (x0, y0, x1, y1) in pins:
        if name in dict(SHARED):
            label(cell, layer, name, (x0 + x1) / 2, 0.5)
            continue
        for row in range(3):
            label(cell, layer, f"{name}_{row}", (x0 + x1) / 2, (y0 + y1) / 2 + row * HEIGHT)
    rect(cell, "boundary", 0, 0, WIDTH, 3 * HEIGHT)
    return cell


# LEF
def lef(cell, pins):
    """Abstract of a block cell: its boundary as SIZE, the pins that pixel() recorded, and every
    other piece of metal as an obstruction."""
    flat = cell.copy(cell.name).flatten()
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0 0 ;", "  ORIGIN 0 0 ;",
             f"  SIZE {WIDTH:.3f} BY {HEIGHT:.3f} ;"]
    for name, layer, box in pins:
        use = {"vdd": "POWER", "gnd": "GROUND"}.get(name, "SIGNAL")
        direction = "INOUT" if name in ("vdd", "gnd", "col", "pd", "fd") else "INPUT"
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {PIN_LAYER[layer]} ;", "        RECT " + " ".join(f"{value:.3f}" for value in box) + " ;",
                  "    END", f"  END {name}"]
    lines.append("  OBS")
    for layer in ("li", "m1", "m2", "m3", "m4"):
        shapes = [polygon for polygon in flat.polygons if (polygon.layer, polygon.datatype) == LAYERS[layer]]
        holes = [gdstk.rectangle(box[:2], box[2:]) for _, pin_layer, box in pins if pin_layer == layer]
        rest = gdstk.boolean(shapes, holes, "not")
        if not rest:
            continue
        lines.append(f"    LAYER {PIN_LAYER[layer]} ;")
        for polygon in rest:
            points = " ".join(f"{snap(x):.3f} {snap(y):.3f}" for x, y in polygon.points)
            lines.append(f"      POLYGON {points} ;")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
