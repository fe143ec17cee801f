# Picture of the drawn core for the documentation: klayout -zz -r layout/png.py
import os
import sys

import pya

gds = "build/layout/lnta_core.gds"
png = "doc/lnta_core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

if not os.path.exists(gds):
    sys.exit(f"{gds} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 880)

if os.path.getsize(png) > 400_000:
    sys.exit(f"{png} is over 400 kB")
