# Writes doc/CELL.png from build/layout/CELL.gds: $PYTHON_EXE layout/plot.py CELL
import os
import sys

import klayout.db as db
import klayout.lay as lay

cell = sys.argv[1] if len(sys.argv) > 1 else "tahr_fda_core"
gds = f"build/layout/{cell}.gds"
png = f"doc/{cell}.png"
layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.exists(gds):
    sys.exit(f"plot.py: {gds} is missing, run make layout first")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()

# Implants, wells and markers hide the devices at this scale, so only active, poly and metals show.
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

view.zoom_fit()
view.save_image(png, 1000, 1000)
print(f"plot.py: wrote {png}")
