# Awakey header group and tile pictures

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "69/13"}
LIMIT = 150_000

# Check the inputs
source = sys.argv[1] if len(sys.argv) > 1 else "build/gds/awakey_group.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/awakey_group.png"
for path in (source, PROPERTIES):
    if not os.path.isfile(path):
        sys.exit(f"plot_group: {path} is missing")
print(f"plot_group: drawing {source} into {target}")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(source, True)
if view.cellview(0).layout().top_cell() is None:
    sys.exit(f"plot_group: {source} holds no cell")
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Show drawing layers up to met3
# The met4 VSSP band and straps would hide the cells, so they are left out of the picture.
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = node.source.split("@")[0].strip() in SHOWN
    layers.next()
view.zoom_fit()

# Write the picture at the layout's aspect, 900 pixels wide
area = view.cellview(0).layout().top_cell().dbbox()
view.save_image(target, 900, int(900 * area.height() / area.width()) + 20)
size = os.path.getsize(target)
print(f"plot_group: {size} bytes")
if size > LIMIT:
    sys.exit(f"plot_group: picture over {LIMIT // 1000} kB")
