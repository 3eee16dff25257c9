"""Draws a GDS (default build/layout/okestag_core.gds) to a PNG (default doc/plots/core.png) with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "build", "layout", "okestag_core.gds")
png = sys.argv[2] if len(sys.argv) > 2 else os.path.join(root, "doc", "plots", "core.png")
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1000

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# implants, markers and cuts only clutter a picture of a whole block
hidden = {"nsdm", "psdm", "hvtp", "lvtn", "npc", "licon1", "mcon", "via", "via2", "via3", "via4", "capm", "areaid"}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    name = props.name.split()[0].lower() if props.name else ""
    if any(name.startswith(prefix) for prefix in hidden):
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
