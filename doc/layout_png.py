"""Write doc/layout_CELL.png from build/layout/CELL.gds with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

for cell in sys.argv[1:]:
    view = lay.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds")
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    width = 900
    height = max(120, int(width * box.height() / box.width()))
    view.save_image_with_options(f"doc/layout_{cell}.png", width, height, 0, 0, 0, box, False)
    print(f"doc/layout_{cell}.png {os.path.getsize(f'doc/layout_{cell}.png')} bytes")
