"""Picture of the drawn core for the documents: python3 layout/plot_core.py GDS PNG"""
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, stipple
LAYERS = [
    ((64, 20), 0xc0c0c0, 1),   # nwell
    ((65, 20), 0x40b040, 0),   # diffusion
    ((66, 20), 0xd03030, 0),   # poly
    ((67, 20), 0x9060c0, 1),   # local interconnect
    ((68, 20), 0x3060d0, 1),   # metal1
    ((69, 20), 0xd0a020, 1),   # metal2
    ((70, 20), 0x20a0a0, 1),   # metal3
]


def main(source, target, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(2, 2))
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(target, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_core.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
