import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, hatch pattern; drawn in this order
LAYERS = [
    ((31, 0), 0x80C080, 0),   # NWell
    ((1, 0), 0x20A020, 0),    # Activ
    ((5, 0), 0xD02020, 0),    # GatPoly
    ((128, 0), 0xA0A0A0, 0),  # PolyRes
    ((8, 0), 0x3050E0, 5),    # Metal1
    ((10, 0), 0xE0A020, 5),   # Metal2
    ((30, 0), 0x20C0E0, 9),   # Metal3
    ((50, 0), 0xC040C0, 9),   # Metal4
    ((67, 0), 0x808020, 9),   # Metal5
    ((36, 0), 0x604020, 2),   # MIM
    ((126, 0), 0x705030, 2),  # TopMetal1
]

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(source, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image_with_options(target, 800, 1360, 0, 0, 0, db.DBox(), False)
