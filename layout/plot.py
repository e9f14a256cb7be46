import sys
from pathlib import Path

import pya

BLOCKS = ["cds_stage", "passive_amp", "memory_bank"]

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


def plot(gds, png):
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
    width = 900 if box.width() < 2 * box.height() else 1600
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


gds_folder = Path(globals().get("gds", "build/gds"))
out_folder = Path(globals().get("out", "doc"))
for block in BLOCKS:
    source = gds_folder / f"{block}.gds"
    if not source.exists():
        sys.exit(f"{source} is missing; run make gds first")
    plot(source, out_folder / f"layout_{block}.png")
