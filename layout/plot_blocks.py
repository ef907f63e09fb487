"""Picture of the drawn blocks side by side, each named below: python3 layout/plot_blocks.py GDS... --out PNG"""
import argparse
from pathlib import Path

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
    ((89, 44), 0xe07020, 2),   # MIM capacitor
    ((71, 20), 0x806040, 1),   # metal4
    ((200, 0), 0x000000, 0),   # block names
]
NAME_LAYER = (200, 0)
GAP = 20.0
CHARACTER = 6.0              # width of one character of a 4 um label, so the labels never overlap


def combine(sources):
    """One layout holding each block's top cell in a row, bottoms aligned, with its name below."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blocks")
    names = layout.layer(*NAME_LAYER)
    x = 0.0
    for source in sources:
        part = db.Layout()
        part.read(str(source))
        cell = part.top_cell()
        box = cell.dbbox()
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        label = cell.name
        text = db.DText(label, db.DTrans(db.DVector(x, -8.0)))
        text.size = 4.0
        top.shapes(names).insert(text)
        x += max(box.width(), CHARACTER * len(label)) + GAP
    return layout, top, x - GAP


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    missing = [str(path) for path in args.gds if not path.is_file()]
    if missing:
        raise SystemExit(f"plot_blocks: no layout {', '.join(missing)}")

    layout, top, right = combine(args.gds)
    combined = args.out.with_suffix(".gds")
    scratch = Path("build/layout") / combined.name
    scratch.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(scratch))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "4")
    index = view.load_layout(str(scratch), True)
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
    shapes = view.cellview(index).layout().top_cell().dbbox()
    box = db.DBox(shapes.left - 5, -14.0, max(shapes.right, right) + 5, shapes.top + 5)
    view.zoom_box(box)
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(str(args.out), args.width, height)


if __name__ == "__main__":
    main()
