import argparse
import math
import os
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from ascura.measure import read_vectors

CORNERS = {"tt": (27, 1.8), "ss": (0, 1.71), "ff": (70, 1.89)}  # temperature in C, vdd in V
DEVICES = ("nfet_01v8", "pfet_01v8")
LENGTHS = (0.15, 0.5, 1, 2, 4, 8)
SWITCH_WIDTHS = (0.42, 1, 2, 4)
SWITCH_LENGTHS = (0.15, 0.5, 1, 2)
SWITCH_FIRST = {"nfet_01v8": 0.2, "pfet_01v8": 0.8}
SWITCH_LAST = {"nfet_01v8": 1.4, "pfet_01v8": 1.8}

WIDTH = 1.0
VDS = 0.9
VDS_DELTA = 0.01  # gds from a central difference over +-10 mV
VGS_STEP = 0.01
VGS_LAST = 1.8
SWITCH_STEP = 0.1
SWITCH_VDS = 0.01
DIFFUSION = 0.29  # source and drain extension in um

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

GMID_COLUMNS = ("vgs", "id_a", "id_per_w_a_per_um", "gm_s", "gm_over_id", "gds_s", "cgg_f", "ft_hz")
SWITCH_COLUMNS = ("w_um", "l_um", "level_v", "ron_ohm", "qch_c", "cov_f")
SWITCH_PROBES = ("id", "qg", "cgso", "cgdo")


def kit_library(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise FileNotFoundError(f"kit model library not found: {library}")
    return library


def switch_levels(device, vdd):
    count = int(math.floor((min(SWITCH_LAST[device], vdd) - SWITCH_FIRST[device]) / SWITCH_STEP + 1e-6)) + 1
    return [round(SWITCH_FIRST[device] + SWITCH_STEP * k, 3) for k in range(count)]


# DECK

def _instance(name, device, drain, gate, source, bulk, width, length):
    area = DIFFUSION * width
    perimeter = 2 * (width + DIFFUSION)
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} w={width} l={length}"
            f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def _probe(name, device, quantity):
    return f"@m.x{name}.msky130_fd_pr__{device}[{quantity}]"


def _gmid_name(device, index):
    return f"g{device[0]}{index}"


def _switch_name(device, width_index, length_index):
    return f"s{device[0]}{width_index}{length_index}"


