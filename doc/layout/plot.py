import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS
# Listed bottom first, as KLayout paints each entry over the ones before it.
# The dither patterns are KLayout's own: 0 solid, 1 hollow, 2 dotted,
# 5 and 9 light hatches, 13 cross hatch.
LAYERS = [
    ("dnwell", 64, 18, 0xc8b4e6, 2),
    ("nwell", 64, 20, 0x9ec8a0, 2),
    ("diff", 65, 20, 0x2e9e3c, 9),
    ("tap", 65, 44, 0x8a6d20, 9),
    ("poly", 66, 20, 0xd0302a, 5),
    ("licon", 66, 44, 0x404040, 1),
    ("li", 67, 20, 0x8f60c8, 13),
    ("mcon", 67, 44, 0x404040, 1),
    ("met1", 68, 20, 0x3c6ee0, 5),
    ("via", 68, 44, 0x202020, 1),
    ("met2", 69, 20, 0xe08a1e, 9),
    ("via2", 69, 44, 0x202020, 1),
    ("met3", 70, 20, 0x20a8b8, 5),
    ("via3", 70, 44, 0x202020, 1),
    ("met4", 71, 20, 0xb0287a, 9),
    ("capm", 89, 44, 0x606000, 13),
]
LABELS = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
WIDTH = 1600


def fail(message):
    print(f"plot.py: {message}", file=sys.stderr)
    sys.exit(1)


def drawn(layout, cell, number, datatype):
    index = layout.find_layer(number, datatype)
    return index is not None and not cell.shapes(index).is_empty()


def load(gds, name):
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {error}")
    cell = layout.cell(name)
    if cell is None:
        tops = ", ".join(top.name for top in layout.top_cells()) or "none"
        fail(f"no cell {name} in {gds} (top cells: {tops})")

    cell.flatten(True)
    if not any(drawn(layout, cell, entry[1], entry[2]) for entry in LAYERS):
        fail(f"cell {name} in {gds} has nothing on the plotted layers")
    return layout, cell


def mark(view, start, end, text, style=lay.Annotation.StyleRuler):
    ruler = lay.Annotation()
    ruler.p1 = start
    ruler.p2 = end
    ruler.style = style
    ruler.fmt = text
    view.insert_annotation(ruler)


def plot(layout, cell, png):
    box = cell.dbbox()
    gap = 0.06 * max(box.width(), box.height())
    below = box.bottom - gap
    left = box.left - gap

    # LEGEND
    # The swatches go into this flat copy only, in a row below the scale.
    present = [entry for entry in LAYERS if drawn(layout, cell, entry[1], entry[2])]
    step = box.width() / len(present)
    size = min(gap, 0.4 * step)
    row = below - 1.2 * gap - size
    for position, (_, number, datatype, _, _) in enumerate(present):
        corner = box.left + position * step
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(corner, row, corner + size, row + size))

    # VIEW
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("ruler-color", "#000000")
    view.set_config("text-color", "#000000")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("grid-visible", "false")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = cell.name
    view.clear_layers()
    for name, number, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    for number, datatype in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.frame_color = 0x000000
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # SCALE AND TITLE
    mark(view, db.DPoint(box.left, below), db.DPoint(box.right, below), f"{box.width():.2f} um")
    mark(view, db.DPoint(left, box.bottom), db.DPoint(left, box.top), f"{box.height():.2f} um")
    title = db.DPoint(box.left, box.top + gap)
    mark(view, title, title, f"{cell.name}, {box.width():.2f} um x {box.height():.2f} um", lay.Annotation.StyleLine)
    for position, (name, _, _, _, _) in enumerate(present):
        text = db.DPoint(box.left + position * step + 1.3 * size, row + 0.5 * size)
        mark(view, text, text, name, lay.Annotation.StyleLine)

    frame = db.DBox(left - 2 * gap, row - 0.5 * gap, box.right + gap, box.top + 2 * gap)
    view.zoom_box(frame)
    view.save_image(png, WIDTH, round(WIDTH * frame.height() / frame.width()))


def main():
    parser = argparse.ArgumentParser(description="Write a PNG of one cell of a GDS file, flattened.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    args = parser.parse_args()
    layout, cell = load(args.gds, args.cell)
    plot(layout, cell, args.png)
    print(f"plot.py: wrote {args.png}")


if __name__ == "__main__":
    main()
