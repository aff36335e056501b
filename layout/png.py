# ---------------------------------------------------------------------------
# png.py   picture of the drawn core for the documents
# ---------------------------------------------------------------------------
import os
import pya

GDS   = "build/gds/daubar_core.gds"
IMAGE = "doc/core_layout.png"
WIDTH, HEIGHT = 1600, 560

view = pya.LayoutView()
view.load_layout(GDS, True)
view.active_cellview().set_cell_name("daubar_core")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(IMAGE, WIDTH, HEIGHT)
