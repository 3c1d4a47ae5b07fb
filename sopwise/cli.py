# sopwise command line
import argparse
import sys

from sopwise import cellsize, schematic


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sopwise", description="Size, simulate and draw the sopwise column.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("size-cell", help="size the bit cell and confirm its read SNM", add_help=False)
    commands.add_parser("schematic", help="type out the bit cell schematic from a sizes file", add_help=False)
    args, rest = parser.parse_known_args(argv)

    # hand the remaining words to the step's own parser
    if args.command == "size-cell":
        return cellsize.main(rest)
    return schematic.main(rest)


if __name__ == "__main__":
    sys.exit(main())
