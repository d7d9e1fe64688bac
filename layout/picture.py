# ------------------------------------------------------------------------------
# picture.py    PNG of a drawn or routed layout
# ------------------------------------------------------------------------------

import os

import pya

GDS    = globals().get("gds", "build/layout/ldo_ea.gds")
PNG    = globals().get("png", "doc/ldo_ea_layout.png")
WIDTH  = int(globals().get("width", "760"))
HEIGHT = int(globals().get("height", "960"))
TEXTS  = globals().get("texts", "true")

# fills that hide the devices under the capacitors of ldo_ea
HIDDEN = {(36, 0), (125, 0), (126, 0), (129, 0), (44, 0), (51, 0), (63, 0), (40, 0)}
if globals().get("hide", "1") == "0":
    HIDDEN = set()

if not os.path.isfile(GDS):
    raise RuntimeError(f"{GDS}: no such file")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", TEXTS)

layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if (props.source_layer, props.source_datatype) in HIDDEN:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB from {GDS}")
