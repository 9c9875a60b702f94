# ==============================================================================
# picture.py - PNG of the drawn core for the layout notes
# ==============================================================================
# Run from the project's root after make layout:
#     KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

import os

import klayout.lay as lay

GDS = "build/gds/vco_core.gds"
PNG = "doc/vco_core_layout.png"
WIDTH = 1000
SHOWN = {1, 5, 6, 8, 10, 19, 31, 36, 128}   # Activ GatPoly Cont Metal1 Metal2 Via1 NWell MIM PolyRes

view = lay.LayoutView()
view.load_layout(GDS, True)
box = view.active_cellview().cell.dbbox()
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
for entry in view.each_layer():
    entry.visible = entry.source_layer in SHOWN and entry.source_datatype == 0
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, WIDTH, int(WIDTH * box.height() / box.width()) + 20)
print(f"picture.py: wrote {PNG}")
