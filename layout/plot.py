import os
import sys

import klayout.lay as lay

HIDDEN = {51, 52, 63}  # thermal markers and device texts

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    if layers.current().source_layer in HIDDEN:
        layers.current().visible = False
    layers.next()
view.zoom_fit()
view.save_image(png, 1200, 1000)
