"""Render the drawn blocks to doc/CELL.png.

Run from the project root after `make layout`:
    $PYTHON_EXE doc/render_layout.py [CELL ...]
"""

import os
import sys

import klayout.lay as lay

CELLS = ["jarcap_array", "jarcap_opamp", "jarcap_bias", "jarcap_switches"]

# Check the kit's layer colours and the built layouts
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(properties):
    sys.exit(f"render_layout: {properties} is missing")
cells = sys.argv[1:] or CELLS
for cell in cells:
    gds = f"build/gds/{cell}.gds"
    if not os.path.isfile(gds):
        sys.exit(f"render_layout: {gds} is missing; run make layout first")

for cell in cells:
    # Load the block with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds", True)
    view.load_layer_props(properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # Write a small PNG of the block's own aspect ratio
    box = view.active_cellview().cell.dbbox()
    scale = 900 / max(box.width(), box.height())
    width = max(200, round(box.width() * scale))
    height = max(200, round(box.height() * scale))
    view.save_image(f"doc/{cell}.png", width, height)
    print(f"render_layout: wrote doc/{cell}.png ({width} x {height})")
