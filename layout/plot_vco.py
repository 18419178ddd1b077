"""Render build/layout/vco.gds to doc/layout_vco.png with the kit's layer colours.

Run with KLayout's Python: $PYTHON_EXE layout/plot_vco.py (after make layout)."""
import os
import sys

import klayout.lay as lay

gds = "build/layout/vco.gds"
png = "doc/layout_vco.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing: run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 500, 820)
print(f"wrote {png}")
