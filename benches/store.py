import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ascura import frames, measure, pixel_bench, tester
from ascura.ngspice import run_deck

STEP_TARGET = 0.4
Q_GUESS = pixel_bench.FULL_SCALE  # C, charge of the first calibration frame
SLOW = 4                     # the calibration pair runs 4 times slower
GUESS_SLOW = 2               # and the pair at the first guess 2 times
START = 120e-9               # frame 0, after the warm-up and flush frames
BURST_END = START + frames.STORED_AT + 1e-9
STEP_LIMIT = 0.1e-9          # largest time step at 20 Mfps; the slow pair's grows with its frames
GUESS_STEP = 0.5e-9          # the first pair only aims the slow pair, so it runs coarse
PAIR = 2 * frames.FRAME + 8  # steps from frame 0 to the reading of cells 0 and 1
CELLS = [f"v(xp.xmem.m{k})" for k in range(16)]
BUS = "v(xp.xmem.bus)"
NODES = ["v(fd)", "v(xp.g)", BUS] + CELLS
PAIR_CELLS = CELLS[:2]
WRITE_SWITCH = "@m.xcell_replica.msky130_fd_pr__nfet_01v8"
SAMPLE_SWITCH = "@m.xsample_replica.msky130_fd_pr__nfet_01v8"
PROBED = NODES + [f"{device}[{part}]" for device in (WRITE_SWITCH, SAMPLE_SWITCH) for part in ("vgs", "vth")]
FRAME8 = 8 * frames.FRAME * frames.STEP
WRITE_AT = FRAME8 + 55e-9    # middle of the write of frame 8
SAMPLED_AT = FRAME8 + 39.5e-9  # end of the sampling of frame 8
HELD_AT = FRAME8 + 41.5e-9   # sample open, varactor still inverted
BOOSTED_AT = FRAME8 + 61e-9  # boost done, cell 8 still connected
LAG_PATTERN = [1, 0] * 8     # full-scale and dark frames in turn
LAG_CELLS = [cell for cell, level in enumerate(LAG_PATTERN) if level == 0 and cell > 0]
BUS_HELD_AT = 818e-9         # write over, bus still at the last frame's level
RESET_OPEN = 5e-9            # FD reset open and its buffer's edge over, from the frame start


def pair(slow):
    """Start, end and reading time of a calibration pair run slow times slower."""
    start = slow * START
    end = start + slow * PAIR * frames.STEP
    return start, end, end - slow * frames.STEP


def circuit(header, netlist, code, start, slow, levels):
    """The pixel, its controls and the switch replicas, up to the control section."""
    return [
        pixel_bench.preamble(header, netlist),
        f".param t0={start:g} s={slow} q={Q_GUESS:g}",
        *pixel_bench.pixel(code),
        "",
        "* CONTROLS, KIT BUFFERS",
        *pixel_bench.burst_controls(levels),
        "",
        "* SWITCH REPLICAS",
        "* A drawn block's devices are renumbered by extraction, so each switch's threshold is",
        "* read from a copy of it in the bench, whose terminals follow the switch's own nodes",
        "* through behavioural sources and load nothing in the pixel.",
        "Bcell_gate cell_gate 0 v=v(sel8)",
        "Bcell_drain cell_drain 0 v=v(xp.xmem.bus)",
        "Bcell_source cell_source 0 v=v(xp.xmem.m8)",
        "Xcell_replica cell_drain cell_gate cell_source 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42",
        "Bsample_gate sample_gate 0 v=v(sample)",
        "Bsample_drain sample_drain 0 v=v(xp.g)",
        "Bsample_source sample_source 0 v=v(xp.xcds.fo)",
        "Xsample_replica sample_drain sample_gate sample_source sample_source sky130_fd_pr__nfet_01v8 W=3.5 L=1.5 ad=1.015 as=1.015 pd=7.58 ps=7.58",
        "",
    ]


def dark_burst():
    """The dark burst with the switch probes, from a reset at 20 Mfps."""
    return [
        "reset",
        f"save {' '.join(PROBED)}",
        f"tran {STEP_LIMIT:g} {BURST_END:g}",
        f"wrdata dark.txt {' '.join(NODES)}",
        f"meas tran write_vgs find {WRITE_SWITCH}[vgs] at={START + WRITE_AT:g}",
        f"meas tran write_vth find {WRITE_SWITCH}[vth] at={START + WRITE_AT:g}",
        f"meas tran boost_dark find v(xp.g) at={START + WRITE_AT:g}",
        f"meas tran sample_vgs find {SAMPLE_SWITCH}[vgs] at={START + SAMPLED_AT:g}",
        f"meas tran sample_vth find {SAMPLE_SWITCH}[vth] at={START + SAMPLED_AT:g}",
    ]


