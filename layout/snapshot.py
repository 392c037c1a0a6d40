# ------------------------------------------------------------------------------
# snapshot.py    PNG view of a GDS, KLayout batch mode
# ------------------------------------------------------------------------------
# Run as: klayout -b -r layout/snapshot.py -rd gds=IN.gds -rd png=OUT.png
#         [-rd width=PIXELS] [-rd box=X0,Y0,X1,Y1]
# Layers are drawn with the kit's own colours and stipples.

import os

import pya

layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)                  # noqa: F821 (set by -rd)
view.load_layer_props(layer_file)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# wells, implants and marker layers only cloud the picture
hidden = {(44, 0), (14, 0), (51, 0), (40, 0), (63, 0), (5, 2), (8, 2), (1, 2)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    source = (node.source_layer, node.source_datatype)
    if source in hidden or node.source_datatype not in (0,):
        node.visible = False
    iterator.next()

cell = view.active_cellview().cell
frame = cell.dbbox()
if "box" in globals():
    x0, y0, x1, y1 = (float(v) for v in box.split(","))  # noqa: F821
    frame = pya.DBox(x0, y0, x1, y1)
view.zoom_box(frame.enlarged(1.0, 1.0))
pixels = int(globals().get("width", 900))
height = int(pixels * frame.height() / frame.width())
view.save_image(png, pixels, height)        # noqa: F821
print(f"snapshot: {png} {pixels} x {height}")
