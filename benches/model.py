import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ascura import frames, measure, model, pixel_bench, tester
from ascura.ngspice import includes, run_deck

NOISE_DECKS = ROOT / "benches" / "noise"
AMP_DECK = ROOT / "benches" / "amp.sp"
SCHEMATICS = ROOT / "spice"
BLOCKS = {"xcore": "pixel_core", "xcds": "cds_stage", "xmem": "memory_bank", "xamp": "passive_amp",
          "xbias": "column_bias"}
GAMMA = 2 / 3                # thermal noise coefficient of the equations, long-channel saturation
FULL_SCALE = pixel_bench.FULL_SCALE  # C at level 3
LEVELS = [3 * frame / 15 for frame in range(16)]  # dark to full scale across the burst
GAIN_FRAME = 8               # about half scale
START = 120e-9               # frame 0, after the warm-up and flush frames
NOISE_CORNERS = ("tt",)      # corners of rows noise and noise_stretch
GAIN_DECKS = ("cds",)        # front_gain of model_gain; its write_gain comes from the stages deck
CELLS = [f"v(xp.xmem.m{k})" for k in range(16)]
NODES = ["v(fd)"] + CELLS
COLUMN = "v(col)"
DEVICE = re.compile(r"\b(xcore|xcds|xmem|xamp|xbias)\.(x\w+)\b")


# DECKS
def temperature(header):
    match = re.search(r"^\.temp\s+(\S+)", Path(header).read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{header} sets no temperature")
    return float(match.group(1))


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise ValueError(f"expected one '{old}' in the deck, found {text.count(old)}")
    return text.replace(old, new)


def rename(text, names):
    """Instance names of the schematic's devices replaced by those of netlist. A device drawn as
    fingers becomes all of them, which only a foreach list can take."""
    def swap(match):
        prefix, device = match.groups()
        found = names[prefix].get(device)
        if found is None:
            return match.group(0)
        after = text[match.end():match.end() + 1]
        if len(found) > 1 and after == ".":
            raise ValueError(f"{prefix}.{device} is drawn as fingers and is named alone in the deck")
        return " ".join(f"{prefix}.{name}" for name in found)
    return DEVICE.sub(swap, text)


def template(path, header, netlist, code, names, extra=()):
    """A deck written for the schematic at code 8, run on netlist at the trim code, with
    lines put at the start of its control section."""
    lines = path.read_text().splitlines()[1:]
    lines = [line for line in lines if not line.startswith(".param vdd=") and line.strip() != ".end"]
    text = "\n".join(lines)
    text = replace_once(text, "Xbias vdd 0 lo lo lo vdd ", "Xbias vdd 0 trim0 trim1 trim2 trim3 ")
    text = replace_once(text, ".control\n", ".control\n" + "".join(f"{line}\n" for line in extra))
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}" for bit in range(4))
    return includes(header, netlist) + trims + "\n" + rename(text, names)


def operating_point(label, names, prefix, devices, quantity):
    """Control lines that print the sum of one op quantity over nfets of a block."""
    terms = [f"@m.{prefix}.{name}.msky130_fd_pr__nfet_01v8[{quantity}]"
             for device in devices for name in names[prefix][device]]
    return [f"let {label} = {' + '.join(terms)}", f"print {label}"]


