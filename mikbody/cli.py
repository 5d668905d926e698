# ==============================================================================
# cli.py    Command line of the sizing tool
# ==============================================================================

import argparse
import sys

from mikbody import emit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mikbody")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("emit", help="write the schematic and layout sizes from the sizes file")
    command.add_argument("--sizes", default="design/ddcc.sizes.toml")
    command.add_argument("--schematic-dir", default="xschem")
    command.add_argument("--layout-dir", default="layout")

    command = commands.add_parser("netlist", help="write the SPICE netlist of a schematic through xschem")
    command.add_argument("schematic")
    command.add_argument("--out", default="build/netlist")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "emit":
            cell = emit.emit(arguments.sizes, arguments.schematic_dir, arguments.layout_dir)
            print(f"emit: {cell.name} with {len(cell.devices)} devices")
        elif arguments.command == "netlist":
            path = emit.write_netlist(arguments.schematic, arguments.out)
            print(f"netlist: {path}")
    except (OSError, ValueError, RuntimeError) as error:
        print(f"mikbody {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0
