# Picture of the drawn core

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")

# Load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(kit, "libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide the marker and text layers, which only clutter a picture this small
hidden = {"EXTBlock", "HeatRes", "PolyRes", "TEXT", "Substrate", "SalBlock", "pSD", "NWell", "nBuLay"}
for node in view.each_layer():
    if node.source_name in hidden or node.source_layer in (51, 52, 63, 111, 128) or node.source_datatype == 25:
        node.visible = False

# Save at a size that keeps the file small
cell = view.cellview(0).layout().top_cell()
frame = cell.dbbox().enlarged(5.0, 5.0)
height = int(1600 * frame.height() / frame.width())
print(f"picture: writing {png}, 1600 x {height} pixels")
view.save_image_with_options(png, 1600, height, 1, 2, 0, frame, False)
print(f"picture: {os.path.getsize(png) // 1024} kB")
