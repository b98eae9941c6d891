# Makes doc/core_layout.png from the built GDS (build/gds/core.gds); run with klayout -zz -r layout/plot.py
import os

import pya

properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout("build/gds/core.gds", True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# hide marker and text layers that only clutter the picture
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (128, 0)}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layers.next()

box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/core_layout.png", 1000, round(1000 * box.height() / box.width()))
