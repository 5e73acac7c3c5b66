import argparse
import sys

from . import LadderError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ladder_sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the cell netlist from a sizing file")
    command.add_argument("sizing")
    command.add_argument("-o", "--out", default="cells")

    command = commands.add_parser("layout", help="draw the cell in Magic and write its GDS")
    command.add_argument("sizing")
    command.add_argument("-o", "--out", default="build/gds")
    command.add_argument("--work", default="build/magic")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            from .netlist import write_cell
            print(write_cell(arguments.sizing, arguments.out))
        elif arguments.command == "layout":
            from .layout import write_cell
            print(write_cell(arguments.sizing, arguments.out, arguments.work))
    except LadderError as error:
        print(f"ladder_sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
