# Command line of the layout scripts
import argparse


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
