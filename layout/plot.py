"""Generates doc/core_layout.png from build/layout/core.gds: klayout -zz -r layout/plot.py"""
import klayout.db as db
import klayout.lay as lay

GDS, PNG = "build/layout/core.gds", "doc/core_layout.png"
# layer: colour, drawn from the bottom up
LAYERS = {(1, 0): 0x2e8b57, (31, 0): 0xc8c8a0, (5, 0): 0xd02020, (128, 0): 0xff8c00, (8, 0): 0x3050e0,
          (10, 0): 0xb040b0, (30, 0): 0x20a0a0, (50, 0): 0x808080, (36, 0): 0x404040}

view = lay.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
for (layer, datatype), colour in LAYERS.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = 0 if (layer, datatype) in ((1, 0), (31, 0)) else 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 600, 1000)
