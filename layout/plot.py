# ---------------------------------------------------------------------------
# plot.py  picture of the drawn core for the datasheet
# ---------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/plot.py build/layout/mt_core.gds doc/mt_core.png
# This script generated doc/mt_core.png from the GDS of layout/mt_core.tcl.
import sys

import klayout.lay as lay

# IHP SG13G2 layer, datatype, colour
LAYERS = [
    ((31, 0), 0xB0B0B0, "NWell"),
    ((1, 0), 0x40C040, "Activ"),
    ((24, 0), 0xF08080, "rsil"),
    ((5, 0), 0xD03030, "GatPoly"),
    ((8, 0), 0x3050E0, "Metal1"),
    ((10, 0), 0xE0A020, "Metal2"),
    ((30, 0), 0x20B0B0, "Metal3"),
    ((50, 0), 0xC040C0, "Metal4"),
    ((67, 0), 0x808040, "Metal5"),
    ((36, 0), 0x606060, "MIM"),
    ((126, 0), 0x905030, "TopMetal1"),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@{index + 1}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 1200, 900)
print(f"wrote {png}")
