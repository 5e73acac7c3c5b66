import argparse
import os
import shlex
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

    command = commands.add_parser("cellbench", help="simulate the MSB cell's split error at every corner")
    command.add_argument("sizing")
    command.add_argument("--netlist", help="cell netlist (default build/extracted/<cell>.spice)")
    command.add_argument("--limits", help="limits file with the corners (default signoff/<design>.limits.toml)")
    command.add_argument("--corner", action="append", help="run only this corner (repeatable)")
    command.add_argument("--build", default="build/cellbench")
    command.add_argument("--report", help="write the reStructuredText report here")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count(),
                         help="ngspice runs at once (default: the number of cores)")

    command = commands.add_parser("trim", help="bisect the cascode finger width of the MSB cell at tt 27 C")
    command.add_argument("sizing")
    command.add_argument("--build", default="build/cellbench")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlist":
            from .netlist import write_cell
            print(write_cell(arguments.sizing, arguments.out))
        elif arguments.command == "layout":
            from .layout import write_cell
            print(write_cell(arguments.sizing, arguments.out, arguments.work))
        elif arguments.command == "cellbench":
            from .cellbench import cellbench, summary
            line = "python -m ladder_sizer " + shlex.join(sys.argv[1:] if argv is None else argv)
            result = cellbench(arguments.sizing, arguments.netlist, arguments.limits, arguments.build,
                               arguments.jobs, arguments.report, line, arguments.corner)
            print(summary(result))
        elif arguments.command == "trim":
            from .cellbench import trim
            value, offset, runs = trim(arguments.sizing, arguments.build)
            print(f"upper_finger_um = {value:.2f}")
            print(f"V(DA1) - V(S4) = {offset * 1000:+.3f} mV at tt 27 C after {runs} runs", file=sys.stderr)
    except LadderError as error:
        print(f"ladder_sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
