import gdstk

from devices import down, fingers, hwire, label, mim, mos, rect, tap, up, via, vwire

# DEVICE SIZES (um), as in spice/passive_amp.spice
SIZE = {
    "XMvar": (7.7, 2),      # two fingers of 3.85
    "XCp": (4.1, 4.1),
    "XMinv": (1, 0.15),
    "XMdep": (1, 0.15),
}


def passive_amp():
    size = SIZE
    cell = gdstk.Cell("passive_amp")
    gnd_y, sd_y, vdd_y = -0.9, -1.5, -2.1
    inv_y = max(size["XMinv"][0], size["XMvar"][0] / 2, size["XMdep"][0]) + 1.0
    dep_y = inv_y + 0.6

    # devices, the MIM right of the pfet's n-well, clear of the varactor's via stack and of the
    # pixel's sf column, which passes over the pfet
    ground = tap(cell, "p", 0, 0, 0.5, 1.0)
    inv = mos(cell, "n", 1.5, 0, *size["XMinv"])
    var_w, var_l = size["XMvar"]
    var = fingers(cell, "n", inv["box"][2] + 1.0, 0, var_w / 2, var_l, 2)
    dep = mos(cell, "p", var["box"][2] + 1.3, 0, *size["XMdep"])
    well = tap(cell, "n", dep["box"][2] + 0.63, 0, 0.5, 1.0)
    rect(cell, "nwell", dep["box"][0] - 0.2, -0.2, well[0] + 0.45, max(dep["box"][3], 1.0) + 0.2)
    cap_w, cap_l = size["XCp"]
    cap_x = well[0] + 3.7
    plate, landing = mim(cell, cap_x, 0, cap_w, cap_l, "bottom", "left")

    # gnd
    vwire(cell, "m1", ground[0], ground[1], gnd_y)
    via(cell, ground[0], gnd_y, "m1", "m2")
    down(cell, inv["s"], gnd_y)
    vwire(cell, "m2", landing[0], landing[1], gnd_y)
    hwire(cell, "m2", ground[0], landing[0], gnd_y)

    # sd
    for terminal in (inv["d"], *var["s"], *var["d"], dep["s"]):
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
