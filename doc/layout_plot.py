"""Writes doc/hodex_comparator_layout.png from the drawn core's GDS (make layout); run with $PYTHON_EXE."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/hodex_comparator.gds"
out = sys.argv[2] if len(sys.argv) > 2 else "doc/hodex_comparator_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(1.0, 1.0))
width = 520
view.save_image(out, width, int(width * (box.height() + 2) / (box.width() + 2)))
print("wrote", out)
