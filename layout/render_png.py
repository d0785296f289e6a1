"""Core layout picture"""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/kuscal_array.gds"
PNG = "doc/kuscal_array_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown, by GDS layer and datatype
SHOWN = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20),
         (69, 20), (70, 20), (71, 20)}


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.isfile(gds):
        sys.exit(f"render_png: {gds} not found, run make {GDS} first")

    print(f"render_png: reading {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # hide implants, markers and label layers
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    view.zoom_fit()
    view.save_image(png, 560, 960)
    print(f"render_png: wrote {png} ({os.path.getsize(png)} bytes)")


if __name__ == "__main__":
    main()
