import os
import sys
from pathlib import Path

import klayout.lay as lay

root = Path(__file__).resolve().parents[1]
source = sys.argv[1] if len(sys.argv) > 1 else root / "build/first_integrator.gds"
target = sys.argv[2] if len(sys.argv) > 2 else root / "doc/first_integrator_layout.png"
width = 1200

view = lay.LayoutView()
view.load_layout(str(source))
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
extent = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.zoom_box(extent)

# Cuts and implants hide the devices at this scale
hidden = {(66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (93, 44), (94, 20), (95, 20), (86, 20), (125, 44), (66, 13)}
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False

view.save_image(str(target), width, int(width * extent.height() / extent.width()))
