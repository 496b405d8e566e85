"""Draws a GDS into a small PNG with the kit's layer colours (KLayout's Python module)."""
import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--layers", required=True, help="the kit's .lyp file")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    box = view.cellview(0).cell.dbbox()
    if box.empty():
        sys.exit(f"{args.gds}: the top cell is empty")
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} um x {box.height():.1f} um, {layout.top_cell().name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
