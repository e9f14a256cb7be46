from pathlib import Path

import numpy as np

from . import frames
from .ngspice import includes

PIXEL = Path(__file__).resolve().parent.parent / "spice" / "pixel.spice"

PORTS = ("vdd 0 pd fd tx fd_rst_n clamp_n sample inv dep_n " + " ".join(f"sel{k}" for k in range(16))
         + " wr_en bus_rst bias_en col_en vbn vbs vpre col")

DRAWN = ("cds_stage", "passive_amp", "memory_bank", "pixel_core", "column_bias")

PIN_LEVEL = 1.6      # V, keeps TX in deep cut-off with its gate at vdd, as an empty pinned photodiode does
PD_CAPACITANCE = 10e-15
TX_WINDOW = 10e-9    # s, at s = 1
COLUMN_LOAD = 1e-12
FULL_SCALE = 0.85e-15  # C, about 0.4 V at the memory node with FD near 3.8 fF


def preamble(header, netlist):
    """Models and cells from signoff, and the pixel that wires the cells."""
    return includes(header, netlist) + f'.include "{PIXEL}"'


def pixel(code):
    """Supply, trim levels, the pixel and its photodiode model."""
    trims = [f"Vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(4)]
    return [
        "* SUPPLY AND TRIM",
        "Vdd vdd 0 {vdd}",
        *trims,
        "",
        "* PHOTODIODE MODEL",
        "* The pinned photodiode is held at its pinning level through its capacitance. Its charge",
        "* packet, q times the frame's level, is drawn from FD while tx is high, so transfer is complete.",
        f"Vpin pin 0 {PIN_LEVEL}",
        "Rpin pin pd 1k",
        f"Cpd pd 0 {PD_CAPACITANCE:g}",
        f"Bph fd 0 i={{q/(s*{TX_WINDOW:g})}}*v(level)*min(max((v(tx)-0.3*vdd)/(0.4*vdd),0),1)",
        "",
        "* PIXEL AND ITS COLUMN BIAS",
        f"Xp {PORTS} pixel",
        "Xbias vdd 0 trim0 trim1 trim2 trim3 bias_en vbn vbs vpre col column_bias",
        "",
        "* COLUMN LINE",
        "* wire of a column of pixels and its sampler",
        f"Ccol col 0 {COLUMN_LOAD:g}",
    ]


def level_source(levels):
    """Light level of each frame, as a PWL voltage stepping at the frame starts. The scene
    before the burst, which the flush frame clears, is at the level of frame 0."""
    points = ["0 {l0}"]
    for frame in range(1, len(levels)):
        start = f"t0+s*{frame * frames.FRAME * frames.STEP:.4g}"
        points.append(f"{{{start}}} {{l{frame - 1}}}")
        points.append(f"{{{start}+{frames.EDGE:g}}} {{l{frame}}}")
    params = " ".join(f"l{frame}={level}" for frame, level in enumerate(levels))
    return [f".param {params}", f"Vlevel level 0 pwl({' '.join(points)})"]


def burst_controls(levels):
    """Light levels and the burst's controls through kit buffers. Of the readout only the bus
    resets run, so that the stored levels can be read with the bus at gnd."""
    controls = frames.CONTROLS + ["bus_rst", "col_en"]
    return [
        *level_source(levels),
        *[frames.pwl(name) for name in frames.CONTROLS],
        frames.pwl("bus_rst", readout=True),
        "Vcol_en col_en_in 0 0",
        *buffers(controls),
    ]


def buffers(names):
    """One kit buffer per control line, powered from vdd."""
    return [f"Xbuf_{name} {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in names]


def extracted_blocks(netlist, blocks=DRAWN):
    """Blocks whose subcircuit in netlist carries capacitor elements, which the schematics of
    the drawn blocks do not have and their extracted netlists do."""
    text = Path(netlist).read_text()
    try:
        bodies = {block: _subcircuit(text, block) for block in blocks}
    except ValueError as error:
        raise ValueError(f"{netlist}: {error}") from None
    return [block for block in blocks if any(line.lower().startswith("c") for line in bodies[block])]


def frame_steps(dark, light, start, cells):
    """FD step and stored memory step of each frame, light against dark, from two burst
    records whose frame 0 begins at start. Frame k is stored in cells[k]."""
    at = lambda run, node, time: float(np.interp(time, run["time"], run[node]))
    stored = start + frames.STORED_AT
    fd_steps, memory_steps = [], []
    for frame, cell in enumerate(cells):
        begin = start + frame * frames.FRAME * frames.STEP
        drop = lambda run: at(run, "v(fd)", begin + frames.FD_BEFORE_TX) - at(run, "v(fd)", begin + frames.FD_AFTER_TX)
        fd_steps.append(drop(light) - drop(dark))
        memory_steps.append(at(dark, cell, stored) - at(light, cell, stored))
    return fd_steps, memory_steps


def _subcircuit(text, block):
    """Element lines of one subcircuit, with continuation lines joined."""
    lines, inside = [], False
    for raw in text.splitlines():
        raw = raw.split(";")[0]
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == block
            continue
        if keyword == ".ends":
            if inside:
                return lines
            continue
        if inside:
            if keyword == "+" and lines:
                lines[-1] += " " + raw.strip()[1:]
            else:
                lines.append(raw.strip())
    raise ValueError(f"no subcircuit {block}")


def _devices(lines):
    """Transistors as {instance: (model, nets, w, l)}, lower case, w the width of all m
    fingers together."""
    devices = {}
    for line in lines:
        words = line.lower().split()
        if not words[0].startswith("x"):
            continue
        model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__") and "fet" in word), None)
        if model is None:
            continue
        drain, gate, source, bulk = words[1:5]
        nets = (tuple(sorted((drain, source))), gate, bulk)   # extraction may swap drain and source
        size = dict(word.split("=", 1) for word in words if "=" in word)
        width = float(size["w"]) * float(size.get("m", 1))
        devices[words[0]] = (model, nets, round(width, 3), round(float(size["l"]), 3))
    return devices


def device_names(schematic, netlist, block):
    """Instances in netlist of each transistor of block's schematic, matched by model,
    terminals and size. Extraction renumbers devices but keeps the labelled nets, and a
    device drawn as fingers is matched by their summed width. Devices found whole are taken
    first, so that a finger never stands in for one. Parallel copies drawn as fingers share
    the fingers out in turn, which is all that their equal nets allow."""
    wanted = _devices(_subcircuit(Path(schematic).read_text(), block))
    found = _devices(_subcircuit(Path(netlist).read_text(), block))
    order = lambda name: (len(name), name)
    names, used = {}, set()
    for name, size in sorted(wanted.items()):
        whole = [other for other in sorted(found, key=order) if other not in used and found[other] == size]
        if whole:
            names[name] = whole[:1]
            used.add(whole[0])
    for name, (model, nets, width, length) in sorted(wanted.items()):
        if name in names:
            continue
        picked, total = [], 0.0
        for other in sorted(found, key=order):
            model_found, nets_found, width_found, length_found = found[other]
            if other in used or (model_found, nets_found, length_found) != (model, nets, length):
                continue
            if total + width_found < width + 1e-3:
                picked.append(other)
                total += width_found
        if not picked or abs(total - width) >= 1e-3:
            raise ValueError(f"{netlist}: no transistor of {block} matches {name} ({model} {nets} W={width} L={length})")
        names[name] = picked
        used.update(picked)
    return names
