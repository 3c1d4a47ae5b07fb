#!/usr/bin/env python3
# Abutment tile of sopwise_cell

import pathlib
import sys

import klayout.db as db

import block

# read the kit and the tile's nets with the tool's own modules
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from sopwise import kit  # noqa: E402
from sopwise.schematic import TILE_COLUMNS, TILE_ROWS, tile_net  # noqa: E402

CELL = "sopwise_cell"
TOP = f"{CELL}_tile{TILE_ROWS}x{TILE_COLUMNS}"
PIN_LAYERS = [kit.LI_PIN, kit.MET1_PIN, kit.MET2_PIN]

# Orientation of each cell by (column flipped, row flipped)
ORIENTATIONS = {(0, 0): db.Trans.R0, (1, 0): db.Trans.M90, (0, 1): db.Trans.M0, (1, 1): db.Trans.R180}


LayoutError = block.LayoutError


def read_cell(layout, cell_gds):
    """Read the cell into layout and return it."""
    _layout, cell = block.read_cell(cell_gds, CELL, layout)
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LayoutError(f"{CELL} does not start at the origin: {box}")
    return cell


def cell_pins(cell):
    """Return (layer, port, box) of every labelled pin of the cell."""
    layout = cell.layout()
    pins = []
    for layer in PIN_LAYERS:
        shapes = cell.shapes(layout.layer(*layer))
        boxes = [shape.bbox() for shape in shapes.each(db.Shapes.SBoxes | db.Shapes.SPolygons)]
        for text in shapes.each(db.Shapes.STexts):
            spot = db.Point(text.text.x, text.text.y)
            under = [box for box in boxes if box.contains(spot)]
            if len(under) != 1:
                raise LayoutError(f"pin label {text.text.string} of {CELL} lies on {len(under)} pin boxes, not 1")
            pins.append((layer, text.text.string, under[0]))
    if not pins:
        raise LayoutError(f"{CELL} has no labelled pins")
    return pins


def tile(cell_gds, rows=TILE_ROWS, columns=TILE_COLUMNS):
    """Return (layout, top) of rows x columns cells mirrored across every shared edge."""
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell = read_cell(layout, cell_gds)
    width, height = cell.bbox().width(), cell.bbox().height()
    pins = cell_pins(cell)
    top = layout.create_cell(f"{CELL}_tile{rows}x{columns}")
    labelled = set()
    for row in range(rows):
        for column in range(columns):

            # place the cell mirrored like its neighbours in an array
            flip_x, flip_y = column % 2, row % 2
            place = db.Trans(ORIENTATIONS[flip_x, flip_y], (column + flip_x) * width, (row + flip_y) * height)
            top.insert(db.CellInstArray(cell.cell_index(), place))

            # label the cell's pins with the tile's nets
            for layer, port, box in pins:
                net, moved = tile_net(row, column, port), box.transformed(place)
                if (layer, net, moved) in labelled:
                    continue
                labelled.add((layer, net, moved))
                index = layout.layer(*layer)
                top.shapes(index).insert(moved)
                top.shapes(index).insert(db.Text(net, db.Trans(moved.center().x, moved.center().y)))
    return layout, top


def main(argv=None):
    arguments = block.parse(f"Draw {TOP}, the cell mirrored across every edge.", argv)
    if arguments.command == "devices":
        output = pathlib.Path(arguments.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text("")
        print(f"{TOP}: no devices of its own")
        return 0
    try:
        if len(arguments.subcells) != 1:
            raise LayoutError(f"{TOP} takes the layout of {CELL} alone, not {arguments.subcells}")
        layout, top = tile(arguments.subcells[0])
    except (OSError, RuntimeError, ValueError) as problem:
        print(f"{TOP}: {problem}", file=sys.stderr)
        return 1
    output = block.write(layout, arguments.output)
    box = top.dbbox()
    print(f"{TOP}: wrote {output}, {box.width():.3f} x {box.height():.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
