import gdstk

from devices import deep_well, down, fingers, hwire, label, length, mim, mos, rect, sink, tap, up, via, vwire

# DEVICE SIZES (um), as in spice/memory_bank.spice
SIZE = {
    "XMwf": (16, 0.15),     # two fingers of 8
    "XMen": (2, 0.15),
    "XMs": (1, 2),          # XMs1 to XMs4
    "XMwr": (2, 0.15),
    "XMbr": (1, 0.15),
    "XMc": (0.42, 0.5),     # XMc0 to XMc15 and the dummies
    "XCc": (3.01, 3.01),    # XCc0 to XCc15 and the dummies
    "XMrf": (12, 0.15),     # two fingers of 6
    "XMce": (2, 0.15),
}


def memory_bank():
    size = SIZE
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