# CHAIN
def chain_deck(header, netlist, code, readout=True):
    """Two bursts, dark and graded. With readout the graded one runs on through the readout,
    whose column the model reads back as the burst bench does."""
    burst_end = START + frames.STORED_AT + 1e-9
    read_end = START + frames.READ_END * frames.STEP
    graded = [f"save {' '.join(NODES)} {COLUMN}", f"tran 0.1n {read_end:g}",
              f"wrdata chain_light.txt {' '.join(NODES)}", f"wrdata chain_read.txt {COLUMN}"]
    if not readout:
        graded = [f"save {' '.join(NODES)}", f"tran 0.1n {burst_end:g}",
                  f"wrdata chain_light.txt {' '.join(NODES)}"]
    controls = frames.CONTROLS + ["bus_rst", "col_en"]
    return "\n".join([
        pixel_bench.preamble(header, netlist),
        f".param t0={START:g} s=1 q={FULL_SCALE / 3:g}",
        *pixel_bench.pixel(code),
        "",
        "* CONTROLS, KIT BUFFERS",
        *pixel_bench.level_source([0] * 16),
        *[frames.pwl(name, readout=True) for name in controls],
        *pixel_bench.buffers(controls),
        "",
        ".control",
        f"save {' '.join(NODES)}",
        f"tran 0.1n {burst_end:g}",
        f"wrdata chain_dark.txt {' '.join(NODES)}",
        *[f"alterparam l{k}={level:.6g}" for k, level in enumerate(LEVELS)],
        "reset",
        *graded,
        ".endc",
    ])


def read_back(light, column):
    """Slope and offset of the graded burst's decoded read-back against its stored cell
    levels, with the column sampled and decoded as the burst bench does."""
    at = lambda run, node, times: np.interp(times, run["time"], run[node])
    starts = START + (frames.BURST_END + frames.CELL_SLOT * np.arange(16)) * frames.STEP
    reset, released, shared = (at(column, COLUMN, starts + offset)
                               for offset in (frames.RESET_AT, frames.RELEASED_AT, frames.SHARED_AT))
    stored = np.array([at(light, cell, START + frames.STORED_AT) for cell in CELLS])
    decoded = measure.shared_level(reset, released, shared, frames.SHARE)
    return measure.read_slope(stored, decoded)


# STAGE GAINS
def stage_deck(header, netlist, code):
    """The amplifier bench with cell 0 written in its second frame, as in a burst: sel0 rises
    with the boost and falls a step before dep_n, so the write gain has the switch opened."""
    text = template(AMP_DECK, header, netlist, code, {prefix: {} for prefix in BLOCKS})
    text = replace_once(text, "Xmem vdd 0 g lo ", "Xmem vdd 0 g sel0 ")
    text = replace_once(text, "95n {vdd} 95.1n 0)", "95n {vdd} 95.1n 0 115n 0 115.1n {vdd})")
    text = replace_once(text, "Xb4 dep_in 0 0 vdd vdd dep_n sky130_fd_sc_hd__buf_2",
                        "Xb4 dep_in 0 0 vdd vdd dep_n sky130_fd_sc_hd__buf_2\n"
                        "Vsel sel_in 0 pwl(0 0 95n 0 95.1n {vdd} 112.5n {vdd} 112.6n 0)\n"
                        "Xb5 sel_in 0 0 vdd vdd sel0 sky130_fd_sc_hd__buf_2")
    text = text.replace("tran 0.05n 112n", "tran 0.05n 125n")
    text = replace_once(text, "meas tran g2_dark find v(g) at=110n",
                        "meas tran g2_dark find v(g) at=110n\nmeas tran cell_dark find v(xmem.m0) at=122n")
    text = replace_once(text, "meas tran g2_light find v(g) at=110n",
                        "meas tran g2_light find v(g) at=110n\nmeas tran cell_light find v(xmem.m0) at=122n")
    text = replace_once(text, "print gain sample_gain g1_step_mv",
                        "let write_gain = (tran1.cell_dark - cell_light) / (tran1.g2_dark - g2_light)\n"
                        "print gain sample_gain g1_step_mv write_gain")
    return text


# TERMS
def stored_gain(figures):
    """The model's stored-frame gain: FD to g while g samples, the sample switch's release, the
    boost, and the write with the cell switch opened."""
    return model.stored_gain(figures["front_gain"], figures["sample_gain"], figures["gain"],
                             figures["write_gain"])


