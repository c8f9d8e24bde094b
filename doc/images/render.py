# Slice picture for the documents
# Run as: klayout -zz -r doc/images/render.py -rd gds=GDS -rd png=PNG [-rd picture=block] [-rd scale=PIXELS_PER_UM]
import os

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.max_hier()

# Show the drawing layers only, so that the picture stays readable
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (31, 0), (189, 4), (8, 25), (10, 25)}

# Show the routing and the power grid of a block, without the devices
if globals().get("picture") == "block":
    shown = {(1, 0), (31, 0), (189, 4), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (19, 0), (29, 0), (49, 0), (66, 0),
             (30, 25), (67, 25)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

# Frame the layout with a margin, at about 100 pixels per um unless told
pixels = float(globals().get("scale", 100))
box = view.active_cellview().cell.dbbox().enlarged(0.6, 0.6)
view.zoom_box(box)
view.save_image(png, round(box.width() * pixels), round(box.height() * pixels))
print(f"render: wrote {png}")
