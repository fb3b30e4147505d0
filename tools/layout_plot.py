# picture of the drawn all-pass core for doc/plots, from the GDS of make layout
# usage: $PYTHON_EXE tools/layout_plot.py build/layout/allpass.gds doc/plots/allpass_layout.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# diffusion, poly, li, metal1 to metal4, the MIM and the thick-oxide marker;
# wells and implants would hide the devices
shown = {"65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "66/44", "67/44",
         "68/44", "69/44", "89/44", "75/20"}
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    source = node.source.split("@")[0]
    node.visible = source in shown
    view.set_layer_properties(layers, node)
    layers.next()
view.zoom_fit()
view.save_image(png, 900, 700)
