import pya


def draw(gds, png, style, width=None):
    """PNG of a GDS's top cell with the given layers, (layer, datatype, fill colour, dither)."""
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for layer, datatype, colour, dither in style:
        node = pya.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(index).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    if width is None:
        width = 900 if box.width() < 2 * box.height() else 1600
    height = int(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
