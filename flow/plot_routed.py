# =============================================================================
# plot_routed.py: PNG of the routed logic from the flow's GDS
# =============================================================================

# This script generates doc/plots/logic_routed.png. It runs in KLayout:
#   klayout -zz -r flow/plot_routed.py -rd gds=6_final.gds -rd png=OUT.png

import os

import pya

SIZE = 900

# routing layers of ASAP7 by GDS number, drawn from the bottom up
METALS = [
    ("M1", 19, "#b0b0b0"),
    ("M2", 20, "#4f7fd0"),
    ("M3", 30, "#3aa35a"),
    ("M4", 40, "#e0902a"),
    ("M5", 50, "#c8323c"),
    ("M6", 60, "#8a4fc0"),
    ("M7", 70, "#6b4a2b"),
]

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)

view.clear_layers()
for name, number, colour in METALS:
    layer = pya.LayerPropertiesNode()
    layer.name = name
    layer.source = f"{number}/0@1"
    layer.fill_color = int(colour[1:], 16)
    layer.frame_color = int(colour[1:], 16)
    layer.dither_pattern = 0
    view.insert_layer(view.end_layers(), layer)

view.max_hier()
view.zoom_fit()
view.save_image(png, SIZE, SIZE)

if not os.path.isfile(png) or os.path.getsize(png) == 0:
    raise RuntimeError(f"no image written to {png}")
