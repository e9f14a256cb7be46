import gdstk

from devices import deep_well, degenerated_sink, down, hwire, label, length, mim, mos, sink, tap, up, via, vwire

# DEVICE SIZES (um), as in spice/cds_stage.spice
SIZE = {
    "XCc": (6.92, 6.92),
    "XCx": (3.66, 3.66),
    "XMcl": (0.42, 0.15),
    "XMf": (10, 0.5),
    "XMen": (2, 0.15),
    "XMs": (1, 2),          # XMs1 to XMs5
    "XMd": (0.42, 2),       # XMd1 to XMd5
    "XMsa": (3.5, 1.5),
}


def cds_stage():
    size = SIZE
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
