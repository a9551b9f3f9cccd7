#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py: layout pictures of the drawn leaves for the datasheet
# ------------------------------------------------------------------------------
"""Writes the layout pictures of doc/ from the leaves' GDS files.

Usage: python3 scripts/plot_layout.py [--layout-folder build/layout] [--output-folder doc]

Every PNG file of PICTURES is generated. They are drawn with the layer colours
of the kit's KLayout layer table and should be remade with this script, not
edited.
"""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_TABLE = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# GDS file, cell (None for its only top cell), picture and its long side in
# pixels. PNG size grows with the pixels, and 150 kB is the budget.
PICTURES = [
    ("sram_array.gds",   None,           "array_layout.png",   900),
    ("sram_array.gds",   "sram_bitcell", "bitcell_layout.png", 700),
    ("sram_column.gds",  None,           "column_layout.png",  900),
    ("sram_replica.gds", None,           "replica_layout.png", 900),
    ("sram_core.gds",    None,           "core_layout.png",    900),
]
SIZE_LIMIT = 150_000


def picture(layout_path, layer_table, cell_name, output, pixels):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(layout_path), False)
    view.load_layer_props(str(layer_table))

    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name) if cell_name else None
    if cell_name and cell is None:
        raise SystemExit(f"{layout_path} has no cell {cell_name}")
    if cell is not None:
        view.select_cell(cell.cell_index(), index)
    else:
        cell = view.cellview(index).cell

    view.max_hier()
    box = cell.dbbox()
    if box.empty():
        raise SystemExit(f"cell {cell.name} of {layout_path} is empty")
    box = box.enlarged(0.03 * max(box.width(), box.height()))
    scale = pixels / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))

    view.save_image_with_options(str(output), width, height, 0, 1, 0, box, False)
    size = output.stat().st_size
    print(f"{output}: cell {cell.name}, {box.width():.2f} x {box.height():.2f} um, "
          f"{width} x {height} pixels, {size / 1000:.0f} kB")
    return size


def top_cell(layout_path):
    layout = db.Layout()
    layout.read(str(layout_path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{layout_path} has {len(tops)} top cells")
    return tops[0].name


def main():
    parser = argparse.ArgumentParser(description="Draw the drawn leaves of the macro.")
    parser.add_argument("--layout-folder", default="build/layout", help="folder of the leaves' GDS files")
    parser.add_argument("--output-folder", default="doc", help="folder for the PNG files")
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set, so the kit's layer colours cannot be found")
    layer_table = Path(pdk_root) / LAYER_TABLE
    if not layer_table.is_file():
        raise SystemExit(f"no layer table {layer_table}")

    folder = Path(args.output_folder)
    folder.mkdir(parents=True, exist_ok=True)
    sizes = []
    for file_name, cell, output, pixels in PICTURES:
        layout_path = Path(args.layout_folder) / file_name
        if not layout_path.is_file():
            raise SystemExit(f"no layout {layout_path}")
        sizes.append(picture(layout_path, layer_table, cell or top_cell(layout_path), folder / output, pixels))
    if max(sizes) > SIZE_LIMIT:
        raise SystemExit(f"a picture is above {SIZE_LIMIT / 1000:.0f} kB, lower the pixel counts")


if __name__ == "__main__":
    sys.exit(main())
