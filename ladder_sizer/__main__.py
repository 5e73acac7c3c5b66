import argparse
import shlex
import sys

from . import LadderError
from .benches import SIGNOFF_BENCHES
from .spice import usable_cores


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ladder_sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("netlist", help="write the divider's netlists from a sizing file")
    command.add_argument("sizing")
    command.add_argument("-o", "--out", default="build/cells")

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
    command.add_argument("-j", "--jobs", type=int, default=usable_cores(),
                         help="ngspice runs at once (default: the cores this process may use)")

    command = commands.add_parser("tables", help="build the device tables that are missing or stale")
    command.add_argument("-o", "--out", default="build/tables")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("-j", "--jobs", type=int, default=usable_cores(),
                         help="ngspice runs at once (default: the cores this process may use)")
    command.add_argument("--benchmark", action="store_true",
                         help="empty the folder first, then print the build time and the size on disk")

    command = commands.add_parser("trim", help="print the MA6 and MA7 finger width of each cell, trimmed on the "
                                               "table model of the whole divider")
    command.add_argument("sizing")
    command.add_argument("--cell", type=int, action="append", help="only this cell (repeatable)")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--bisect", action="store_true",
                         help="find the width by bisection in ngspice on the whole divider instead, from the "
                              "sizing file's width")
    command.add_argument("--build", default="build/trim")
    command.add_argument("-j", "--jobs", type=int, default=3, help="ngspice runs at once, at most 3 (default 3)")

    command = commands.add_parser("tablecheck", help="compare the device tables with direct ngspice runs")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("--build", default="build/tablecheck")
    command.add_argument("--report", help="write the reStructuredText report here")
    command.add_argument("-j", "--jobs", type=int, default=usable_cores(),
                         help="ngspice runs at once (default: the cores this process may use)")

    command = commands.add_parser("charts", help="draw gm/ID and current density against V_GS and L")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--kit", default="ihp-sg13g2")
    command.add_argument("-o", "--out", default="build/charts")

    command = commands.add_parser("equations", help="derive equations (8), (10) and (11) in sympy and check them")

    command = commands.add_parser("size", help="size the whole divider from its design file and write the sizing "
                                               "file")
    command.add_argument("design")
    command.add_argument("-o", "--out", required=True, help="sizing file to write")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--limits", help="limits file with the corners (default signoff/<design>.limits.toml)")

    command = commands.add_parser("biasbench", help="simulate the bias generator alone at every corner")
    command.add_argument("sizing")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--limits", help="limits file with the corners (default signoff/<design>.limits.toml)")
    command.add_argument("--build", default="build/biasbench")
    command.add_argument("--report", help="write the reStructuredText report here")
    command.add_argument("-j", "--jobs", type=int, default=usable_cores(),
                         help="ngspice runs at once (default: the cores this process may use)")

    command = commands.add_parser("headroom", help="simulate the whole divider's compliance, its linearity at the "
                                                   "ends of OUT and DUMP, and its settling")
    command.add_argument("sizing")
    command.add_argument("--netlist", help="whole-divider netlist (default cells/<design>.spice)")
    command.add_argument("--limits", help="limits file with the corners (default signoff/<design>.limits.toml)")
    command.add_argument("--build", default="build/headroom")
    command.add_argument("--report", help="write the reStructuredText report here")
    command.add_argument("-j", "--jobs", type=int, default=2, help="ngspice runs at once, at most 2 (default 2)")
    command.add_argument("--no-prediction", action="store_true",
                         help="go on when the sizing file has no predicted compliance voltage, and say so in the "
                              "report")

    command = commands.add_parser("bench", help="write the signoff benches' decks of a sizing file")
    command.add_argument("sizing")
    command.add_argument("-o", "--out", default="build/benches")

    command = commands.add_parser("post", help="print a signoff bench's figures from its run folder, as signoff's "
                                               "post script")
    command.add_argument("bench", choices=SIGNOFF_BENCHES)
    command.add_argument("sizing")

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
        elif arguments.command == "size":
            from .design import load
            from .sizing import summary, write
            from .tables import Tables
            design = load(arguments.design)
            result = write(arguments.design, arguments.out, Tables(arguments.tables, design.kit),
                           arguments.limits or f"signoff/{design.name}.limits.toml")
            print(summary(result))
        elif arguments.command == "biasbench":
            from .biasbench import report, simulate
            from .tables import Tables
            sizing, rows, starts = simulate(arguments.sizing, arguments.limits, arguments.build, arguments.jobs,
                                            line)
            tables = Tables(arguments.tables, sizing["design"]["kit"])
            print(report(sizing, rows, starts, tables, arguments.report, line, arguments.sizing,
                         arguments.limits))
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
        elif arguments.command == "trim":
            from . import trimcheck
            from .sizingfile import load
            sizing = load(arguments.sizing)
            cells = arguments.cell or trimcheck.trimmed_cells(sizing)
            for index in cells:
                trimcheck.check_cell(sizing, index)
            if arguments.bisect:
                for index in cells:
                    bisection = trimcheck.bisect_cell(sizing, index, sizing[f"cell{index}"]["upper_finger_um"],
                                                      arguments.build, line, jobs=min(arguments.jobs, 3))
                    print(trimcheck.bisection_summary(sizing, bisection))
            else:
                from .tables import Tables
                result = trimcheck.table_trim(sizing, Tables(arguments.tables, sizing["design"]["kit"]))
                print(trimcheck.table_summary(sizing, result, cells))
        elif arguments.command == "tablecheck":
            from .tablecheck import check, summary, write_report
            results, hand, quantities = check(arguments.tables, arguments.kit, arguments.build, arguments.jobs,
                                              command=line)
            if arguments.report:
                write_report(arguments.report, results, hand, quantities, line)
            print(summary(results, hand, quantities))
        elif arguments.command == "headroom":
            from .headroom import study
            from .headroom_report import summary, write_report
            result = study(arguments.sizing, arguments.netlist, arguments.limits, arguments.build, arguments.jobs,
                           line, arguments.no_prediction)
            if arguments.report:
                write_report(result, arguments.report, line)
            print(summary(result))
        elif arguments.command == "bench":
            from .benches import module
            from .sizingfile import load
            command = f"python -m ladder_sizer bench {arguments.sizing}"
            sizing = load(arguments.sizing)
            for name in SIGNOFF_BENCHES:
                print(module(name).write_deck(sizing, arguments.out, command))
        elif arguments.command == "post":
            from .benches import module
            from .sizingfile import load
            print("\n".join(module(arguments.bench).figures(load(arguments.sizing))))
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
