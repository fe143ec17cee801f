# Picture of the drawn core for the documentation: klayout -zz -r layout/png.py
import os
import sys

import pya

gds = "build/layout/lnta_core.gds"
places = "build/layout/lnta_core_places.txt"
png = "doc/lnta_core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for path in (gds, places):
    if not os.path.exists(path):
        sys.exit(f"{path} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
layout = view.cellview(0).layout()
top = layout.top_cell()
dbu = layout.dbu
font = pya.TextGenerator.default_generator()

# labels go on two layers of their own, white boxes under black text
backing = layout.layer(250, 0)
lettering = layout.layer(251, 0)


def label(text, x, y, height, box=True):
    shapes = font.text(text, dbu, height / font.dheight())
    bounds = shapes.bbox()
    shapes.move(int(x / dbu) - bounds.center().x, int(y / dbu) - bounds.center().y)
    if box:
        margin = int(0.3 * height / dbu)
        top.shapes(backing).insert(shapes.bbox().enlarged(margin, margin))
    top.shapes(lettering).insert(shapes)


regions = {}
with open(places) as listing:
    for line in listing:
        name, kind, *corners = line.split()
        x1, y1, x2, y2 = map(float, corners)
        regions[name] = (kind, x1, y1, x2, y2)

# slices by half and group, row-end dummies
for name, (kind, x1, y1, x2, y2) in regions.items():
    if name.startswith("S") or name.startswith("D"):
        label("D" if kind == "dummy" else kind, (x1 + x2) / 2, (y1 + y2) / 2, 3.6)

for half in "AB":
    kind, x1, y1, x2, y2 = regions[f"plates_{half}"]
    label(f"half {half}", (x1 + x2) / 2, (y1 + y2) / 2 + 4.0, 5.0)
    label("battery plates", (x1 + x2) / 2, (y1 + y2) / 2 - 4.0, 4.0)
kind, x1, y1, x2, y2 = regions["mp"]
label("Mp A B B A", (x1 + x2) / 2, y2 + 3.0, 3.6)
kind, x1, y1, x2, y2 = regions["feed_forward"]
label("Cff X Y Y X", (x1 + x2) / 2, y2 + 3.0, 3.6)
kind, x1, y1, x2, y2 = regions["amplifier"]
label("error amplifier", (x1 + x2) / 2, y2 + 3.5, 4.5)

array_left = min(r[1] for k, r in regions.items() if k.startswith("D"))
array_right = max(r[3] for k, r in regions.items() if k.startswith("D"))
array_top = max(r[4] for k, r in regions.items() if k.startswith("D"))
label("half-slices by half and group (D dummy), row 1 is row 0 reversed", (array_left + array_right) / 2,
      array_top + 4.0, 3.6)

# scale bar, 50 um
bounds = top.dbbox()
bar_x = bounds.left + 2.0
bar_y = bounds.top + 12.0
top.shapes(lettering).insert(pya.DBox(bar_x, bar_y, bar_x + 50.0, bar_y + 1.2).to_itype(dbu))
for x in (bar_x, bar_x + 50.0):
    top.shapes(lettering).insert(pya.DBox(x, bar_y - 1.5, x + 0.8, bar_y + 2.7).to_itype(dbu))
label("50 um", bar_x + 25.0, bar_y + 5.5, 4.0, box=False)

for index, colour, fill in ((backing, 0xffffff, 0xffffff), (lettering, 0x000000, 0x000000)):
    properties = pya.LayerPropertiesNode()
    properties.source = f"{layout.get_info(index).layer}/{layout.get_info(index).datatype}@1"
    properties.frame_color = colour
    properties.fill_color = fill
    properties.dither_pattern = 0
    properties.width = 0
    view.insert_layer(view.end_layers(), properties)

view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 1100)

if os.path.getsize(png) > 400_000:
    sys.exit(f"{png} is over 400 kB")
