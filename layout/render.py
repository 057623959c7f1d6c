import sys

import klayout.db as kdb
import klayout.lay as klay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/jt_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png"

# LAYERS SHOWN: layer, datatype, colour
SHOWN = [
    (1, 0, 0x00C000), (5, 0, 0xD00000), (31, 0, 0x808080), (8, 0, 0x0000FF), (10, 0, 0x9000C0),
    (30, 0, 0x00A0A0), (50, 0, 0xC08000), (67, 0, 0xC0C000), (36, 0, 0x804000), (126, 0, 0x606060),
]

view = klay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for layer, datatype, colour in SHOWN:
    props = klay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5 if layer in (67, 126, 36) else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1400, 1000)
