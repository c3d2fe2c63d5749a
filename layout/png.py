"""A picture of a drawn layout in the kit's colours.

    klayout -zz -rd gds=build/layout/sample_array.gds -rd png=doc/sample_array_layout.png -r layout/png.py
"""

import os

import klayout.db as db
import klayout.lay as lay

LYP = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# Layers left out so that the wiring shows through: the MIM and its vias, thick oxide, the top metal's hatch
HIDDEN = {(129, 0), (44, 0), (51, 0), (63, 0), (36, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LYP)
view.max_hier()
for node in view.each_layer():
    if (node.source_layer, node.source_datatype) in HIDDEN or node.source_datatype not in (0, 2):
        node.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(db.DVector(2, 2)))
width = 1800
view.save_image(png, width, int(width * (box.height() + 4) / (box.width() + 4)))
