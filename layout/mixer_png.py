# Picture of the drawn mixer for the documentation: klayout -zz -r layout/mixer_png.py
import os
import sys

import pya

gds = "build/layout/mixer_4ph.gds"
places = "build/layout/mixer_4ph_places.txt"
png = "doc/mixer_4ph_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for path in (gds, places):
    if not os.path.exists(path):
        sys.exit(f"{path} is missing; run make mixer-layout first")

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


units, regions = {}, {}
with open(places) as listing:
    for line in listing:
        name, kind, *corners = line.split()
        box = tuple(map(float, corners))
        if name == kind:
            regions[name] = box
        else:
            units[name] = (kind, box)
if len(units) != 16:
    sys.exit(f"{places} holds {len(units)} units, not 16")

# units by phase and side
for kind, (x1, y1, x2, y2) in units.values():
    label(kind, (x1 + x2) / 2, (y1 + y2) / 2, 3.0)

x1, y1, x2, y2 = regions["lo_tracks"]
label("LO0 to LO3 between VSS shields, labelled on the centre line", (x1 + x2) / 2, y2 + 2.5, 2.2)
for name, text in (("upper_bb", "baseband tracks"), ("lower_bb", "baseband tracks")):
    x1, y1, x2, y2 = regions[name]
    label(text, x1 + 16.0, (y1 + y2) / 2, 2.2)
x1, y1, x2, y2 = regions["straps"]
label("baseband straps", (x1 + x2) / 2, y1 - 2.5, 2.2)
x1, y1, x2, y2 = regions["crossing"]
label("OUTA", x1 - 66.0, y2 - 2.0, 2.2)
label("OUTB", x2 + 66.0, y2 - 2.0, 2.2)

# scale bar, 20 um
bounds = top.dbbox()
bar_x = bounds.left + 2.0
bar_y = bounds.bottom - 6.0
top.shapes(lettering).insert(pya.DBox(bar_x, bar_y, bar_x + 20.0, bar_y + 0.6).to_itype(dbu))
for x in (bar_x, bar_x + 20.0):
    top.shapes(lettering).insert(pya.DBox(x, bar_y - 0.8, x + 0.4, bar_y + 1.4).to_itype(dbu))
label("20 um", bar_x + 10.0, bar_y - 2.5, 2.0, box=False)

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
view.save_image(png, 1200, 680)

if os.path.getsize(png) > 400_000:
    sys.exit(f"{png} is over 400 kB")
