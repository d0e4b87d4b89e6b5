# Picture of the drawn macro with its areas named, from the built GDS and its row outlines
#
#   klayout -zz -r layout/picture.py [-rd gds=...] [-rd png=...] [-rd width=...]

import json
import os

import pya

GDS = globals().get("gds", "build/layout/angle_rail.gds")
PNG = globals().get("png", "doc/layout.png")
WIDTH = int(globals().get("width", "1000"))
OUTLINES = GDS.replace(".gds", ".regions.json")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (126, 0), (31, 0), (128, 0)}
NAMES = (230, 0)
FRAMES = (231, 0)

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
cellview = view.cellview(0)
layout = cellview.layout()
cell = cellview.cell

# the outlines are drawn into the view's copy of the layout only, never into the GDS
with open(OUTLINES) as handle:
    areas = json.load(handle)
names, frames = layout.layer(*NAMES), layout.layer(*FRAMES)
for name, (x0, y0, x1, y1) in areas.items():
    cell.shapes(frames).insert(pya.DPath([pya.DPoint(x0, y0), pya.DPoint(x1, y0), pya.DPoint(x1, y1),
                                          pya.DPoint(x0, y1), pya.DPoint(x0, y0)], 0.25))
    text = pya.DText(name, pya.DTrans(pya.DVector(x0 + 0.6, y1 - 0.6)))
    text.size = 2.8
    text.valign = pya.VAlign.VAlignTop
    cell.shapes(names).insert(text)

for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in SHOWN

for source, color in ((NAMES, 0x000000), (FRAMES, 0x000000)):
    node = pya.LayerPropertiesNode()
    node.source = f"{source[0]}/{source[1]}"
    node.frame_color = color
    node.fill_color = color
    node.dither_pattern = 0
    node.width = 2
    view.insert_layer(view.end_layers(), node)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "0")
view.set_config("text-color", "#000000")
view.max_hier()
view.zoom_fit()
box = cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image(PNG, WIDTH, height)
print(f"picture: {PNG}, {WIDTH} x {height} px")
