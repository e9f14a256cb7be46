import sys
from pathlib import Path

import pya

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


def plot(gds, png, width=800):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for layer, datatype, colour, dither in STYLE:
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


source = Path(globals().get("gds", "build/flow/results/sky130hd/burst_sequencer/base/6_final.gds"))
target = Path(globals().get("png", "doc/sequencer_routed.png"))
if not source.exists():
    sys.exit(f"{source} is missing; run flow/run.sh first")
plot(source, target)
