# ----------------------------------------------------------------------------
# render.py   Generates the layout pictures in doc/
# ----------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

PDK_ROOT = os.environ["PDK_ROOT"]
LAYERS = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Wells, diffusion, poly and the metal stack; contact arrays and the cut
# layers would only turn the picture grey.
SHOWN = {(64, 18), (64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (72, 20), (89, 44), (93, 44), (94, 20)}


def render(gds, png, width):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    for cell in sys.argv[1:]:
        render(f"build/layout/{cell}.gds", f"doc/{cell}.png", 600)
