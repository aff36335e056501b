# ---------------------------------------------------------------------------
# png.py   pictures of the drawn cells for the documents
# ---------------------------------------------------------------------------
import os
import pya

# Each picture is as wide as given and as tall as its cell's shape asks.
PICTURES = [
    # layout                            cell                image                    width
    ("build/gds/daubar_core.gds",      "daubar_core",      "doc/core_layout.png",    1600),
    ("build/gds/daubar_dual_core.gds", "daubar_dual_core", "doc/dual_layout.png",     860),
    ("build/gds/daubar_header.gds",    "daubar_header",    "doc/header_layout.png",  1600),
    ("build/gds/daubar_bias.gds",      "daubar_bias",      "doc/bias_layout.png",     900),
]

for gds, cell, image, width in PICTURES:
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.active_cellview().set_cell_name(cell)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = int(round(width * box.height() / box.width() * 1.05))
    view.zoom_fit()
    view.save_image(image, width, height)
