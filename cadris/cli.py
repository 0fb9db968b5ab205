"""The cadris command"""

import argparse
import sys

from cadris.files import InputError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cadris", description="Sizing and array compiler for redundant SAR converters on SKY130.")
    commands = parser.add_subparsers(dest="command", metavar="COMMAND")

    schematic = commands.add_parser("schematic", help="write a cell's xschem schematic and SPICE netlist from its sizes file")
    schematic.add_argument("cell", choices=["comparator"])
    schematic.add_argument("--sizes", default="cells/comparator.sizes.json")
    schematic.add_argument("--out", default="cells", help="folder for CELL.sch and CELL.spice")

    args = parser.parse_args(argv)
    if args.command is None:
        parser.print_help()
        return 0
    try:
        if args.command == "schematic":
            from cadris import comparator
            comparator.build(args.sizes, args.out)
    except InputError as error:
        print(f"cadris {args.command}: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"cadris {args.command}: {error.filename or ''}: {error.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
