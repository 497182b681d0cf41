# ------------------------------------------------------------------------------
# floorplan_png.py  Drawn blocks side by side, as one picture
# ------------------------------------------------------------------------------

# Run as: klayout -zz -r scripts/floorplan_png.py -rd cells="A B ..." -rd gds_dir=DIR
#         -rd out=GDS -rd png=PNG
# Places each block's built GDS in one row, in the order given, 20 um apart,
# writes the row as a GDS and draws it with the kit's layer properties.

import os
import sys

import pya

GAP_UM = 20.0

layer_props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
names = cells.split()
paths = [os.path.join(gds_dir, f"{name}.gds") for name in names]
for path in [*paths, layer_props]:
    if not os.path.isfile(path):
        sys.stderr.write(f"floorplan_png: {path} not found\n")
        sys.exit(1)

# blocks
layout = pya.Layout()
for path in paths:
    layout.read(path)
top = layout.create_cell("brolix_floorplan")

# one row, bottoms aligned
x = 0.0
for name in names:
    cell = layout.cell(name)
    if cell is None:
        sys.stderr.write(f"floorplan_png: no cell {name} in its GDS\n")
        sys.exit(1)
    box = cell.dbbox()
    shift = pya.DTrans(x - box.left, -box.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), shift))
    print(f"floorplan_png: {name} {box.width():.1f} by {box.height():.1f} um at x {x:.1f} um")
    x += box.width() + GAP_UM

layout.write(out)

# picture
view = pya.LayoutView()
view.load_layout(out, True)
view.load_layer_props(layer_props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 400)
print(f"floorplan_png: {png} written")
