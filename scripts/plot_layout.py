# ---------------------------------------------------------------------------
# plot_layout.py    PNG picture of a drawn cell
# ---------------------------------------------------------------------------

import sys

import klayout.db as db
import klayout.lay as lay

gds, layers, png = sys.argv[1:4]
width = int(sys.argv[4]) if len(sys.argv) > 4 else 500

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)

# metal 3 and above would hide the devices
hidden = {(70, 20), (70, 44), (71, 20), (71, 16), (71, 5), (72, 20)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    iterator.next()

view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox()
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