def dark_deck(header, netlist, code):
    """The dark burst alone, for the switch overdrives, which no charge bears on."""
    return "\n".join([*circuit(header, netlist, code, START, 1, [0] * 16), ".control", *dark_burst(), ".endc"])


def deck(header, netlist, code):
    guess_start, guess_end, guess_at = pair(GUESS_SLOW)
    slow_start, calibration_end, calibration_at = pair(SLOW)
    lag_nodes = " ".join(CELLS[cell] for cell in LAG_CELLS)
    lines = [
        *circuit(header, netlist, code, guess_start, GUESS_SLOW, [0, 1] + [0] * 14),
        ".control",
        "* dark into cell 0 and light into cell 1 at the first guess",
        "* This pair only sets the charge of the slow pair, so it runs at half its length. At",
        "* 20 Mfps it moved the calibrated charge by 0.03 % at ss.",
        f"save {' '.join(PAIR_CELLS)}",
        f"tran {GUESS_STEP:g} {guess_end:g}",
        f"meas tran guess_dark find v(xp.xmem.m0) at={guess_at:g}",
        f"meas tran guess_light find v(xp.xmem.m1) at={guess_at:g}",
        f"let guess = {Q_GUESS:g} * {STEP_TARGET} / (guess_dark - guess_light)",
        "set guess = $&guess",
        "",
        "* the same two frames, slow, at the corrected charge, so that the final charge is",
        "* scaled from a step near 0.4 V and the chain's curvature drops out",
        "alterparam q=$guess",
        f"alterparam s={SLOW}",
        f"alterparam t0={slow_start:g}",
        "reset",
        f"save {' '.join(PAIR_CELLS)}",
        f"tran {SLOW * STEP_LIMIT:g} {calibration_end:g}",
        f"meas tran cal_dark find v(xp.xmem.m0) at={calibration_at:g}",
        f"meas tran cal_light find v(xp.xmem.m1) at={calibration_at:g}",
        f"let charge = $guess * {STEP_TARGET} / (cal_dark - cal_light)",
        "print charge",
        "set charge = $&charge",
        "",
        "* dark burst",
        "alterparam s=1",
        f"alterparam t0={START:g}",
        "alterparam l1=0",
        *dark_burst(),
        "",
        "* light burst",
        "alterparam q=$charge",
        *[f"alterparam l{k}=1" for k in range(16)],
        "reset",
        f"save {' '.join(NODES)}",
        f"tran {STEP_LIMIT:g} {BURST_END:g}",
        f"wrdata light.txt {' '.join(NODES)}",
        "",
        "* full-scale and dark frames in turn, read in the dark cells",
        *[f"alterparam l{k}={level}" for k, level in enumerate(LAG_PATTERN)],
        "reset",
        f"save {lag_nodes}",
        f"tran {STEP_LIMIT:g} {BURST_END:g}",
        f"wrdata lag.txt {lag_nodes}",
        ".endc",
    ]
    return "\n".join(lines)


def sample(vectors, node, time):
    return float(np.interp(time, vectors["time"], vectors[node]))


def overdrives(printed):
    print(f"boost_dark_v = {printed['boost_dark']:.4g}")
    print(f"cell_overdrive_mv = {(printed['write_vgs'] - printed['write_vth']) * 1000:.4g}")
    print(f"sample_overdrive_mv = {(printed['sample_vgs'] - printed['sample_vth']) * 1000:.4g}")


