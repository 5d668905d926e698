# ==============================================================================
# emit.py    Schematic, netlist and layout parameters from the sizes
# ==============================================================================

import re
from pathlib import Path

from mikbody import ddcc, xschem
from mikbody.sizes import read_sizes

COMMAND = "python3 -m mikbody emit"


def tcl_sizes(sizes, source):
    lines = [
        "# " + "=" * 78,
        "# sizes.tcl    Device sizes for the layout script",
        "# " + "=" * 78,
        f"# Generated from {source} by: {COMMAND}",
        "",
    ]
    for group, values in sizes.items():
        if not isinstance(values, dict):
            continue
        for key, value in values.items():
            lines.append(f"set size({group}.{key}) {value:g}")
    return "\n".join(lines) + "\n"


def emit(sizes_path, schematic_dir, layout_dir):
    sizes = read_sizes(sizes_path)
    cell = ddcc.core(sizes)
    schematic_dir, layout_dir = Path(schematic_dir), Path(layout_dir)
    schematic_dir.mkdir(parents=True, exist_ok=True)
    layout_dir.mkdir(parents=True, exist_ok=True)
    xschem.write_symbol(cell, schematic_dir / f"{cell.name}.sym")
    xschem.write_schematic(cell, schematic_dir / f"{cell.name}.sch", command=COMMAND)
    (layout_dir / "sizes.tcl").write_text(tcl_sizes(sizes, f"design/{Path(sizes_path).name}"))
    return cell


def write_netlist(schematic, out_dir):
    # The schematic's absolute path is dropped so the netlist is the same in every clone
    path = xschem.netlist(schematic, out_dir)
    text = re.sub(r"(?m)^\*\* sch_path:.*\n", "", path.read_text())
    path.write_text(text)
    return path
