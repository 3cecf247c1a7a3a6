# Layout plot for the datasheet

import os
import sys

import klayout.db as db
import klayout.lay as lay

# The MIM plates and their via3 array cover the whole leaf, so they are hidden and
# only the capm outline is kept.
HIDDEN = {(70, 20), (70, 44), (71, 20)}


def main(gds, png, window):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current().dup()
        if (properties.source_layer, properties.source_datatype) in HIDDEN:
            properties.visible = False
        if (properties.source_layer, properties.source_datatype) == (89, 44):
            properties.dither_pattern = 1
        view.set_layer_properties(layers, properties)
        layers.next()
    view.set_config("background-color", "#ffffff")
    box = db.DBox(*window)
    view.zoom_box(box)
    view.save_image(png, 700, round(700 * box.height() / box.width()))
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], [float(v) for v in sys.argv[3].split(",")])
