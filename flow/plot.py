import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
from picture import draw

# layer, datatype, fill colour, dither pattern (0 solid, 1 hollow, 5 sparse hatch)
STYLE = [
    (64, 20, 0xf2e6a0, 0),   # nwell
    (67, 20, 0x8fa8d8, 5),   # li
    (68, 20, 0x2f5fd0, 5),   # met1
    (69, 20, 0xb040c0, 5),   # met2
    (70, 20, 0x20a0a8, 5),   # met3
    (71, 20, 0xf08020, 5),   # met4
    (72, 20, 0x606060, 1),   # met5
]


source = Path(globals().get("gds", "build/flow/results/sky130hd/burst_sequencer/base/6_final.gds"))
target = Path(globals().get("png", "doc/sequencer_routed.png"))
if not source.exists():
    sys.exit(f"{source} is missing; run flow/run.sh first")
draw(source, target, STYLE, 800)
