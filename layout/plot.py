"""Draws a GDS into a small PNG with the kit's layer colours (KLayout's Python module)."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# KLayout's default label font in pixels: character advance and the height of a capital
CHARACTER_WIDTH = 8
CHARACTER_HEIGHT = 12
LABEL_MARGIN = 2


def labels(layout, top):
    """Every label as seen from the top cell, the top cell's own first."""
    found = []
    for layer in layout.layer_indexes():
        shapes = top.begin_shapes_rec(layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.dtext.transformed(shapes.dtrans())
                found.append((shapes.cell_index() != top.cell_index(), layer, text))
            shapes.next()
    return sorted(found, key=lambda entry: entry[0])


def label_box(text, scale):
    """The box a label covers in the picture, in um."""
    width = (CHARACTER_WIDTH * len(text.string) + 2 * LABEL_MARGIN) / scale
    height = (CHARACTER_HEIGHT + 2 * LABEL_MARGIN) / scale
    x, y = text.x, text.y
    if text.halign == db.HAlign.HAlignCenter:
        x -= width / 2
    elif text.halign == db.HAlign.HAlignRight:
        x -= width
    if text.valign == db.VAlign.VAlignCenter:
        y -= height / 2
    elif text.valign == db.VAlign.VAlignTop:
        y -= height
    return db.DBox(x, y, x + width, y + height)


def thin_labels(layout, top, scale):
    """Flattens the top cell and keeps a label only where it overlaps none kept before it."""
    found = labels(layout, top)
    kept = []
    boxes = []
    for _, layer, text in found:
        box = label_box(text, scale)
        if any(box.overlaps(other) for other in boxes):
            continue
        boxes.append(box)
        kept.append((layer, text))
    layout.flatten(top.cell_index(), -1, True)
    for layer in layout.layer_indexes():
        texts = [shape for shape in top.shapes(layer).each() if shape.is_text()]
        for shape in texts:
            top.shapes(layer).erase(shape)
    for layer, text in kept:
        top.shapes(layer).insert(text)
    return len(kept), len(found)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="the kit's .lyp file")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        sys.exit(f"{args.gds}: the top cell is empty")
    height = max(1, int(args.width * box.height() / box.width()))
    kept, found = thin_labels(layout, top, args.width / box.width())

    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.show_layout(layout, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} um x {box.height():.1f} um, {top.name}, {kept} of {found} labels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