def terms(figures, temp_c):
    """Noise power at FD of every term, with where it comes from and the node it is taken at."""
    f = figures
    a_x, a_g = f["x_gain"], f["front_gain"]
    a_mem = stored_gain(f)
    to_cell = f["read_slope"]
    c_x, c_g, c_mem, c_bus = (f[name] * 1e-15 for name in ("x_cap_ff", "g_cap_ff", "cell_cap_ff", "bus_cap_ff"))
    share = f["read_slope"] / f["read_gain"]
    residue = abs(frames.SHARE - share) / (1 - share)
    cds_source = 1 / (f["cds_gm"] + f["cds_gds"] + cds_sink(f)[1])
    write_source = 1 / (f["write_gm"] + f["write_gds"] + f["write_sink_gds"])
    write_switch = 1 / f["write_switch_gds"] + 1 / f["cell_switch_gds"]
    rows = [
        ("cds_rst", "X", model.cds_rst(c_x, a_x, temp_c) * a_x**2, a_x, "equation (9), clamp kT/C on X"),
        ("cds_samp", "g", model.cds_samp(c_g, 1, temp_c, 1 / f["sample_switch_gds"], cds_source), a_g,
         "equation (9), sample switch part of kT/C on g"),
        ("pix_sf", "g", (f["sf1_noise_uv"] * 1e-6) ** 2, a_g, ".noise, SF1 at clamp release and sample"),
        ("cds_sf", "g", (f["cds_noise_uv"] * 1e-6) ** 2, a_g, ".noise, CDS follower and sink"),
        ("mem", "cell", model.mem(c_mem, 1, temp_c, write_switch, write_source), a_mem,
         "equation (8), cell and bus switch part of kT/C on the cell"),
        ("mem_sf", "cell", (f["write_noise_uv"] * 1e-6) ** 2, a_mem, ".noise, write follower and sink"),
        ("mem_rst", "cell", model.mem_rst(c_bus, c_mem, 1, residue, temp_c), a_mem,
         "equation (8), bus reset kT/C left by the decode"),
        ("bias", "cell", (f["bias_cell_uv"] * 1e-6) ** 2, a_mem, ".noise, vpre, vbn and vbs together"),
        ("column_sf", "cell", (f["read_noise_uv"] * 1e-6 / to_cell) ** 2, a_mem,
         ".noise, read follower and column source after the decode"),
        ("share_switch", "cell", (f["share_noise_uv"] * 1e-6 / to_cell) ** 2, a_mem,
         ".noise, cell switch while sharing, after the decode"),
        ("bus_live", "cell", (f["reset_live_uv"] * 1e-6 / to_cell) ** 2, a_mem,
         ".noise, bus reset switch during sample A"),
    ]
    table = {}
    for name, node, at_node, gain, source in rows:
        table[name] = {"node": node, "at_node_uv": at_node**0.5 * 1e6, "gain_to_fd": gain,
                       "at_fd": model.spectral(at_node**0.5, gain), "source": source}
    return table


def cds_sink(figures):
    """Transconductance and output conductance of the CDS follower's degenerated sink."""
    f = figures
    return model.degenerated(f["cds_sink_gm"], f["cds_sink_gmb"], f["cds_sink_gds"], f["cds_degeneration_gds"])


def bias_parts(figures):
    """Each bias line alone and all three together, in uV at FD. Only the last is a term of
    the total, because the lines carry the same reference noise."""
    a_mem = stored_gain(figures)
    lines = {"vpre": "vpre_cell_uv", "vbn": "vbn_cell_uv", "vbs": "vbs_cell_uv", "together": "bias_cell_uv"}
    return {line: model.spectral(figures[name] * 1e-6, a_mem) ** 0.5 * 1e6 for line, name in lines.items()}


