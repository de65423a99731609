"""Layout picture

    python3 scripts/layout_png.py build/gds/fia_core.gds doc/fia_core_layout.png

Generator of doc/fia_core_layout.png (make layout-png); the picture is not edited by hand.
"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 900
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
