import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from picture import draw

BLOCKS = ["cds_stage", "passive_amp", "memory_bank", "pixel_core", "column_bias", "pixel"]

# layer, datatype, fill colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
STYLE = [
    (64, 18, 0xc8c8c8, 1),   # dnwell
    (64, 20, 0xf2e6a0, 0),   # nwell
    (65, 20, 0x3cb043, 0),   # diff
    (65, 44, 0x1e6b28, 0),   # tap
    (66, 20, 0xd62828, 0),   # poly
    (67, 20, 0x8fa8d8, 5),   # li
    (68, 20, 0x2f5fd0, 5),   # met1
    (69, 20, 0xb040c0, 5),   # met2
    (70, 20, 0x20a0a8, 5),   # met3
    (89, 44, 0x805020, 1),   # capm
    (71, 20, 0xf08020, 5),   # met4
]


gds_folder = Path(globals().get("gds", "build/gds"))
out_folder = Path(globals().get("out", "doc"))
for block in BLOCKS:
    source = gds_folder / f"{block}.gds"
    if not source.exists():
        sys.exit(f"{source} is missing; run make gds first")
    draw(source, out_folder / f"layout_{block}.png", STYLE)
