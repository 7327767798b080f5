"""Render the drawn array to doc/jarcap_array.png.

Run from the project root after `make layout`:
    $PYTHON_EXE doc/render_array.py
"""

import os
import sys

import klayout.lay as lay

# Check the built layout and the kit's layer colours
gds = "build/gds/jarcap_array.gds"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
for path in (gds, properties):
    if not os.path.isfile(path):
        sys.exit(f"render_array: {path} is missing")

# Load the array with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# Write a small PNG
view.save_image("doc/jarcap_array.png", 900, 640)
print("render_array: wrote doc/jarcap_array.png")
