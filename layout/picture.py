# Layout picture
# Made by `make layout-png`, which runs this with $PYTHON_EXE (Python with the klayout
# module) on each drawn block's GDS and writes doc/BLOCK.png.
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# load the flattened view with the kit's colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# hide markers and implants that only clutter the picture
hidden = {(14, 0), (7, 0), (40, 0), (189, 4), (8, 25), (10, 25), (30, 25), (8, 2), (10, 2), (30, 2), (31, 2)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

print(f"picture: writing {png}")
view.save_image(png, 900, 980)
