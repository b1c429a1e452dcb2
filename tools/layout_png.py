"""Layout picture

Run inside KLayout: klayout -zz -r tools/layout_png.py -rd gds=build/layout/ring.gds -rd out=doc/layout_ring.png
"""

import os

import pya

WIDTH, HEIGHT = 1200, 600

# Take the kit's layer colours, and show every level of the hierarchy
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Write the picture
view.save_image(out, WIDTH, HEIGHT)
print(f"layout_png: {gds} -> {out}")
