# generates doc/core_layout.png from build/gds/core.gds, in the kit's layer colours
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/gds/core.gds")
PICTURE = os.path.join(ROOT, "doc/core_layout.png")
COLOURS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {1, 5, 8, 10, 30, 31, 50, 67, 126, 128, 36}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(COLOURS)
view.max_hier()

# drawing layers only, without the PCells' text marks
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = properties.source_layer in SHOWN and properties.source_datatype == 0
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PICTURE, 460, 1500)
print(f"{os.path.relpath(PICTURE, ROOT)}: {os.path.getsize(PICTURE)} bytes")
