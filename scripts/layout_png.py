"""Render one cell of a sky130 GDS to a PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# name, layer, datatype, colour, stipple (klayout's built-in patterns)
# listed bottom first, because the view paints the last entry on top
DRAWN = [
    ("dnwell", 64, 18, "#a0a0a0", 3),
    ("nwell", 64, 20, "#70b070", 2),
    ("rpm", 86, 20, "#8080c0", 1),
    ("diff", 65, 20, "#00a000", 13),
    ("tap", 65, 44, "#b09000", 12),
    ("poly", 66, 20, "#e00000", 9),
    ("licon", 66, 44, "#202020", 1),
    ("li1", 67, 20, "#c87020", 4),
    ("mcon", 67, 44, "#404060", 0),
    ("met1", 68, 20, "#2060ff", 5),
    ("via", 68, 44, "#6000c0", 0),
    ("met2", 69, 20, "#d000d0", 8),
    ("via2", 69, 44, "#e07000", 0),
    ("met3", 70, 20, "#00a8a8", 9),
    ("via3", 70, 44, "#804000", 0),
    ("capm", 89, 44, "#c0c000", 10),
    ("met4", 71, 20, "#a06000", 11),
]

LABELS = [
    ("li1.label", 67, 5, "#804000"),
    ("met1.label", 68, 5, "#0030a0"),
    ("met2.label", 69, 5, "#800080"),
    ("met3.label", 70, 5, "#006060"),
]

# white space around the cell, and room for the scale bar in pixels
MARGIN = 0.05
BAR_ROOM = 36

SETTINGS = {
    "background-color": "#ffffff",
    "grid-visible": "true",
    "grid-style0": "invisible",
    "grid-style1": "invisible",
    "grid-style2": "invisible",
    "grid-show-ruler": "true",
    "grid-ruler-color": "#000000",
    "apply-text-trans": "false",
    "default-font-size": "2",
    "text-lazy-rendering": "false",
}


class RenderError(Exception):
    pass


def read_cell(gds, name):
    if not gds.is_file():
        raise RenderError(f"no such file: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RenderError(f"cannot read {gds}: {str(error).splitlines()[0]}")

    if name:
        if not layout.has_cell(name):
            raise RenderError(f"{gds} has no cell {name}")
        cell = layout.cell(name)
    else:
        tops = [top.name for top in layout.top_cells()]
        if len(tops) != 1:
            raise RenderError(f"{gds} has {len(tops)} top cells ({', '.join(tops)}), pick one with --cell")
        cell = layout.top_cell()

    # the box of the drawn layers only, so markers and implants add no blank margin
    box = db.DBox()
    for _, layer, datatype, *_ in DRAWN:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            box += cell.dbbox(index)
    if box.empty() or box.width() == 0 or box.height() == 0:
        raise RenderError(f"cell {cell.name} of {gds} has no shapes on the drawn layers")
    return layout, cell, box


def properties(source, colour, stipple, name):
    node = lay.LayerPropertiesNode()
    node.source = source
    node.name = name
    node.fill_color = int(colour[1:], 16)
    node.frame_color = int(colour[1:], 16)
    node.dither_pattern = stipple
    node.width = 1
    return node


def render(layout, cell, box, png, width, labels):
    view = lay.LayoutView()
    # the scale bar belongs to the grid, so the grid stays on with its lines hidden
    for key, value in {**SETTINGS, "text-visible": "true" if labels else "false"}.items():
        view.set_config(key, value)
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.max_hier()

    view.clear_layers()
    for name, layer, datatype, colour, stipple in DRAWN:
        view.insert_layer(view.end_layers(), properties(f"{layer}/{datatype}", colour, stipple, name))
    if labels:
        for name, layer, datatype, colour in LABELS:
            view.insert_layer(view.end_layers(), properties(f"{layer}/{datatype}", colour, 1, name))

    # pixel size from the width, unless a tall cell would run past twice the width
    pad = MARGIN * max(box.width(), box.height())
    cell_box = box.enlarged(pad, pad)
    step = max(cell_box.width() / width, cell_box.height() / (2 * width - BAR_ROOM))
    half = width * step / 2
    centre = cell_box.center().x
    target = db.DBox(centre - half, cell_box.bottom - BAR_ROOM * step, centre + half, cell_box.top)
    height = round(cell_box.height() / step) + BAR_ROOM
    try:
        view.save_image_with_options(str(png), width, height, 1, 1, 0, target, False)
    except RuntimeError as error:
        raise RenderError(f"cannot write {png}: {str(error).splitlines()[0]}")
    return height


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--cell", help="cell to draw (default: the only top cell)")
    parser.add_argument("--width", type=int, default=900, help="image width in pixels")
    parser.add_argument("--no-labels", action="store_true", help="leave the port labels out")
    args = parser.parse_args(argv)
    if not 100 <= args.width <= 4000:
        parser.error("--width must lie between 100 and 4000 pixels")

    try:
        layout, cell, box = read_cell(args.gds, args.cell)
        name = cell.name
        args.png.unlink(missing_ok=True)
        args.png.parent.mkdir(parents=True, exist_ok=True)
        height = render(layout, cell, box, args.png, args.width, not args.no_labels)
    except (RenderError, OSError) as error:
        print(f"layout_png: {error}", file=sys.stderr)
        return 1
    if not args.png.is_file():
        print(f"layout_png: klayout wrote no {args.png}", file=sys.stderr)
        return 1
    print(f"{args.png}: {name}, {box.width():.2f} x {box.height():.2f} um, "
          f"{args.width} x {height} px, {args.png.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
