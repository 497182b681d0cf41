# ------------------------------------------------------------------------------
# layout_png.py  Small PNG of a drawn cell for the documents
# ------------------------------------------------------------------------------

# Run as: klayout -zz -r scripts/layout_png.py -rd gds=GDS -rd png=PNG
# The kit's layer properties give the colours.

import os
import sys

import pya

layer_props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
for path in (gds, layer_props):
    if not os.path.isfile(path):
        sys.stderr.write(f"layout_png: {path} not found\n")
        sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 800, 600)
print(f"layout_png: {png} written")
