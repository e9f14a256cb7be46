import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ascura import frames, measure, pixel_bench, tester
from ascura.ngspice import run_deck

PATTERN = [0, 3, 1, 2, 2, 0, 3, 1, 1, 2, 0, 3, 3, 1, 2, 0]
FULL_SCALE = pixel_bench.FULL_SCALE  # C at level 3
START_SEEN = 55e-9           # first rising clock edge that sees start
SYNCHRONIZER = 10e-9         # two registers on start
FRAME0 = START_SEEN + SYNCHRONIZER + 5e-9 + (frames.FLUSH + frames.WARM_UP) * frames.STEP
IMAGE = ROOT / "build/rtl/burst_sequencer.vvp"

# COLUMN SAMPLES
# A, R and S are taken at frames.RESET_AT, RELEASED_AT and SHARED_AT in each 125 ns cell slot,
# and cell 15 is read 1999.5 ns after its switch opens.
SETTLE_WINDOW = 10e-9
MIN_SPACING = 0.01           # V between levels after the decode, below which the chain is dead

COLUMN, BUS = "v(col)", "v(xp.xmem.bus)"
CELLS = [f"v(xp.xmem.m{k})" for k in range(16)]
PROBED = [COLUMN, BUS] + CELLS


def slot(cell):
    return FRAME0 + frames.BURST_END * frames.STEP + cell * frames.CELL_SLOT * frames.STEP


def deck(header, netlist, code):
    burst_end = FRAME0 + frames.FRAMES * frames.FRAME * frames.STEP
    return "\n".join([
        pixel_bench.preamble(header, netlist),
        f".param t0={FRAME0:g} s=1 q={FULL_SCALE / 3:g}",
        *pixel_bench.pixel(code),
        "",
        "* SEQUENCER",
        # the image is linked into the run folder under a lowercase name, since
        # ngspice lowers the case of sim_args and Icarus then finds no file
        '.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["./burst_sequencer.vvp"] delay=100p',
        f'.include "{ROOT}/benches/sequencer_drive.inc"',
        "Vrst rst_n 0 pwl(0 0 20n 0 20.1n {vdd})",
        f"Vstart start 0 pwl(0 0 {START_SEEN - 3e-9:g} 0 {START_SEEN - 2.9e-9:g} {{vdd}})",
        *pixel_bench.level_source(PATTERN),
        "",
        ".control",
        f"save {' '.join(PROBED)} i(vdd)",
        f"tran 0.1n {slot(16):g}",
        f"meas tran supply avg i(vdd) from={FRAME0:g} to={burst_end:g}",
        f"wrdata readout.txt {' '.join(PROBED)}",
        ".endc",
    ])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not IMAGE.exists():
        raise FileNotFoundError(f"{IMAGE} is missing; run make first")
    link = folder / "burst_sequencer.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(IMAGE)

    print(f"extracted_blocks = {len(pixel_bench.extracted_blocks(netlist))}")
    code = tester.search(header, netlist, folder)
    print(f"trim_code = {code}")
    printed = run_deck(deck(header, netlist, code), folder, "burst", expect=["supply"])
    print(f"power_uw = {-printed['supply'] * float(os.environ['SIGNOFF_VDD']) * 1e6:.4g}")

    vectors = measure.read_vectors(folder / "readout.txt", PROBED)
    at = lambda node, times: np.interp(times, vectors["time"], vectors[node])
    starts = np.array([slot(cell) for cell in range(16)])
    reset, released, shared = (at(COLUMN, starts + offset)
                               for offset in (frames.RESET_AT, frames.RELEASED_AT, frames.SHARED_AT))
    before_shared = at(COLUMN, starts + frames.SHARED_AT - SETTLE_WINDOW)
    stored = np.array([at(node, FRAME0 + frames.STORED_AT) for node in CELLS])
    bus, bus_released = at(BUS, starts + frames.SHARED_AT), at(BUS, starts + frames.RELEASED_AT)
    cells = np.array([at(node, start + frames.SHARED_AT) for node, start in zip(CELLS, starts)])

    # light lowers the cell, so the decode is negated to rise with the written level
    readback = -measure.shared_level(reset, released, shared, frames.SHARE)
    ok, decoded, errors = measure.decode_levels(readback, PATTERN, levels=4, min_spacing=MIN_SPACING)
    for cell in range(16):
        print(f"frame{cell}: written {PATTERN[cell]} stored {stored[cell] * 1000:.1f} mV "
              f"read {readback[cell] * 1000:.2f} mV decoded {decoded[cell]} error {errors[cell]:+.3f} levels")

    gap, gap_cell = measure.worst_difference(bus, cells)
    settle, settle_cell = measure.worst_difference(shared, before_shared)
    print(f"share_gap_mv = {gap * 1000:.4g}")
    print(f"share_gap_cell = {gap_cell}")
    print(f"read_settle_mv = {settle * 1000:.4g}")
    print(f"read_settle_cell = {settle_cell}")
    # The ratio's mean carries the cell switch's injection, and the slope of the shared bus
    # over the stored levels does not.
    print(f"share_ratio = {np.mean((bus - bus_released) / (stored - bus_released)):.4g}")
    print(f"share_slope = {measure.read_slope(stored - bus_released, bus - bus_released)[0]:.4g}")
    print(f"column_high_v = {max(shared.max(), reset.max(), released.max()):.4g}")
    print(f"follower_vsg_v = {np.max(shared - bus):.4g}")
    print(f"decode_error_levels = {np.max(np.abs(errors)):.4g}")
    print(f"frames_ok = {ok}")


if __name__ == "__main__":
    main()
