# ==============================================================================
# emit.py    Schematic, netlist, layout table and bench decks
# ==============================================================================

import re
import shlex
from pathlib import Path

from mikbody import conditions as design_conditions, ddcc, stimulus, xschem
from mikbody.sizes import read_sizes

COMMAND      = "python3 -m mikbody emit"
ROOT         = Path(__file__).resolve().parents[1]
BENCH_SOURCE = ROOT / "benches" / "src"
MARKER       = "*@stimulus"

# options of the marker line: flags, and those that take a value
FLAGS   = {"reference_from_supply", "drive_x"}
OPTIONS = {"ripple", "vss", "ac_input"}


class EmitError(ValueError):
    pass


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
# Bench decks
# ------------------------------------------------------------------------------

def marker_options(line, source):
    options = {}
    try:
        words = shlex.split(line)[1:]
    except ValueError as error:
        raise EmitError(f"{source}: {line!r}: {error}") from None
    for word in words:
        key, equals, value = word.partition("=")
        if key in FLAGS and not equals:
            options[key] = True
        elif key in OPTIONS and equals and value:
            options[key] = value
        else:
            raise EmitError(f"{source}: {MARKER} takes {', '.join(sorted(FLAGS))} and "
                            f"{', '.join(f'{name}=VALUE' for name in sorted(OPTIONS))}, not {word!r}")
    return options


def bench_deck(path, conditions=None, share=None):
    path = Path(path)
    source = f"benches/src/{path.name}"
    lines = path.read_text().split("\n")
    markers = [index for index, line in enumerate(lines) if line.split()[:1] == [MARKER]]
    if len(markers) != 1:
        raise EmitError(f"{source}: needs one {MARKER} line where the common stimulus goes, has {len(markers)}")

    # values that the body names
    known = stimulus.values(conditions, share)
    body = "\n".join(lines)
    unknown = sorted(set(re.findall(r"\{\{(\w*)\}\}", body)) - set(known))
    if unknown:
        raise EmitError(f"{source}: names no common value {', '.join(unknown)}; "
                        f"the values are {', '.join(sorted(known))}")
    lines = [re.sub(r"\{\{(\w+)\}\}", lambda match: known[match.group(1)], line) for line in lines]

    # common stimulus in place of the marker
    marker = markers[0]
    options = marker_options(lines[marker], source)
    common = stimulus.lines(**options, conditions=conditions).rstrip("\n").split("\n")
    lines[marker:marker + 1] = common

    # generated line below the title and banner
    ruled = len(lines) > 3 and all(lines[index].startswith("* ===") for index in (1, 3))
    lines.insert(4 if ruled else 1, f"* Generated from {source} by: {COMMAND}")
    return "\n".join(lines)


def bench_decks(source_dir=BENCH_SOURCE, conditions=None, share=None):
    sources = sorted(Path(source_dir).glob("*.sp"))
    if not sources:
        raise EmitError(f"{source_dir} holds no bench deck")
    return {path.name: bench_deck(path, conditions, share) for path in sources}


# ------------------------------------------------------------------------------
# Views
# ------------------------------------------------------------------------------

def emit(sizes_path, schematic_dir, layout_dir, bench_dir, design=None):
    """The views of the sizes, the decks with the conditions of design, those of design/ddcc.toml unless given."""
    sizes = read_sizes(sizes_path)
    cell = ddcc.core(sizes)
    try:
        share = stimulus.bias_share(sizes_path)
    except ValueError as error:
        raise EmitError(str(error)) from None
    decks = bench_decks(conditions=design_conditions.read(design) if design else None, share=share)
    schematic_dir, layout_dir, bench_dir = Path(schematic_dir), Path(layout_dir), Path(bench_dir)
    for folder in (schematic_dir, layout_dir, bench_dir):
        folder.mkdir(parents=True, exist_ok=True)
    xschem.write_symbol(cell, schematic_dir / f"{cell.name}.sym")
    xschem.write_schematic(cell, schematic_dir / f"{cell.name}.sch", command=COMMAND)
    (layout_dir / "devices.tcl").write_text(tcl_devices(cell, f"design/{Path(sizes_path).name}"))
    for name, text in decks.items():
        (bench_dir / name).write_text(text)
    return cell


def write_netlist(schematic, out_dir):
    # The schematic's absolute path is dropped so the netlist is the same in every clone
    path = xschem.netlist(schematic, out_dir)
    text = re.sub(r"(?m)^\*\* sch_path:.*\n", "", path.read_text())
    path.write_text(text)
    return path
