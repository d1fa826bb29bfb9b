import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# SKY130 LAYERS
# (name, GDS layer, datatype, fill colour, frame colour, KLayout dither pattern)
LAYERS = (
    ("diff", 65, 20, 0x33CC33, 0x1A8C1A, 5),
    ("tap", 65, 44, 0x66CC99, 0x338866, 5),
    ("poly", 66, 20, 0xE03030, 0xB01010, 9),
    ("li1", 67, 20, 0x9966FF, 0x6633CC, 6),
    ("met1", 68, 20, 0x3366FF, 0x1A33B3, 7),
    ("met2", 69, 20, 0xFF33CC, 0xB3248F, 8),
    ("met3", 70, 20, 0x00B3B3, 0x007A7A, 5),
    ("met4", 71, 20, 0xE6A800, 0x9E7300, 9),
    ("capm", 89, 44, 0x8C5A2B, 0x5C3A1C, 3),
)

WIDTH = 1000                # pixels
MARGIN = 0.08               # of the cell's larger side, around it
BACKGROUND = "#ffffff"


def top_cell(layout, path):
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: expected one top cell, found {len(tops)}")
    return tops[0]


def cell_size(path):
    """Name, width and height (um) of the single top cell in a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    top = top_cell(layout, path)
    box = top.dbbox()
    if box.empty():
        raise ValueError(f"{path}: top cell {top.name} is empty")
    return top.name, box.width(), box.height()


def render(gds, png, width=WIDTH):
    """Draw a GDS to a PNG of the given width, with a ruler across each side of the top cell.

    Returns the top cell's name, its width and height in um, and the image height in pixels.
    """
    gds = Path(gds)
    if not gds.is_file():
        raise FileNotFoundError(f"{gds}: no such GDS")
    name, cell_width, cell_height = cell_size(gds)

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("ruler-color", "#000000")
    view.load_layout(str(gds), False)
    view.max_hier()
    view.clear_layers()
    for label, layer, datatype, fill, frame, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = label
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)

    # SIZE RULERS
    # Rulers below and right of the cell carry its width and height in um, so
    # the picture needs no separate scale bar.
    cell = view.active_cellview().layout().top_cells()[0].dbbox()
    margin = MARGIN * max(cell_width, cell_height)
    below = cell.bottom - margin / 2
    right = cell.right + margin / 2
    for start, end, align in ((db.DPoint(cell.left, below), db.DPoint(cell.right, below), lay.Annotation.AlignRight),
                              (db.DPoint(right, cell.bottom), db.DPoint(right, cell.top), lay.Annotation.AlignLeft)):
        ruler = lay.Annotation()
        ruler.p1 = start
        ruler.p2 = end
        ruler.style = lay.Annotation.StyleArrowBoth
        ruler.fmt = "$D um"
        ruler.main_xalign = align
        ruler.main_position = lay.Annotation.PositionCenter
        view.insert_annotation(ruler)

    # IMAGE
    target = db.DBox(cell.left - margin, cell.bottom - margin, cell.right + 2 * margin, cell.top + margin)
    height = max(1, round(width * target.height() / target.width()))
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), width, height, 1, 1, 0, target, False)
    if not png.is_file():
        raise RuntimeError(f"{png}: KLayout wrote no image")
    return name, cell_width, cell_height, height


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m batwire.layoutplot")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args(argv)
    try:
        name, cell_width, cell_height, height = render(args.gds, args.png, args.width)
    except (OSError, RuntimeError, ValueError) as problem:
        print(f"layoutplot: {problem}", file=sys.stderr)
        return 1
    size = Path(args.png).stat().st_size
    print(f"{name}: {cell_width:.2f} x {cell_height:.2f} um, {args.png} {args.width} x {height} px, {size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
