# Picture of the drawn charge amplifier for the README: build/layout/csa.gds to doc/csa_layout.png.
# Run from the project's root: klayout -zz -r layout/picture.py

import os

import pya

GDS, PNG = "build/layout/csa.gds", "doc/csa_layout.png"
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (126, 0), (128, 0), (36, 0)}

view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 800, 620)
