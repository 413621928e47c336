"""Writes docs/tile2x4.png, a picture of build/gds/tile2x4.gds in the kit's layer colours.

Run in KLayout's batch mode (pya.LayoutView needs the application, not the klayout module):
    klayout -zz -r layout/tile_png.py
"""
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(os.path.join(ROOT, "build/gds/tile2x4.gds"), True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
# the picture's height follows the tile's aspect (with KLayout's 3 % border)
box = view.active_cellview().layout().top_cell().dbbox()
WIDTH = 1200
view.save_image(os.path.join(ROOT, "docs/tile2x4.png"), WIDTH, int(WIDTH * box.height() / box.width()) + 40)
