"""Layout picture"""

import os

import pya

# Show the drawn layers the reader needs
# The line's picture adds metal 3 to 5 and the MIM, which show its unit array and its two lines.
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (68, 44), (67, 44)}
UPPER = {(70, 20), (71, 20), (72, 20), (89, 44)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.cellview(0).layout()
if view.cellview(0).cell.name == "line":
    SHOWN |= UPPER
for node in view.each_layer():
    info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in SHOWN
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
box = view.cellview(0).cell.dbbox().enlarged(0.5, 0.5)
view.zoom_box(box)
height = 1400
width = int(height * box.width() / box.height()) + 1
view.save_image(png, width, height)
print(f"layout-png: wrote {png}, {width} by {height} pixels")
