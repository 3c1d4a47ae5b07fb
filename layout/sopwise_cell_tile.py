#!/usr/bin/env python3
# Mirrored tile of sopwise_cell

import argparse
import pathlib
import sys

import klayout.db as db

CELL = "sopwise_cell"


def tile(cell_gds, rows, columns):
    """A layout with rows x columns of the cell, mirrored across every shared edge as an array places them."""
    layout = db.Layout()
    layout.read(str(cell_gds))
    if not layout.has_cell(CELL):
        raise ValueError(f"{cell_gds} has no cell {CELL}")
    cell = layout.cell(CELL)
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError(f"{CELL} does not start at the origin: {box}")
    width, height = box.width(), box.height()
    top = layout.create_cell(f"{CELL}_tile{rows}x{columns}")

    # Mirrored placements
    for row in range(rows):
        for column in range(columns):
            flip_x, flip_y = column % 2, row % 2
            rotation = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90,
                        (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}[flip_x, flip_y]
            x = (column + flip_x) * width
            y = (row + flip_y) * height
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, x, y)))
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tile sopwise_cell with mirrored neighbours.")
    parser.add_argument("cell_gds")
    parser.add_argument("output")
    parser.add_argument("--rows", type=int, default=2)
    parser.add_argument("--columns", type=int, default=2)
    arguments = parser.parse_args(argv)
    if arguments.rows < 1 or arguments.columns < 1:
        print("tile: rows and columns must be at least 1", file=sys.stderr)
        return 1
    try:
        layout, top = tile(arguments.cell_gds, arguments.rows, arguments.columns)
    except (OSError, RuntimeError, ValueError) as problem:
        print(f"tile: {problem}", file=sys.stderr)
        return 1
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"tile: wrote {top.name} to {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
