import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ascura import frames, measure, pixel_bench, tester
from ascura.ngspice import run_deck

PATTERN = [0, 3, 1, 2, 2, 0, 3, 1, 1, 2, 0, 3, 3, 1, 2, 0]
FULL_SCALE = 2.4e-15         # C at level 3, about 0.4 V at the memory node
START_SEEN = 55e-9           # rising clock edge that sees start
FRAME0 = START_SEEN + 5e-9 + (frames.FLUSH + frames.WARM_UP) * frames.STEP
REFERENCE_AT = 40e-9         # column samples in each 100 ns readout slot
SIGNAL_AT = 95e-9
MIN_SPACING = 0.02           # V between levels at the column, below which the chain is dead
IMAGE = ROOT / "build/rtl/burst_sequencer.vvp"
CELLS = [f"v(xp.xmem.m{k})" for k in range(16)]


def slot(cell):
    return FRAME0 + frames.BURST_END * frames.STEP + cell * frames.CELL_SLOT * frames.STEP


def deck(header, netlist, code):
    end = slot(16)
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
        f"save v(col) v(xp.xmem.bus) i(vdd) {' '.join(CELLS)}",
        f"tran 0.1n {end:g}",
        f"meas tran supply avg i(vdd) from={FRAME0:g} to={burst_end:g}",
        f"wrdata column.txt v(col)",
        *[f"meas tran stored{cell} find {node} at={FRAME0 + frames.STORED_AT:g}" for cell, node in enumerate(CELLS)],
        *[f"meas tran shared{cell} find {node} at={slot(cell) + SIGNAL_AT:g}" for cell, node in enumerate(CELLS)],
        *[f"meas tran bus{cell} find v(xp.xmem.bus) at={slot(cell) + SIGNAL_AT:g}" for cell in range(16)],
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

    code = tester.search(header, netlist, folder)
    print(f"trim_code = {code}")
    printed = run_deck(deck(header, netlist, code), folder, "burst")
    print(f"power_uw = {-printed['supply'] * float(os.environ['SIGNOFF_VDD']) * 1e6:.4g}")

    column = measure.read_vectors(folder / "column.txt", ["v(col)"])
    reference, signal = [], []
    for cell in range(16):
        reference.append(float(np.interp(slot(cell) + REFERENCE_AT, column["time"], column["v(col)"])))
        signal.append(float(np.interp(slot(cell) + SIGNAL_AT, column["time"], column["v(col)"])))
    readback = [r - s for r, s in zip(reference, signal)]
    ok, decoded, errors = measure.decode_levels(readback, PATTERN, levels=4, min_spacing=MIN_SPACING)

    for cell in range(16):
        print(f"frame{cell}: written {PATTERN[cell]} stored {printed[f'stored{cell}'] * 1000:.1f} mV "
              f"read {readback[cell] * 1000:.1f} mV decoded {decoded[cell]} error {errors[cell]:+.3f} levels")
    # A cell switch that cuts off before the charge is shared leaves the bus above the cell.
    gap = max(printed[f"bus{cell}"] - printed[f"shared{cell}"] for cell in range(16))
    print(f"share_gap_mv = {gap * 1000:.4g}")
    print(f"column_reference_v = {min(reference):.4g}")
    print(f"column_signal_min_v = {min(signal):.4g}")
    print(f"frames_ok = {ok}")


if __name__ == "__main__":
    main()
