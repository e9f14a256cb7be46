from pathlib import Path

from . import frames
from .ngspice import includes

PIXEL = Path(__file__).resolve().parent.parent / "spice" / "pixel.spice"

PORTS = ("vdd 0 pd fd tx fd_rst_n clamp_n sample inv dep_n " + " ".join(f"sel{k}" for k in range(16))
         + " wr_en bus_rst bias_en col_en trim0 trim1 trim2 trim3 col")

DRAWN = ("cds_stage", "passive_amp", "memory_bank")

PIN_LEVEL = 1.6      # V, keeps TX in deep cut-off with its gate at vdd, as an empty pinned photodiode does
PD_CAPACITANCE = 10e-15
TX_WINDOW = 10e-9    # s, at s = 1
COLUMN_LOAD = 1e-12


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
        "* PIXEL",
        f"Xp {PORTS} pixel",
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


def buffers(names):
    """One kit buffer per control line, powered from vdd."""
    return [f"Xbuf_{name} {name}_in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in names]


def extracted_blocks(netlist, blocks=DRAWN):
    """Blocks whose subcircuit in netlist carries capacitor elements, which the schematics of
    the drawn blocks do not have and their extracted netlists do."""
    bodies, name = {}, None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower() if len(words) > 1 else None
            bodies[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None:
            bodies[name].append(keyword)
    missing = [block for block in blocks if block not in bodies]
    if missing:
        raise ValueError(f"{netlist}: no subcircuit {', '.join(missing)}")
    return [block for block in blocks if any(word.startswith("c") for word in bodies[block])]
