# string_dac layout picture
#
# doc/plots/string_dac_layout.png is written by this script from
# build/layout/string_dac.gds (make layout) with the kit's layer colours.

import os
import sys

import klayout.lay as lay

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (14, 0), (28, 0), (44, 0)}

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/string_dac.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/string_dac_layout.png"

# load the layout with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(os.path.join(TECH, "tech", "sg13g2.lyp"))
view.max_hier()
print(f"loaded {gds}")

# keep the device and wiring layers only
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

# write the picture
view.zoom_fit()
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 1400, 600)
print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")
