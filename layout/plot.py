# =============================================================================
# plot.py  Picture of the qvco_core layout for the documents
# =============================================================================
# klayout -zz -rd gds=build/layout/qvco_core.gds -rd out=doc/layout.png -r layout/plot.py

import os

import pya

# cuts and implants only clutter a picture of the whole cell
HIDDEN = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0), (14, 0), (7, 0), (51, 0), (52, 0),
          (40, 0), (63, 0), (128, 0), (28, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype not in (0,):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# 900 pixels along the longer side of the cell
box = view.active_cellview().cell.dbbox()
scale = 900 / max(box.width(), box.height())
view.save_image_with_options(out, round(box.width() * scale), round(box.height() * scale), 0, 0, 0, box, False)
