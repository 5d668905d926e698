# ==============================================================================
# cli.py    Command line of the sizing tool
# ==============================================================================

import argparse
import sys
from pathlib import Path

from mikbody import emit, kit, predict, tables

LIMITS = "signoff/ddcc.limits.toml"
TABLES = "build/tables"
PREDICTIONS = "build/predict/predictions.json"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mikbody")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("tables", help="sweep the kit's lvt devices and passives into tables")
    command.add_argument("--kit", help="kit under PDK_ROOT, default $PDK or sky130A")
    command.add_argument("--limits", default=LIMITS)
    command.add_argument("--design", default="design/ddcc.toml", help="whose crossings are swept as well")
    command.add_argument("--out", default=TABLES)
    command.add_argument("--jobs", type=int, help="ngspice runs at once, default the usable cores")

    command = commands.add_parser("predict", help="predict the conveyor's figures at every corner")
    command.add_argument("--sizes", default="design/ddcc.sizes.toml")
    command.add_argument("--kit")
    command.add_argument("--limits", default=LIMITS)
    command.add_argument("--tables", default=TABLES)
    command.add_argument("--json", default=PREDICTIONS, help="where the predictions are written for compare")

    command = commands.add_parser("size", help="size the conveyor from its limits and the tables")
    command.add_argument("--limits", default=LIMITS)
    command.add_argument("--config", default="signoff/ddcc.toml", help="the own rows of the sign-off")
    command.add_argument("--design", default="design/ddcc.toml", help="conditions, ranges, choices and targets")
    command.add_argument("--tables", default=TABLES)
    command.add_argument("--out", default="design/ddcc.sizes.toml")
    command.add_argument("--kit")
    command.add_argument("--jobs", type=int, help="worker processes, default 2")
    command.add_argument("--check", action="store_true",
                         help="size again into a scratch file and fail unless it equals --out byte for byte")

    command = commands.add_parser("cut", help="the least cut of the x stage that fails the voltage gain error")
    command.add_argument("--sizes", default="design/ddcc.sizes.toml")
    command.add_argument("--limits", default=LIMITS)
    command.add_argument("--tables", default=TABLES)
    command.add_argument("--kit")
    command.add_argument("--patch", help="write the fault patch that plants the cut here")
    command.add_argument("--design", default="design/ddcc.toml", help="the guard band and the x stage's range")

    command = commands.add_parser("compare", help="compare the predictions with ngspice before and after extraction")
    command.add_argument("--predictions", default=PREDICTIONS)
    command.add_argument("--config", default="signoff/ddcc.toml")
    command.add_argument("--report", default="reports/predictions.md")
    command.add_argument("--pending", help="fail unless every miss, and nothing else, is listed here")
    command.add_argument("--no-simulate", action="store_true", help="read the schematic runs already made")

    command = commands.add_parser("emit", help="write the schematic, layout device table and bench decks")
    command.add_argument("--sizes", default="design/ddcc.sizes.toml")
    command.add_argument("--schematic-dir", default="xschem")
    command.add_argument("--layout-dir", default="layout")
    command.add_argument("--bench-dir", default="benches", help="where the decks of benches/src are written")
    command.add_argument("--design", default="design/ddcc.toml", help="the conditions of the bench decks")

    command = commands.add_parser("netlist", help="write the SPICE netlist of a schematic through xschem")
    command.add_argument("schematic")
    command.add_argument("--out", default="build/netlist")

    arguments = parser.parse_args(argv)
    try:
        return run(arguments)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"mikbody {arguments.command}: {error}", file=sys.stderr)
        return 1


def run(arguments):
    if arguments.command == "tables":
        kit_path = kit.kit_path(arguments.kit)
        corners = kit.read_corners(arguments.limits) + kit.read_crossings(arguments.design)
        written = tables.sweep(kit_path, corners, arguments.out, jobs=arguments.jobs)
        written_passives = tables.sweep_passives(kit_path, corners, arguments.out)
        swept = {tables.table_corner(corner).name for corner in corners}
        measured = {tables.passives_corner(corner).name for corner in corners}
        cached = len(tables.KINDS) * len(swept) - len(written) + len(measured) - len(written_passives)
        print(f"tables: {len(written) + len(written_passives)} written, {cached} cached in {arguments.out}")
    elif arguments.command == "predict":
        results = predict.predict(arguments.sizes, arguments.limits, arguments.tables, arguments.kit)
        print(predict.format_results(results))
        path = predict.write_json(results, arguments.sizes, arguments.json)
        print(f"predict: {path}")
    elif arguments.command == "size":
        from mikbody import size
        if arguments.check:
            result, differences = size.check(arguments.limits, arguments.config, arguments.design,
                                             arguments.tables, arguments.out, arguments.kit, arguments.jobs)
            print(size.report(result))
            if differences:
                print("\n".join(differences[:80]))
                print(f"size: {arguments.out} is not what the sizing writes from its inputs")
                return 1
            print(f"size: {arguments.out} is what the sizing writes from its inputs")
            return 0
        result = size.size(arguments.limits, arguments.config, arguments.design, arguments.tables,
                           arguments.out, arguments.kit, arguments.jobs, progress=sys.stderr)
        print(size.report(result))
        if result.chosen is None:
            print(f"size: {arguments.out} left as it was, because no point meets every target")
            return 3
        print(f"size: {arguments.out}")
    elif arguments.command == "cut":
        from mikbody import size
        sizes, cuts = size.x_stage_cuts(arguments.sizes, arguments.limits, arguments.tables, arguments.kit)
        limit = size.row_limit(arguments.limits, "voltage_gain_error")
        for cut in sorted(cuts, key=lambda cut: -cut.gate_area):
            print(f"cut: x stage {cut.text():<22} {cut.error:7.3f} %  saturation margin {cut.margin:6.1f} mV")
        least = size.choose_cut(cuts, limit)
        if least:
            print(f"cut: the least cut of any kind past {limit:g} % is {least.text()}, {least.error:.3f} % at tt")
        beyond, fewest = size.cut_bounds(size.read_design(arguments.design), limit)
        chosen = size.choose_cut(cuts, limit, sizes["xstage"], beyond, fewest)
        if chosen is None:
            print(f"cut: no cut that the layout draws passes {limit * beyond:g} %")
            return 3
        print(f"cut: the least cut that the layout draws past {limit * beyond:g} % is {chosen.text()}, "
              f"{chosen.error:.3f} % at tt")
        if arguments.patch:
            ratio = sizes["xstage"]["w_z"] / sizes["xstage"]["w"]
            Path(arguments.patch).write_text(size.cut_patch(arguments.sizes, chosen, ratio))
            print(f"cut: {arguments.patch}")
    elif arguments.command == "compare":
        from mikbody import compare
        misses = compare.compare(arguments.predictions, config=arguments.config, report=arguments.report,
                                 pending=arguments.pending, simulate=not arguments.no_simulate)
        compare.print_misses(misses)
        print(f"compare: {arguments.report}")
    elif arguments.command == "emit":
        cell = emit.emit(arguments.sizes, arguments.schematic_dir, arguments.layout_dir, arguments.bench_dir,
                         arguments.design)
        print(f"emit: {cell.name} with {len(cell.devices)} devices")
    elif arguments.command == "netlist":
        path = emit.write_netlist(arguments.schematic, arguments.out)
        print(f"netlist: {path}")
    return 0
