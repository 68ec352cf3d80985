import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout')
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (31, 0), (14, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'true')
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(KIT, 'tech/sg13g2.lyp'))
    view.max_hier()

    # drawn layers only
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layer.next()

    view.zoom_fit()
    view.save_image(png, 900, 900)


if __name__ == '__main__':
    main(sys.argv[1], sys.argv[2])
