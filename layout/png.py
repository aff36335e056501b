# ---------------------------------------------------------------------------
# png.py   pictures of the drawn cells for the documents
# ---------------------------------------------------------------------------
import os
import pya

PICTURES = [
    # layout                            cell                image                   width  height
    ("build/gds/daubar_core.gds",      "daubar_core",      "doc/core_layout.png",   1600,  560),
    ("build/gds/daubar_dual_core.gds", "daubar_dual_core", "doc/dual_layout.png",    860,  720),
]

for gds, cell, image, width, height in PICTURES:
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.active_cellview().set_cell_name(cell)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, width, height)
