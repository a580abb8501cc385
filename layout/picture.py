import sys

import pya

# layer, datatype, fill colour
LAYERS = [
    (1, 0, 0x00cc66),    # Activ
    (5, 0, 0xcc0000),    # GatPoly
    (128, 0, 0x996633),  # poly resistor marker
    (8, 0, 0x0066ff),    # Metal1
    (10, 0, 0xcc66ff),   # Metal2
    (30, 0, 0xff9900),   # Metal3
    (50, 0, 0x66cccc),   # Metal4
    (67, 0, 0x999999),   # Metal5
    (36, 0, 0xff3399),   # MIM
    (126, 0, 0x663300),  # TopMetal1
    (134, 0, 0x333333),  # TopMetal2
]

gds, png = sys.argv[1], sys.argv[2]
view = pya.LayoutView()
index = view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.fill_color = 0xff000000 | colour
    props.frame_color = 0xff000000 | colour
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 2000, 200, 0, 0, 0, pya.DBox(), False)
