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

    command = commands.add_parser("equations", help="derive equations (8), (10) and (11) in sympy and check them")

    command = commands.add_parser("bias", help="size the bias generator on the device tables and write it into "
                                               "the sizing file")
    command.add_argument("sizing")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--limits", help="limits file with the corners (default signoff/<design>.limits.toml)")

    command = commands.add_parser("biasbench", help="simulate the bias generator alone at every corner")
    command.add_argument("sizing")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--limits", help="limits file with the corners (default signoff/<design>.limits.toml)")
    command.add_argument("--build", default="build/biasbench")
    command.add_argument("--report", help="write the reStructuredText report here")
    command.add_argument("-j", "--jobs", type=int, default=os.cpu_count())

    arguments = parser.parse_args(argv)
    line = "python -m ladder_sizer " + shlex.join(sys.argv[1:] if argv is None else argv)
    try:
        if arguments.command == "netlist":
            from .netlist import write_all
            for path in write_all(arguments.sizing, arguments.out):
                print(path)
        elif arguments.command == "equations":
            from .equations import summary, verify
            results = verify()
            print(summary(results))
            if not all(result.passed for result in results):
                return 2
        elif arguments.command == "bias":
            from .bias import summary, write
            from .cellbench import load_corners
            from .sizingfile import load
            from .tables import Tables
            design = load(arguments.sizing)["design"]
            _, corners = load_corners(arguments.limits or f"signoff/{design['name']}.limits.toml")
            gen, solutions = write(arguments.sizing, Tables(arguments.tables, design["kit"]), corners)
            print(summary(gen, solutions))
        elif arguments.command == "biasbench":
            from .biasbench import report, simulate
            from .tables import Tables
            sizing, rows, starts = simulate(arguments.sizing, arguments.limits, arguments.build, arguments.jobs,
                                            line)
            tables = Tables(arguments.tables, sizing["design"]["kit"])
            print(report(sizing, rows, starts, tables, arguments.report, line))
        elif arguments.command == "layout":
            from .layout import write_cell
            print(write_cell(arguments.sizing, arguments.out, arguments.work))
        elif arguments.command == "cellbench":
            from .cellbench import cellbench, summary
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
            results, hand, quantities = check(arguments.tables, arguments.kit, arguments.build, arguments.jobs,
                                              command=line)
            if arguments.report:
                write_report(arguments.report, results, hand, quantities, line)
            print(summary(results, hand, quantities))
        elif arguments.command == "charts":
            from .charts import draw
            for path in draw(arguments.tables, arguments.kit, arguments.out, line):
                print(path)
    except LadderError as error:
        print(f"ladder_sizer: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
