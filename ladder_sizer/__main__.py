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

    command = commands.add_parser("tables", help="build the device tables that are missing or stale")
    command.add_argument("-o", "--out", default="build/tables")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count(),
                         help="ngspice runs at once (default: the number of cores)")
    command.add_argument("--benchmark", action="store_true",
                         help="empty the folder first, then print the build time and the size on disk")

    command = commands.add_parser("trim", help="size the MSB cell's MA6 and MA7 finger width from the device tables")
    command.add_argument("sizing")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--bisect", action="store_true", help="bisect it in ngspice on the cell bench instead")
    command.add_argument("--build", default="build/cellbench")

    command = commands.add_parser("tablecheck", help="compare the device tables with direct ngspice runs")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("--build", default="build/tablecheck")
    command.add_argument("--report", help="write the reStructuredText report here")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count())

    command = commands.add_parser("charts", help="draw gm/ID and current density against V_GS and L")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("-o", "--out", default="doc")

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
        elif arguments.command == "tables":
            from .tables import benchmark, build
            if arguments.benchmark:
                print(benchmark(arguments.out, arguments.kit, arguments.jobs))
            else:
                build(arguments.out, arguments.kit, arguments.jobs)
        elif arguments.command == "trim" and arguments.bisect:
            from .cellbench import bisect
            value, offset, runs = bisect(arguments.sizing, arguments.build)
            print(f"upper_finger_um = {value:.2f}")
            print(f"V(DA1) - V(S4) = {offset * 1000:+.3f} mV at tt 27 C after {runs} runs", file=sys.stderr)
        elif arguments.command == "trim":
            from .cascode import trim
            from .sizingfile import load
            result = trim(load(arguments.sizing), arguments.tables)
            print(f"upper_finger_um = {result.finger_um:.2f}")
            print(f"{result.exact_um:.4f} um before rounding; n3 at {result.nodes['n3'] * 1000:.2f} mV, "
                  f"VB3 at {result.lines['3'] * 1000:.2f} mV", file=sys.stderr)
        elif arguments.command == "tablecheck":
            from .tablecheck import check, summary, write_report
            line = "python -m ladder_sizer " + shlex.join(sys.argv[1:] if argv is None else argv)
            results, hand, quantities = check(arguments.tables, arguments.kit, arguments.build, arguments.jobs,
                                              command=line)
            if arguments.report:
                write_report(arguments.report, results, hand, quantities, line)
            print(summary(results, hand, quantities))
        elif arguments.command == "charts":
            from .charts import draw
            line = "python -m ladder_sizer " + shlex.join(sys.argv[1:] if argv is None else argv)
            for path in draw(arguments.tables, arguments.kit, arguments.out, line):
                print(path)
    except LadderError as error:
        print(f"ladder_sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