def equations(figures, temp_c):
    """Follower terms from equations (8) and (10) with the op's gm, to set beside .noise."""
    f = figures
    a_mem = stored_gain(f)
    sink_gm, sink_gds = cds_sink(f)
    cds = model.cds_sf(f["cds_gm"], sink_gm, f["cds_gds"] + sink_gds, f["g_cap_ff"] * 1e-15,
                       f["front_gain"], GAMMA, temp_c, 1 / f["sample_switch_gds"])
    write = model.mem_sf(f["write_gm"], f["write_sink_gm"], f["write_gds"] + f["write_sink_gds"],
                         f["cell_cap_ff"] * 1e-15, f["bus_cap_ff"] * 1e-15, a_mem, GAMMA, temp_c)
    return {"cds_sf": cds**0.5 * 1e6, "mem_sf": write**0.5 * 1e6}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp_c = temperature(header)
    print(f"extracted_blocks = {len(pixel_bench.extracted_blocks(netlist))}")
    code = tester.search(header, netlist, folder)
    print(f"trim_code = {code}")
    names = {prefix: pixel_bench.device_names(SCHEMATICS / f"{block}.spice", netlist, block)
             for prefix, block in BLOCKS.items()}
    sinks = lambda prefix: sorted(device for device in names[prefix] if re.fullmatch(r"xms\d+", device))
    degenerations = sorted(device for device in names["xcds"] if re.fullmatch(r"xmd\d+", device))

    # NOISE AND SMALL-SIGNAL RUNS
    cds_op = (operating_point("cds_gm", names, "xcds", ["xmf"], "gm")
              + operating_point("cds_gds", names, "xcds", ["xmf"], "gds")
              + operating_point("cds_sink_gm", names, "xcds", sinks("xcds"), "gm")
              + operating_point("cds_sink_gds", names, "xcds", sinks("xcds"), "gds")
              + operating_point("cds_sink_gmb", names, "xcds", sinks("xcds"), "gmbs")
              + operating_point("cds_degeneration_gds", names, "xcds", degenerations, "gds")
              + operating_point("sample_switch_gds", names, "xcds", ["xmsa"], "gds"))
    write_op = (operating_point("write_gm", names, "xmem", ["xmwf"], "gm")
                + operating_point("write_gds", names, "xmem", ["xmwf"], "gds")
                + operating_point("write_sink_gm", names, "xmem", sinks("xmem"), "gm")
                + operating_point("write_sink_gds", names, "xmem", sinks("xmem"), "gds")
                + operating_point("write_switch_gds", names, "xmem", ["xmwr"], "gds")
                + operating_point("cell_switch_gds", names, "xmem", ["xmc0"], "gds"))
    figures = {}
    stages = run_deck(stage_deck(header, netlist, code), folder, "stages", expect=["gain", "sample_gain", "write_gain"])
    figures.update(stages)
    # vpre at its own node is printed for the notes; every bias line counts in the total through vbn's deck
    runs = {"sf1": (), "cds": ["op"] + cds_op, "write": ["op"] + write_op, "read": (), "vbn": (), "vpre": ()}
    # Where no row reads the noise, only model_gain's decks run, and the chain stops at the
    # stored levels. The noise rows then fail for want of a figure if they are asked for there.
    noise = os.environ["SIGNOFF_CORNER"] in NOISE_CORNERS
    if not noise:
        print(f"# noise left out: its rows are judged at {', '.join(NOISE_CORNERS)} alone")
        runs = {deck: extra for deck, extra in runs.items() if deck in GAIN_DECKS}
    for deck, extra in runs.items():
        text = template(NOISE_DECKS / f"{deck}.sp", header, netlist, code, names, extra)
        if deck == "read":
            share = re.search(r"^let share = (\S+)$", text, re.MULTILINE)
            if share is None or float(share.group(1)) != frames.SHARE:
                raise ValueError(f"the read deck's decode weight is not frames.SHARE ({frames.SHARE})")
        if deck == "vbn":
            boost = stages["sample_gain"] * stages["gain"]  # g as the switch drives it, to the boosted level
            text = replace_once(text, ".param boost=2.2 ", f".param boost={boost:.4g} ")
        printed = run_deck(text, folder, f"noise_{deck}")
        if deck == "write":
            # the write deck's gain is small-signal with the switch closed, and the stored gain
            # takes the stages deck's, with the switch opened as in the burst
            printed["write_ac_gain"] = printed.pop("write_gain")
        figures.update(printed)

    # WHOLE CHAIN
    run_deck(chain_deck(header, netlist, code, readout=noise), folder, "chain")
    dark = measure.read_vectors(folder / "chain_dark.txt", NODES)
    light = measure.read_vectors(folder / "chain_light.txt", NODES)
    fd_steps, memory_steps = pixel_bench.frame_steps(dark, light, START, CELLS)
    with open(folder / "transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["fd_step_mv", "memory_step_mv"])
        for fd_step, memory_step in zip(fd_steps, memory_steps):
            writer.writerow([f"{fd_step * 1000:.5g}", f"{memory_step * 1000:.5g}"])

    # CONVERSION GAIN
    # from the charge that the photodiode model draws from FD in frame 8
    charge = FULL_SCALE / 3 * LEVELS[GAIN_FRAME]
    conversion_gain, _ = measure.conversion_gain([fd_steps[GAIN_FRAME]], [charge])
    print(f"conversion_gain_uv_per_e = {conversion_gain:.4g}")

    # GAIN
    transistors = measure.fd_gain(memory_steps[GAIN_FRAME], fd_steps[GAIN_FRAME])
    stored = stored_gain(figures)
    print(f"front_gain = {figures['front_gain']:.4g}")
    print(f"sample_gain = {figures['sample_gain']:.4g}")
    print(f"amp_gain = {figures['gain']:.4g}")
    print(f"write_gain = {figures['write_gain']:.4g}")
    print(f"model_stored_gain = {stored:.4g}")
    print(f"chain_stored_gain = {transistors:.4g}")
    print(f"gain_error_pct = {model.gain_error_pct(stored, transistors):.4g}")
    if not noise:
        return
    print(f"write_ac_gain = {figures['write_ac_gain']:.4g}")

    # READ GAIN
    # The read terms are referred to the cell through the slope of the decoded read-back. The
    # probes' k times the follower's gain is printed beside it and is not used.
    column = measure.read_vectors(folder / "chain_read.txt", [COLUMN])
    figures["read_slope"], offset = read_back(light, column)
    if not figures["read_slope"] > 0:
        raise ValueError(f"read-back slope {figures['read_slope']:.4g} does not rise with the cell")
    print(f"read_slope = {figures['read_slope']:.4g}")
    print(f"read_offset_mv = {offset * 1000:.4g}")
    print(f"read_gain = {figures['read_gain']:.4g}")
    print(f"share_k = {figures['share_k']:.4g}")
    print(f"probe_slope = {figures['read_gain'] * figures['share_k']:.4g}")
    print(f"read_share = {figures['read_slope'] / figures['read_gain']:.4g}")

    # NOISE
    table = terms(figures, temp_c)
    with open(folder / "terms.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["term", "node", "at_node_uv", "gain_to_fd", "at_fd_uv", "source"])
        for name, row in table.items():
            writer.writerow([name, row["node"], f"{row['at_node_uv']:.4g}", f"{row['gain_to_fd']:.4g}",
                             f"{row['at_fd']**0.5 * 1e6:.4g}", row["source"]])
    print(f"# noise at FD at {temp_c:g} C, an estimate from .noise plus kT/C terms")
    for name, row in table.items():
        print(f"# {name:13s} {row['node']:5s} {row['at_node_uv']:7.1f} uV  / {row['gain_to_fd']:.3f}"
              f"  = {row['at_fd']**0.5 * 1e6:6.1f} uV at FD  ({row['source']})")
    parts = bias_parts(figures)
    print(f"# bias at FD by line: vpre alone {parts['vpre']:.1f}, vbn alone {parts['vbn']:.1f}, "
          f"vbs alone {parts['vbs']:.1f}, together {parts['together']:.1f} uV (the bias term)")
    for name, value in equations(figures, temp_c).items():
        print(f"# {name} by its equation with gamma {GAMMA:.2f}: {value:.1f} uV at FD")
    noise = model.total_uv({name: row["at_fd"] for name, row in table.items()})
    print(f"noise_uv = {noise:.4g}")
    print(f"noise_e = {noise / conversion_gain:.4g}")


if __name__ == "__main__":
    main()
