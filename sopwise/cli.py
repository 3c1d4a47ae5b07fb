# sopwise command line
import argparse
import sys

from sopwise import schematic, size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sopwise", description="Size, simulate and draw the sopwise column.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("size", help="size the column for a spec table and confirm it in ngspice", add_help=False)
    commands.add_parser("schematic", help="type out the block schematics from a sizes file", add_help=False)
    args, rest = parser.parse_known_args(argv)

    # hand the remaining words to the step's own parser
    if args.command == "size":
        return size.main(rest)
    return schematic.main(rest)


if __name__ == "__main__":
    sys.exit(main())
