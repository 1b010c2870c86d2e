# Writes doc/vieref_core.png from the core's GDS, run by `make png` through klayout -zz.
import os

import pya

gds = globals().get("gds", "build/layout/vieref_core.gds")
png = globals().get("png", "doc/vieref_core.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 640)
print(f"{png} generated from {gds} by layout/vieref_core_png.py")
