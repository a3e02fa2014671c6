#!/usr/bin/env python3
"""PNG of a layout (kosta::layout_figures::render; issue 14).

Run with the Python that has the klayout module ($PYTHON_EXE):

  render_layout.py --gds PATH --top CELL --lyp PATH --out PNG
      --caption TEXT [--width PX] [--height PX]

Draws the top cell of the GDS with klayout.lay.LayoutView, every level of
the hierarchy, the kit's layer properties (--lyp: names, colours and stipples
of the kit's sg13g2.lyp), on a white background, zoomed to fit. Above the
block: the caption (one line, the variant and the run that made the layout).
Below it: a legend, one swatch per drawing layer that holds shapes in the
block, drawn on that layer itself (so with the colour and stipple the view
gives it) and named as the layer properties name it, and a 20 um scale bar.
The caption, legend and scale bar are added to an in-memory copy of the
layout, in a cell of their own around the top cell; the GDS is not written.

The same GDS, caption and size give the same PNG byte for byte (nothing
depends on the clock or the machine). The PNG is written to a temporary file
beside --out and renamed, so a failed run leaves no partial PNG.

Prints "KOSTA render written PNG WIDTHxHEIGHT" and exits 0; exits 1 with
"KOSTA render error MESSAGE" when it cannot draw (missing or unreadable GDS
or layer properties, no such top cell, an empty top cell, bad arguments).
"""

import argparse
import os
import sys

# The layer of the caption, legend names and scale bar in the in-memory copy:
# one the kit does not use (sg13g2.lyp names none at 1000/0).
ANNOTATION = (1000, 0)
SCALE_BAR_UM = 20.0


def fail(message):
    print(f"KOSTA render error {message}")
    sys.exit(1)


def arguments(argv):
    parser = argparse.ArgumentParser(description="PNG of a layout with the kit's layer properties")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--lyp", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--caption", required=True)
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args(argv)
    if args.width < 200 or args.height < 100 or args.width > 4000 or args.height > 4000:
        fail(f"image size {args.width}x{args.height} is outside 200x100 .. 4000x4000")
    if "\n" in args.caption or not args.caption.strip():
        fail("the caption must be one non-empty line")
    return args


def legend_layers(view, layout, top):
    """(name, LayerInfo) of the drawing layers that hold shapes under top, in
    the order of the layer properties; each name once."""
    used = {}
    for index in layout.layer_indexes():
        if not top.bbox_per_layer(index).empty():
            info = layout.get_info(index)
            used[(info.layer, info.datatype)] = info
    entries = []
    seen = set()
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        it.next()
        if node.has_children() or not node.visible:
            continue
        key = (node.source_layer, node.source_datatype)
        name = node.name or f"{key[0]}/{key[1]}"
        if key not in used or key in seen or not name.endswith(".drawing"):
            continue
        seen.add(key)
        entries.append((name[: -len(".drawing")], used[key]))
    return entries


def add_annotations(layout, top, entries, caption):
    """A cell holding top, the caption above it, the legend and the scale bar
    below it; returns the cell."""
    import klayout.db as db

    frame = top.dbbox()
    width = frame.width()
    text_size = max(2.0, width / 90.0)
    render = layout.create_cell("KOSTA_RENDER")
    render.insert(db.DCellInstArray(top.cell_index(), db.DTrans()))
    note = layout.layer(db.LayerInfo(ANNOTATION[0], ANNOTATION[1]))

    def text(string, x, y, size=text_size):
        shape = db.DText(string, db.DTrans(db.DVector(x, y)))
        shape.size = size
        render.shapes(note).insert(shape)

    # A stroke-font character is at most about 0.8 text sizes wide: a long
    # caption is drawn smaller, so that it stays within the block's width.
    caption_size = min(text_size, width / (0.8 * len(caption)))
    text(caption, frame.left, frame.top + 1.5 * text_size, caption_size)
    swatch_w = 1.8 * text_size
    # As many columns as the longest name allows (a stroke-font character is
    # at most about 0.8 text sizes wide).
    longest = max(len(name) for name, _ in entries)
    column = swatch_w + (1.0 + 0.8 * longest) * text_size
    columns = max(1, int(width // column))
    column = width / columns
    swatch_h = text_size
    row_h = 2.0 * text_size
    y0 = frame.bottom - 2.0 * text_size
    for n, (name, info) in enumerate(entries):
        x = frame.left + (n % columns) * column
        y = y0 - (n // columns) * row_h
        layer = layout.layer(info)
        render.shapes(layer).insert(db.DBox(x, y - swatch_h, x + swatch_w, y))
        text(name, x + swatch_w + 0.4 * text_size, y - swatch_h)
    rows = (len(entries) + columns - 1) // columns
    y = y0 - rows * row_h - 0.5 * text_size
    render.shapes(note).insert(db.DBox(frame.left, y - 0.3 * text_size, frame.left + SCALE_BAR_UM, y))
    text(f"{SCALE_BAR_UM:g} um", frame.left + SCALE_BAR_UM + 0.5 * text_size, y - 0.8 * text_size)
    return render


def main(argv):
    args = arguments(argv)
    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        fail(f"no klayout module in {sys.executable}: {error}")
    for path, what in ((args.gds, "GDS"), (args.lyp, "layer properties")):
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            fail(f"{what} {path} is missing or empty")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        fail(f"{args.gds} cannot be read: {error}")
    if not layout.has_cell(args.top):
        fail(f"{args.gds} has no cell {args.top}")
    top = layout.cell(args.top)
    if top.dbbox().empty():
        fail(f"cell {args.top} of {args.gds} is empty")

    view = lay.LayoutView()
    for key, value in (
        ("background-color", "#ffffff"),
        ("grid-visible", "false"),
        ("text-visible", "true"),
        # The stroke font, scaled with each text's size (the default font is
        # a bitmap of fixed pixel size).
        ("text-font", "2"),
        ("apply-text-trans", "true"),
        ("default-text-size", "1"),
        ("bitmap-oversampling", "1"),
    ):
        view.set_config(key, value)
    index = view.show_layout(layout, False)
    if not view.load_layer_props(args.lyp) and view.begin_layers().at_end():
        fail(f"{args.lyp}: no layer properties loaded")
    entries = legend_layers(view, layout, top)
    if not entries:
        fail(f"no layer of {args.lyp} names a drawing layer of cell {args.top}")
    render = add_annotations(layout, top, entries, args.caption)
    node = lay.LayerPropertiesNode()
    node.source = f"{ANNOTATION[0]}/{ANNOTATION[1]}@1"
    node.name = "annotation"
    node.frame_color = 0x000000
    node.fill_color = 0x000000
    node.dither_pattern = 0
    node.visible = True
    view.insert_layer(view.end_layers(), node)
    view.select_cell(render.cell_index(), index)
    view.max_hier()
    box = render.dbbox()
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(box.enlarged(db.DVector(margin, margin)))
    out = os.path.abspath(args.out)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    partial = out + ".partial.png"
    view.save_image(partial, args.width, args.height)
    if not os.path.isfile(partial) or os.path.getsize(partial) == 0:
        fail(f"KLayout wrote no image to {partial}")
    os.replace(partial, out)
    print(f"KOSTA render written {out} {args.width}x{args.height}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
