# PNG of a GDS top cell in the kit's layer colours: klayout -zz -r tools/layout_png.py -rd gds=IN -rd png=OUT
import os

import pya

WIDTH, HEIGHT = 800, 520

# Activ, GatPoly, Metal5, MIM, TopMetal1 and its labels; the via arrays would hide the rest
SHOWN = {(1, 0), (5, 0), (67, 0), (36, 0), (126, 0), (126, 25)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# Magic writes metal as strips, so merge each layer to draw outlines only where they are
layout = view.cellview(0).layout()
top = layout.top_cell()
top.flatten(True)
for index in layout.layer_indexes():
    merged = pya.Region(top.shapes(index)).merged()
    top.shapes(index).clear(pya.Shapes.SPolygons | pya.Shapes.SBoxes | pya.Shapes.SPaths)
    top.shapes(index).insert(merged)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current().dup()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layers, properties)
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
