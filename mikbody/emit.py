# ==============================================================================
# emit.py    Schematic, netlist and layout parameters from the sizes
# ==============================================================================

import re
from pathlib import Path

from mikbody import ddcc, xschem
from mikbody.sizes import read_sizes

COMMAND = "python3 -m mikbody emit"


# ------------------------------------------------------------------------------
# Layout device table
# ------------------------------------------------------------------------------

# pins in the order of the kit's devices
PIN_ORDER = {"D": 0, "G": 1, "S": 2, "B": 3, "P": 0, "M": 1, "c0": 0, "c1": 1}


def tcl_number(value):
    # shortest text that Tcl reads back as the same double
    value = float(value)
    return str(int(value)) if value.is_integer() else repr(value)


def device_sizes(device):
    params = device.params
    if "nf" in params:
        return [("w", params["W"]), ("finger", params["W"] / params["nf"]), ("l", params["L"]), ("nf", params["nf"])]
    return [(key.lower(), params[key]) for key in ("W", "L") if key in params]


def tcl_devices(cell, source):
    columns = ("w", "finger", "l", "nf")
    rows = []
    for device in cell.devices:
        sizes = dict(device_sizes(device))
        pins = " ".join(f"{pin} {net}" for pin, net in sorted(device.pins.items(), key=lambda item: PIN_ORDER[item[0]]))
        rows.append([device.name, f"kind {device.kind}"]
                    + [f"{key} {tcl_number(sizes[key])}" if key in sizes else "" for key in columns]
                    + [f"pins {{{pins}}}"])
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]) - 1)]

    lines = [
        "# " + "=" * 78,
        "# devices.tcl    Device table of the conveyor core",
        "# " + "=" * 78,
        f"# Generated from {source} by: {COMMAND}",
        "",
        "# lengths in um; w is the total width, finger the width of one finger",
        "set devices {",
    ]
    for row in rows:
        cells = [text.ljust(width) for text, width in zip(row, widths)] + [row[-1]]
        lines.append(f"    {cells[0]}  {{{'  '.join(cells[1:])}}}")
    lines.append("}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def emit(sizes_path, schematic_dir, layout_dir):
    sizes = read_sizes(sizes_path)
    cell = ddcc.core(sizes)
    schematic_dir, layout_dir = Path(schematic_dir), Path(layout_dir)
    schematic_dir.mkdir(parents=True, exist_ok=True)
    layout_dir.mkdir(parents=True, exist_ok=True)
    xschem.write_symbol(cell, schematic_dir / f"{cell.name}.sym")
    xschem.write_schematic(cell, schematic_dir / f"{cell.name}.sch", command=COMMAND)
    (layout_dir / "devices.tcl").write_text(tcl_devices(cell, f"design/{Path(sizes_path).name}"))
    return cell


def write_netlist(schematic, out_dir):
    # The schematic's absolute path is dropped so the netlist is the same in every clone
    path = xschem.netlist(schematic, out_dir)
    text = re.sub(r"(?m)^\*\* sch_path:.*\n", "", path.read_text())
    path.write_text(text)
    return path
