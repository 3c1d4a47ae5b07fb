# Shared parts of the layout scripts
import argparse
import pathlib

import klayout.db as db


class LayoutError(RuntimeError):
    """A layout is missing, unreadable or not as the script expects."""


def parse(description, argv=None):
    """Return the arguments of the two commands that make gives every layout script."""
    parser = argparse.ArgumentParser(description=description)
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("devices", help="write the device list for the Magic step")
    listing.add_argument("sizes")
    listing.add_argument("output")
    drawing = commands.add_parser("draw", help="place and wire the block")
    drawing.add_argument("sizes")
    drawing.add_argument("devices", help="folder of the generated device GDS files")
    drawing.add_argument("output")
    drawing.add_argument("subcells", nargs="*", help="layouts of the block's subcells")
    return parser.parse_args(argv)


def read_cell(file, name, layout=None):
    """Read a GDS file into layout, a new one by default, and return (layout, cell)."""
    file = pathlib.Path(file)
    if not file.is_file():
        raise LayoutError(f"missing file {file}")
    layout = db.Layout() if layout is None else layout
    try:
        layout.read(str(file))
    except RuntimeError as problem:
        raise LayoutError(f"cannot read {file}: {problem}") from None
    if not layout.has_cell(name):
        raise LayoutError(f"{file} holds no cell {name}")
    return layout, layout.cell(name)


def write(layout, output):
    """Write a layout, making its folder first, and return the path."""
    output = pathlib.Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    return output
