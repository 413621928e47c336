"""Writes docs/img/march_layout.png, a picture of the routed controller (6_final.gds of a flow
run) in the kit's layer colours, fill and the kit's cells' insides shown down to the cells'
own shapes.

Run in KLayout's batch mode (pya.LayoutView needs the application, not the klayout module):
    klayout -zz -rd gds=build/flow/results/ihp-sg13g2/march_cminus/base/6_final.gds \
            -r flow/layout_png.py
(`make march-layout` runs the flow into build/flow first.)
"""
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
GDS = globals().get("gds") or os.path.join(
    ROOT, "build/flow/results/ihp-sg13g2/march_cminus/base/6_final.gds")
OUT = os.path.join(ROOT, "docs/img/march_layout.png")

if not os.path.isfile(GDS):
    raise SystemExit(f"flow/layout_png.py: no routed layout at {GDS}")
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
WIDTH = 900
view.save_image(OUT, WIDTH, int(WIDTH * box.height() / box.width()))
print(f"flow/layout_png.py: {OUT} from {GDS} ({box.width():.1f} x {box.height():.1f} um)")
