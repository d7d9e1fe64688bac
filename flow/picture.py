# ------------------------------------------------------------------------------
# picture.py    PNG of the routed trim search
# ------------------------------------------------------------------------------

import os

import pya

GDS    = globals().get("gds", "build/flow/results/ihp-sg13g2/trim_search/base/6_final.gds")
PNG    = globals().get("png", "doc/trim_search_routed.png")
WIDTH  = 720
HEIGHT = 720

if not os.path.isfile(GDS):
    raise RuntimeError(f"{GDS}: no such file")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB from {GDS}")
