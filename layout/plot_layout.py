# Picture of a GDS cell with the kit's layer colours: plot_layout.py GDS PNG [WIDTH]
import os
import sys

import klayout.lay as lay

# layers left out of the picture: implants and markers hide the devices
HIDDEN = {(93, 44), (94, 20), (125, 44), (95, 20), (66, 44), (67, 44)}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height})")


if __name__ == "__main__":
    main()
