#!/usr/bin/env python3
"""Layout picture of a GDS cell"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 900
BACKGROUND = "#ffffff"

# Dither patterns are KLayout's built-in stipples (0 solid, 1 hollow).
LAYERS = [
    ("dnwell", 64, 18, 0x8c564b, 13),
    ("nwell", 64, 20, 0x2ca02c, 13),
    ("diff", 65, 20, 0x17becf, 5),
    ("tap", 65, 44, 0x9467bd, 5),
    ("poly", 66, 20, 0xd62728, 9),
    ("li1", 67, 20, 0x7f7f7f, 4),
    ("met1", 68, 20, 0x1f77b4, 8),
    ("met2", 69, 20, 0xff7f0e, 4),
    ("met3", 70, 20, 0xbcbd22, 8),
    ("met4", 71, 20, 0xe377c2, 4),
    ("capm", 89, 44, 0x6a3d9a, 3),
]
LABELS = [
    ("li1.label", 67, 5, 0x404040),
    ("met1.label", 68, 5, 0x0b3c66),
    ("met2.label", 69, 5, 0x8a4000),
    ("met3.label", 70, 5, 0x5e5e00),
    ("met4.label", 71, 5, 0x8a1f6b),
]


def fail(message):
    sys.exit(f"png.py: {message}")


def top_cell(path):
    if not os.path.isfile(path):
        fail(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        fail(f"{path}: file is empty")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path}: unreadable: {error}")
    tops = layout.top_cells()
    if not tops:
        fail(f"{path}: no top cell")

    # Prefer the top cell named after the file when there are several
    if len(tops) > 1:
        stem = os.path.splitext(os.path.basename(path))[0]
        tops = [cell for cell in tops if cell.name == stem] or tops
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        fail(f"{path}: {len(tops)} top cells ({names}) and none is named after the file")
    if tops[0].bbox().empty():
        fail(f"{path}: top cell {tops[0].name} has no shapes")
    return tops[0].name


def add_layer(view, name, layer, datatype, color, pattern):
    props = lay.LayerPropertiesNode()
    props.name = name
    props.source = f"{layer}/{datatype}@1"
    props.frame_color = color
    props.fill_color = color
    props.dither_pattern = pattern
    props.width = 1
    view.insert_layer(view.end_layers(), props)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds PICTURE.png")
    source, target = sys.argv[1:]
    name = top_cell(source)
    print(f"png.py: reading {source}, top cell {name}")

    # Set up an off-screen view
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("default-text-size", "0.5")
    view.load_layout(source, True)
    view.active_cellview().cell_name = name

    # Replace the automatic layer list with the drawn layers
    view.clear_layers()
    for entry in LAYERS:
        add_layer(view, *entry)
    for label, layer, datatype, color in LABELS:
        add_layer(view, label, layer, datatype, color, 1)

    # Fit the whole hierarchy and render
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    view.save_image_with_options(target, SIZE, SIZE, 1, 1, 1, db.DBox(), False)
    if not os.path.isfile(target):
        fail(f"{target}: not written")
    print(f"png.py: wrote {target} ({SIZE} x {SIZE}, {os.path.getsize(target) // 1024} kB)")


if __name__ == "__main__":
    main()
