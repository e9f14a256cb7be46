import gdstk

from devices import deep_well, degenerated_sink, down, fingers, hwire, label, length, mim, mos, rect, sink, tap, up, via, vwire

# DEVICE SIZES (um), as in spice/pixel_core.spice
SIZE = {
    "XMtx": (0.6, 0.5),
    "XMrst": (0.42, 0.35),
    "XMdum": (0.42, 0.15),
    "XMip": (0.42, 0.15),
    "XMin": (0.42, 0.15),
    "XMsf": (5, 0.15),      # two fingers of 2.5
    "XCsf": (19.4, 4.6),
    "XMen": (2, 0.15),
    "XMs": (1, 2),          # XMs1 to XMs5
    "XMd": (0.42, 2),       # XMd1 to XMd5
}


def pixel_core():
    size = SIZE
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

    # sink and the output filter over it
    latchup, enable, units, degenerations, middle, ground = degenerated_sink(cell, hole[2] + 2.03, row, size, 5)
    cap_w, cap_l = size["XCsf"]
    plate, landing = mim(cell, latchup[0] + 0.5, 1.5, cap_w, cap_l, "left", "left")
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
                              ("vbs", "m2", units[-1]["g"][0], vbs_y), ("out", "m2", plate[0], out_y)):
        label(cell, layer, name, x, y)

    # boundary for tiling in a column
    # Every deep n-well keeps 3.15 and every n-well 2.25 from it, half of the kit's 6.3 between
    # deep n-wells and 4.5 from a deep n-well to an n-well, so abutted cells stay legal.
    rect(cell, "boundary", -3.15, -3.15, ground[0] + 1.0, well_top + 3.15)
    return cell
