import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ascura import frames, measure, pixel_bench, tester
from ascura.ngspice import run_deck

START = 120e-9               # frame 0, after the warm-up and flush frames
TOP = 2.5                    # largest charge of the sweep, in units of FULL_SCALE
LEVELS = [TOP * frame / 15 for frame in range(16)]
TOLERANCE = 4e-3             # V, the store row's accuracy
STEP = 0.4                   # V, the store row's memory-node step
CELLS = [f"v(xp.xmem.m{k})" for k in range(16)]
NODES = ["v(fd)"] + CELLS


def deck(header, netlist, code):
    burst_end = START + frames.STORED_AT + 1e-9
    return "\n".join([
        pixel_bench.preamble(header, netlist),
        f".param t0={START:g} s=1 q={pixel_bench.FULL_SCALE:g}",
        *pixel_bench.pixel(code),
        "",
        "* CONTROLS, KIT BUFFERS",
        *pixel_bench.burst_controls([0] * 16),
        "",
        ".control",
        f"save {' '.join(NODES)}",
        f"tran 0.1n {burst_end:g}",
        f"wrdata dark.txt {' '.join(NODES)}",
        "",
        "* charge rising from dark to past full scale across the burst",
        *[f"alterparam l{k}={level:.6g}" for k, level in enumerate(LEVELS)],
        "reset",
        f"save {' '.join(NODES)}",
        f"tran 0.1n {burst_end:g}",
        f"wrdata graded.txt {' '.join(NODES)}",
        ".endc",
    ])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    print(f"extracted_blocks = {len(pixel_bench.extracted_blocks(netlist))}")
    code = tester.search(header, netlist, folder)
    print(f"trim_code = {code}")
    run_deck(deck(header, netlist, code), folder, "full_well")

    dark = measure.read_vectors(folder / "dark.txt", NODES)
    graded = measure.read_vectors(folder / "graded.txt", NODES)
    fd_steps, steps = pixel_bench.frame_steps(dark, graded, START, CELLS)
    charges = np.array(LEVELS) * pixel_bench.FULL_SCALE
    limit, deviation = measure.full_well(charges, steps, pixel_bench.FULL_SCALE, TOLERANCE)
    for frame, (charge, step, fd_step, off) in enumerate(zip(charges, steps, fd_steps, deviation)):
        print(f"# frame {frame:2d}: {charge / measure.ELECTRON:6.0f} e-  FD step {fd_step * 1000:6.1f} mV  "
              f"stored step {step * 1000:6.1f} mV  off the line {off * 1000:+6.2f} mV")
    fd_at = lambda time: float(np.interp(time, graded["time"], graded["v(fd)"]))
    lowest_fd = min(fd_at(START + frame * frames.FRAME * frames.STEP + frames.FD_AFTER_TX) for frame in range(16))
    step_charge = float(np.interp(STEP, steps, charges))
    print(f"full_well_e = {limit / measure.ELECTRON:.4g}")
    print(f"step_charge_e = {step_charge / measure.ELECTRON:.4g}")
    print(f"full_well_over_step = {limit / step_charge:.4g}")
    print(f"full_well_step_mv = {np.interp(limit, charges, steps) * 1000:.4g}")
    print(f"fd_lowest_v = {lowest_fd:.4g}")


if __name__ == "__main__":
    main()