def main(argv):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"extracted_blocks = {len(pixel_bench.extracted_blocks(netlist))}")
    code = tester.search(header, netlist, folder)
    print(f"trim_code = {code}")
    if argv == ["--dark"]:
        overdrives(run_deck(dark_deck(header, netlist, code), folder, "store_dark"))
        return
    if argv:
        raise SystemExit(f"usage: store.py [--dark], not {' '.join(argv)}")
    printed = run_deck(deck(header, netlist, code), folder, "store")

    dark = measure.read_vectors(folder / "dark.txt", NODES)
    light = measure.read_vectors(folder / "light.txt", NODES)
    stored_at = START + frames.STORED_AT
    dark_cells = [sample(dark, node, stored_at) for node in CELLS]
    light_cells = [sample(light, node, stored_at) for node in CELLS]
    error, worst = measure.step_error(dark_cells, light_cells, STEP_TARGET)
    fd_steps, steps = pixel_bench.frame_steps(dark, light, START, CELLS)
    print(f"step_error_mv = {error * 1000:.4g}")
    print(f"step_worst_cell = {worst}")

    # the same with the bus still at frame 15's level, which couples into the held cells
    held_at = START + BUS_HELD_AT
    held_error, _ = measure.step_error([sample(dark, node, held_at) for node in CELLS],
                                       [sample(light, node, held_at) for node in CELLS], STEP_TARGET)
    print(f"step_error_bus_held_mv = {held_error * 1000:.4g}")
    print(f"bus_held_dark_mv = {sample(dark, BUS, held_at) * 1000:.4g}")
    print(f"bus_held_light_mv = {sample(light, BUS, held_at) * 1000:.4g}")
    print(f"bus_stored_mv = {max(sample(dark, BUS, stored_at), sample(light, BUS, stored_at)) * 1000:.4g}")
    print(f"frame0_offset_mv = {(steps[0] - np.mean(steps[1:])) * 1000:.4g}")

    # conversion gain from the light burst's charge, and FD's dark level once the reset has opened
    gain, frame = measure.conversion_gain(fd_steps, [printed["charge"]] * len(fd_steps))
    print(f"conversion_gain_uv_per_e = {gain:.4g}")
    print(f"conversion_gain_frame = {frame}")
    print(f"full_scale_e = {printed['charge'] / measure.ELECTRON:.4g}")
    begins = [START + k * frames.FRAME * frames.STEP for k in range(frames.FRAMES)]
    level, frame = measure.reset_level(dark["time"], dark["v(fd)"],
                                       [(begin + RESET_OPEN, begin + frames.FD_BEFORE_TX) for begin in begins],
                                       float(os.environ["SIGNOFF_VDD"]))
    print(f"fd_reset_level_mv = {level * 1000:.4g}")
    print(f"fd_reset_level_frame = {frame}")

    fd_gains = [measure.fd_gain(step, fd_step) for step, fd_step in zip(steps, fd_steps)]
    for gain in fd_gains:
        print(f"fd_gain = {gain:.4g}")
    print(f"fd_gain_mean = {np.mean(fd_gains):.4g}")

    # stage gains of frame 8, each switch opened as in the burst
    change = lambda node, time: sample(dark, node, START + time) - sample(light, node, START + time)
    held, boosted = change("v(xp.g)", HELD_AT), change("v(xp.g)", BOOSTED_AT)
    print(f"front_gain = {measure.fd_gain(held, fd_steps[8]):.4g}")
    print(f"boost_gain = {measure.fd_gain(boosted, held):.4g}")
    print(f"write_gain = {measure.fd_gain(steps[8], boosted):.4g}")

    # dark frames after full-scale frames against dark frames after dark frames
    lag = measure.read_vectors(folder / "lag.txt", [CELLS[cell] for cell in LAG_CELLS])
    lag_levels = [sample(lag, CELLS[cell], stored_at) for cell in LAG_CELLS]
    worst, index = measure.worst_difference(lag_levels, [dark_cells[cell] for cell in LAG_CELLS])
    print(f"lag_mv = {worst * 1000:.4g}")
    print(f"lag_signed_mv = {(lag_levels[index] - dark_cells[LAG_CELLS[index]]) * 1000:.4g}")
    print(f"dark_level_mv = {min(dark_cells) * 1000:.4g}")
    # the dark level over the burst: frames 1 to 14, then frame 0 and frame 15 against them
    middle = dark_cells[1:15]
    print(f"dark_rise_mv = {(max(middle) - min(middle)) * 1000:.4g}")
    print(f"dark_frame0_mv = {(dark_cells[0] - np.mean(middle)) * 1000:.4g}")
    print(f"dark_frame15_mv = {(dark_cells[15] - np.mean(middle)) * 1000:.4g}")
    print(f"light_level_mv = {min(light_cells) * 1000:.4g}")
    overdrives(printed)


if __name__ == "__main__":
    main(sys.argv[1:])