def deck(corner, library, lengths):
    temperature, vdd = CORNERS[corner]
    lines = [f"* sizing tables at {corner}",
             f'.lib "{library}" {corner}',
             f".temp {temperature}",
             ".option reltol=1e-6 vntol=1e-9",
             ""]

    # The pfet source is at 0 V and its gate and drain supplies are connected
    # reversed, so every sweep value is a positive Vgs or Vsg.
    lines += ["* GM/ID",
              "vgn gn 0 0",
              f"vdn dn 0 {VDS}",
              "vgp 0 gp 0",
              f"vdp 0 dp {VDS}"]
    for index, length in enumerate(lengths):
        lines.append(_instance(_gmid_name("nfet_01v8", index), "nfet_01v8", "dn", "gn", "0", "0", WIDTH, length))
        lines.append(_instance(_gmid_name("pfet_01v8", index), "pfet_01v8", "dp", "gp", "0", "0", WIDTH, length))

    # The pfet switch has its source on the high side, so both devices conduct
    # in forward mode and the [id] probe reads the channel current.
    lines += ["",
              "* SWITCHES",
              f"vsng sng 0 {vdd}",
              "vsnl snl 0 0.5",
              f"vsnlow snl sns {SWITCH_VDS / 2}",
              f"vsnhigh snd snl {SWITCH_VDS / 2}",
              "vspg spg 0 0",
              f"vspw spw 0 {vdd}",
              "vspl spl 0 1.2",
              f"vsplow spl spd {SWITCH_VDS / 2}",
              f"vsphigh sps spl {SWITCH_VDS / 2}"]
    for width_index, width in enumerate(SWITCH_WIDTHS):
        for length_index, length in enumerate(SWITCH_LENGTHS):
            lines.append(_instance(_switch_name("nfet_01v8", width_index, length_index), "nfet_01v8",
                                   "snd", "sng", "sns", "0", width, length))
            lines.append(_instance(_switch_name("pfet_01v8", width_index, length_index), "pfet_01v8",
                                   "spd", "spg", "sps", "spw", width, length))

    gmid = {device: [_gmid_name(device, index) for index in range(len(lengths))] for device in DEVICES}
    switches = {device: [_switch_name(device, i, j) for i in range(len(SWITCH_WIDTHS))
                         for j in range(len(SWITCH_LENGTHS))] for device in DEVICES}
    lines += ["", ".control"]
    for device in DEVICES:
        for name in gmid[device]:
            lines.append(f"save {_probe(name, device, 'id')} {_probe(name, device, 'cgg')}")
        for name in switches[device]:
            lines.append("save " + " ".join(_probe(name, device, quantity) for quantity in SWITCH_PROBES))

    # Vgs runs one step past each end so that every tabulated point has a central difference.
    sweep = f"{-VGS_STEP} {VGS_LAST + 1.5 * VGS_STEP:.4f} {VGS_STEP}"
    for device, gate, drain in (("nfet_01v8", "vgn", "vdn"), ("pfet_01v8", "vgp", "vdp")):
        currents = " ".join(_probe(name, device, "id") for name in gmid[device])
        capacitances = " ".join(_probe(name, device, "cgg") for name in gmid[device])
        for label, vds in (("low", VDS - VDS_DELTA), ("high", VDS + VDS_DELTA), ("mid", VDS)):
            lines += [f"alter {drain} dc={vds}",
                      f"dc {gate} {sweep}",
                      f"wrdata gmid_{device}_{label}.txt {currents}"]
        lines.append(f"wrdata gmid_{device}_cgg.txt {capacitances}")

    for device, gate, level, on, off in (("nfet_01v8", "vsng", "vsnl", vdd, 0),
                                         ("pfet_01v8", "vspg", "vspl", 0, vdd)):
        levels = switch_levels(device, vdd)
        values = " ".join(_probe(name, device, quantity) for name in switches[device]
                          for quantity in SWITCH_PROBES)
        for state, gate_level in (("on", on), ("off", off)):
            lines += [f"alter {gate} dc={gate_level}",
                      f"dc {level} {levels[0]} {levels[-1] + SWITCH_STEP / 2:.3f} {SWITCH_STEP}",
                      f"wrdata switch_{device}_{state}.txt {values}"]

    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUN

def simulate(corner, library, folder, lengths):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "sizing.sp").write_text(deck(corner, library, lengths))
    result = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "sizing.sp"],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = (folder / "ngspice.log").read_text(errors="replace") if (folder / "ngspice.log").exists() else ""
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = "\n".join(errors[:5]) or result.stderr.strip()[-500:]
        raise RuntimeError(f"ngspice failed at {corner} in {folder} (exit {result.returncode})\n{detail}")


def _read(path, count, rows):
    names = [f"v{index}" for index in range(count)]
    vectors = read_vectors(path, names, scale="sweep")
    if vectors["sweep"].size != rows:
        raise RuntimeError(f"{path}: {vectors['sweep'].size} sweep points, expected {rows}")
    return vectors["sweep"], [vectors[name] for name in names]


def gmid_tables(folder, device, lengths):
    rows = int(round(VGS_LAST / VGS_STEP)) + 3
    vgs, current = _read(folder / f"gmid_{device}_mid.txt", len(lengths), rows)
    _, low = _read(folder / f"gmid_{device}_low.txt", len(lengths), rows)
    _, high = _read(folder / f"gmid_{device}_high.txt", len(lengths), rows)
    _, cgg = _read(folder / f"gmid_{device}_cgg.txt", len(lengths), rows)

    # gm comes from the sweep of the channel current and not from the [gm]
    # probe. The probe sees the nodes behind the kit's source and drain
    # resistors and reads 5 to 8 % high in strong inversion. The slope of
    # ln(ID) is taken because it stays exact in weak inversion.
    tables = {}
    for index, length in enumerate(lengths):
        drain = current[index]
        if not np.all(drain > 0):
            raise RuntimeError(f"{device} L={length}: drain current is not positive")
        gm_over_id = np.gradient(np.log(drain), vgs)
        gm = gm_over_id * drain
        gds = (high[index] - low[index]) / (2 * VDS_DELTA)
        capacitance = cgg[index]
        ft = gm / (2 * math.pi * capacitance)
        table = np.column_stack((vgs, drain, drain / WIDTH, gm, gm_over_id, gds, capacitance, ft))
        tables[length] = table[1:-1]
    return tables


