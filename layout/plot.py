import os
import sys

import klayout.lay as lay

# the wells, diffusion, poly and the plate metals read best at this size; the rest is hidden
CORE_LAYERS = {(64, 18), (64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}


def draw(gds, png, shown, width, height):
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in shown
        layer.next()

    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    draw(sys.argv[1], sys.argv[2], CORE_LAYERS, 1200, 440)
