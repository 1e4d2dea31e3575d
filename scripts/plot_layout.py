"""Plot of the gm_cell layout for the documentation."""

import sys

import klayout.lay as lay

WIDTH, HEIGHT = 900, 1100

# layers shown: (layer, datatype, colour)
SHOWN = [
    (31, 0, 0x80C080),   # NWell
    (1, 0, 0x40A040),    # Activ
    (5, 0, 0xD03030),    # GatPoly
    (128, 0, 0xA06000),  # PolyRes
    (8, 0, 0x3060E0),    # Metal1
    (10, 0, 0xC040C0),   # Metal2
    (30, 0, 0x20B0B0),   # Metal3
    (50, 0, 0xE0A000),   # Metal4
    (36, 0, 0x808080),   # MIM
]

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour in SHOWN:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 5 if layer in (36, 31) else 1
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"plot_layout: wrote {png}")
