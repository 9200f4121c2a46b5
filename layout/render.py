"""PNG of a drawn block for the docs: python3 layout/render.py build/gds/summer.gds doc/summer_layout.png"""
import os
import sys

import klayout.lay as lay

TEXT_LAYER = 63
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)

    # The PCells' own names and values cover the devices at this scale.
    layer = view.begin_layers()
    while not layer.at_end():
        if layer.current().source_layer == TEXT_LAYER:
            properties = layer.current().dup()
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
