"""Draw a GDS file to a PNG with KLayout: klayout -zz -rd gds=IN -rd png=OUT -r scripts/layout_png.py"""

import pya

# GDS layer, colour, whether it is drawn filled
LAYERS = [
    ((1, 0), 0x00cc66, True),     # Activ
    ((5, 0), 0xff0000, True),     # GatPoly
    ((8, 0), 0x0000ff, False),    # Metal1
    ((10, 0), 0xff00ff, False),   # Metal2
    ((30, 0), 0x00cccc, False),   # Metal3
    ((50, 0), 0xcccc00, False),   # Metal4
    ((67, 0), 0x8888ff, False),   # Metal5
    ((36, 0), 0xff8800, True),    # MIM
    ((126, 0), 0x996633, False),  # TopMetal1
    ((134, 0), 0x444444, False),  # TopMetal2
]

width = int(globals().get("width", 1400))
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
index = view.load_layout(gds, True)
view.max_hier()
for (layer, datatype), colour, filled in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0 if filled else 1
    props.transparent = not filled
    view.insert_layer(view.end_layers(), props)
box = view.cellview(index).layout().top_cell().dbbox().enlarged(5, 5)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
