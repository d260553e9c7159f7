import os
import sys

import klayout.lay as lay

# ---- PNG OF EACH DRAWN LEAF, WITH THE KIT'S LAYER COLOURS
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in sys.argv[1:] or ["bhima_core", "bhima_divider"]:
    view = lay.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds")
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = 640 / max(box.width(), box.height())
    view.save_image(f"doc/{cell}_layout.png", max(160, int(box.width() * scale)), max(160, int(box.height() * scale)))
    print(f"wrote doc/{cell}_layout.png")