def switch_tables(folder, device, vdd):
    levels = switch_levels(device, vdd)
    count = len(SWITCH_PROBES) * len(SWITCH_WIDTHS) * len(SWITCH_LENGTHS)
    level, on = _read(folder / f"switch_{device}_on.txt", count, len(levels))
    _, off = _read(folder / f"switch_{device}_off.txt", count, len(levels))

    # BSIM4 reports a pfet's current and charge with the signs of an nfet, so
    # on minus off is the channel charge as a magnitude for both types.
    rows = []
    for width_index, width in enumerate(SWITCH_WIDTHS):
        for length_index, length in enumerate(SWITCH_LENGTHS):
            index = len(SWITCH_PROBES) * (width_index * len(SWITCH_LENGTHS) + length_index)
            current = on[index]
            if not np.all(current > 0):
                raise RuntimeError(f"{device} switch W={width} L={length}: current is not positive")
            charge = on[index + 1] - off[index + 1]
            overlap = on[index + 2] + on[index + 3]
            for k in range(len(level)):
                rows.append((width, length, level[k], SWITCH_VDS / current[k], charge[k], overlap[k]))
    return np.array(rows)


def write_table(path, first_line, columns, table):
    with open(path, "w") as output:
        output.write(f"# {first_line}\n")
        output.write(",".join(columns) + "\n")
        for row in table:
            output.write(",".join(f"{value:.6g}" for value in row) + "\n")
    print(f"wrote {path}")


def generate(outdir, corners, lengths, pdk_root=None, work=None, command=None):
    library = kit_library(pdk_root)
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    command = command or f"python3 -m ascura.sizing {outdir}"
    written = []

    with tempfile.TemporaryDirectory(prefix="sizing_") as scratch:
        base = Path(work) if work else Path(scratch)
        for corner in corners:
            temperature, vdd = CORNERS[corner]
            folder = base / corner
            simulate(corner, library, folder, lengths)
            where = f"at {corner} ({temperature} C, vdd {vdd} V)"

            for device in DEVICES:
                if device.startswith("n"):
                    bias = f"Vds {VDS} V, swept Vgs in column vgs"
                else:
                    bias = f"Vsd {VDS} V, swept Vsg in column vgs, currents and gm as magnitudes"
                for length, table in gmid_tables(folder, device, lengths).items():
                    path = outdir / f"gmid_{device}_{corner}_l{length:g}.csv"
                    first = (f"Generated by {command}. {device} gm/ID {where}, W {WIDTH:g} um, L {length:g} um,"
                             f" {bias}. ID, gm, gds and cgg scale about linearly with W.")
                    write_table(path, first, GMID_COLUMNS, table)
                    written.append(path)

            for device in DEVICES:
                terminals = "gate on at vdd, bulk at gnd" if device.startswith("n") else "gate on at 0, bulk at vdd"
                path = outdir / f"switch_{device}_{corner}.csv"
                first = (f"Generated by {command}. {device} pass switch {where}, {terminals}."
                         f" ron_ohm at {SWITCH_VDS * 1000:g} mV across, centred on level_v."
                         " qch_c is the intrinsic gate charge with the gate on minus off, as a magnitude,"
                         " and leaves out the overlap charge, which is cov_f (cgso + cgdo) times the gate swing.")
                write_table(path, first, SWITCH_COLUMNS, switch_tables(folder, device, vdd))
                written.append(path)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m ascura.sizing")
    parser.add_argument("outdir")
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--length", action="append", type=float, help="gm/ID channel length in um")
    parser.add_argument("--quick", action="store_true", help="tt and L 0.15 um alone")
    parser.add_argument("--pdk-root")
    parser.add_argument("--work", help="keep the run folders here")
    options = parser.parse_args(argv)

    corners = options.corner or (["tt"] if options.quick else list(CORNERS))
    lengths = options.length or ([0.15] if options.quick else list(LENGTHS))
    command = shlex.join(["python3", "-m", "ascura.sizing"] + argv)
    generate(options.outdir, corners, lengths, options.pdk_root, options.work, command)


if __name__ == "__main__":
    try:
        main()
    except (FileNotFoundError, RuntimeError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        sys.exit(1)
