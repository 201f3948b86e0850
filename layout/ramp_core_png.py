"""Render the drawn ramp core to a PNG: python3 layout/ramp_core_png.py GDS PNG."""

import sys

import klayout.lay as lay

# (layer, datatype): fill colour, drawn from the substrate up
LAYERS = {
    (31, 0): 0xd8e8d8,  # NWell
    (1, 0): 0x3c9c3c,  # Activ
    (5, 0): 0xd03030,  # GatPoly
    (8, 0): 0x3060d0,  # Metal1
    (10, 0): 0xc0a020,  # Metal2
    (30, 0): 0x9040c0,  # Metal3
    (50, 0): 0x20a0a0,  # Metal4
    (36, 0): 0x606060,  # MIM
}


def main(gds, png, width=1400):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    for (layer, datatype), colour in LAYERS.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = view.cellview(index).cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: ramp_core_png.py GDS PNG")
    main(*sys.argv[1:])
