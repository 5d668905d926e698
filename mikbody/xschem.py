# ==============================================================================
# xschem.py    Schematic, symbol and netlist writer for xschem
# ==============================================================================

import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from mikbody.circuit import Cell, Device

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FILE_VERSION    = "xschem version=3.4.5 file_version=1.2"
KIT_LIBRARY     = "sky130_fd_pr"
DIFFUSION_EDGE  = 0.29
DEVICE_ORIGIN_X = 200
DEVICE_PITCH_X  = 240
DEVICE_PITCH_Y  = 160
DEVICE_COLUMNS  = 4
PORT_PITCH_Y    = 40
SYMBOL_WIDTH    = 130
SYMBOL_PITCH_Y  = 20
XSCHEM_TIMEOUT  = 120

PORT_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
MOS_TYPES = {"nmos", "pmos"}


class XschemError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Kit paths
# ------------------------------------------------------------------------------

def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def kit_xschem_directory() -> Path:
    variant = os.environ.get("PDK") or "sky130A"
    return pdk_root() / variant / "libs.tech" / "xschem"


def kit_rcfile() -> Path:
    return kit_xschem_directory() / "xschemrc"


# ------------------------------------------------------------------------------
# File syntax
# ------------------------------------------------------------------------------

def read_block(text: str, start: int) -> tuple[str, int]:
    # xschem escapes braces and backslashes inside a block with a backslash
    characters = []
    index = start + 1
    while index < len(text):
        character = text[index]
        if character == "\\" and index + 1 < len(text):
            characters.append(text[index + 1])
            index += 2
            continue
        if character == "}":
            return "".join(characters), index + 1
        characters.append(character)
        index += 1
    raise ValueError("unterminated { block")


def tokenize(text: str) -> list[str | tuple[str]]:
    tokens = []
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
        elif text[index] == "{":
            block, index = read_block(text, index)
            tokens.append((block,))
        else:
            match = re.compile(r"[^\s{]+").match(text, index)
            tokens.append(match.group())
            index = match.end()
    return tokens


def read_objects(text: str) -> list[tuple[str, list]]:
    objects = []
    for token in tokenize(text):
        if isinstance(token, str) and re.fullmatch(r"[A-Za-z]", token):
            objects.append((token, []))
        elif objects:
            fields = objects[-1][1]
            fields.append(token[0] if isinstance(token, tuple) else token)
    return objects


def parse_attributes(text: str) -> dict[str, str]:
    attributes = {}
    index = 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        match = re.compile(r"[^\s=]+").match(text, index)
        key = match.group()
        index = match.end()
        if index >= len(text) or text[index] != "=":
            continue
        index += 1
        if index < len(text) and text[index] == '"':
            characters = []
            index += 1
            while index < len(text) and text[index] != '"':
                if text[index] == "\\" and index + 1 < len(text):
                    index += 1
                characters.append(text[index])
                index += 1
            attributes[key] = "".join(characters)
            index += 1
        else:
            match = re.compile(r"\S*").match(text, index)
            attributes[key] = match.group()
            index = match.end()
    return attributes


def number(value: float) -> str:
    return f"{value:.9g}"


def format_value(value: float | int | str) -> str:
    if isinstance(value, bool):
        raise TypeError(f"boolean parameter value {value!r}")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return number(value)
    return value


def format_attributes(attributes: dict[str, float | int | str]) -> str:
    lines = []
    for key, value in attributes.items():
        text = format_value(value)
        if text == "" or re.search(r'[\s"=]', text):
            text = '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'
        lines.append(f"{key}={text}")
    return "\n".join(lines)


def block(text: str) -> str:
    escaped = text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")
    return "{" + escaped + "}"


# ------------------------------------------------------------------------------
# Kit symbols
# ------------------------------------------------------------------------------

@dataclass
class KitSymbol:
    path: Path
    type: str
    template: dict[str, str]
    pins: dict[str, tuple[float, float]]


def read_kit_symbol(kind: str) -> KitSymbol:
    path = kit_xschem_directory() / KIT_LIBRARY / f"{kind}.sym"
    if not path.is_file():
        raise FileNotFoundError(f"no kit symbol for device kind {kind!r}: {path} does not exist")

    properties = {}
    pins = {}
    for tag, fields in read_objects(path.read_text()):
        if tag == "K":
            properties = parse_attributes(fields[0])
        elif tag == "B" and fields[0] == "5":
            x1, y1, x2, y2 = (float(value) for value in fields[1:5])
            name = parse_attributes(fields[5]).get("name")
            if name:
                pins[name] = ((x1 + x2) / 2, (y1 + y2) / 2)

    if not pins:
        raise ValueError(f"{path} has no pins")
    template = parse_attributes(properties.get("template", ""))
    return KitSymbol(path, properties.get("type", ""), template, pins)


# ------------------------------------------------------------------------------
# Instance attributes
# ------------------------------------------------------------------------------

def mos_geometry(width: float, fingers: int) -> dict[str, float]:
    finger_width = width / fingers
    drain_edges = (fingers + 1) // 2
    source_edges = (fingers + 2) // 2
    return {
        "ad":  drain_edges * finger_width * DIFFUSION_EDGE,
        "pd":  2 * drain_edges * (finger_width + DIFFUSION_EDGE),
        "as":  source_edges * finger_width * DIFFUSION_EDGE,
        "ps":  2 * source_edges * (finger_width + DIFFUSION_EDGE),
        "nrd": DIFFUSION_EDGE / width,
        "nrs": DIFFUSION_EDGE / width,
    }


def instance_attributes(device: Device, symbol: KitSymbol) -> dict[str, float | int | str]:
    unknown = sorted(set(device.params) - set(symbol.template) - {"name"})
    if unknown:
        raise ValueError(f"{device.name}: {symbol.path.name} has no parameter {', '.join(unknown)}")

    attributes: dict[str, float | int | str] = dict(symbol.template)
    attributes.update(device.params)
    attributes["name"] = device.name

    # Junction areas go in as numbers to put the drawn values in the netlist
    if symbol.type in MOS_TYPES:
        width = float(attributes["W"])
        fingers = int(attributes["nf"])
        if fingers < 1 or fingers != float(attributes["nf"]):
            raise ValueError(f"{device.name}: nf must be a positive integer")
        for key, value in mos_geometry(width, fingers).items():
            if key in attributes and key not in device.params:
                attributes[key] = value
    return attributes


def check_pins(device: Device, symbol: KitSymbol) -> None:
    if set(device.pins) != set(symbol.pins):
        raise ValueError(
            f"{device.name}: pins {sorted(device.pins)} do not match "
            f"{symbol.path.name} pins {sorted(symbol.pins)}"
        )


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def default_command() -> str:
    return shlex.join(sys.orig_argv)


def write_schematic(cell: Cell, path: str | Path, command: str | None = None) -> Path:
    path = Path(path)
    symbols = {device.kind: read_kit_symbol(device.kind) for device in cell.devices}
    header = f"* Generated from the {cell.name} device list by: {command or default_command()}"

    lines = [
        f"v {{{FILE_VERSION}", header, "}",
        "G {}",
        "K {}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # ports
    for index, (name, direction) in enumerate(cell.ports):
        if direction not in PORT_SYMBOLS:
            raise ValueError(f"port {name}: direction {direction!r} is not in, out or inout")
        attributes = format_attributes({"name": f"p{index + 1}", "lab": name})
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} 0 {index * PORT_PITCH_Y} 0 0 {block(attributes)}")

    # devices and pin labels
    label_count = 0
    for index, device in enumerate(cell.devices):
        symbol = symbols[device.kind]
        check_pins(device, symbol)
        x = DEVICE_ORIGIN_X + (index % DEVICE_COLUMNS) * DEVICE_PITCH_X
        y = (index // DEVICE_COLUMNS) * DEVICE_PITCH_Y
        attributes = format_attributes(instance_attributes(device, symbol))
        lines.append(f"C {{{KIT_LIBRARY}/{device.kind}.sym}} {x} {y} 0 0 {block(attributes)}")

        for pin, (pin_x, pin_y) in symbol.pins.items():
            label_count += 1
            flip = 1 if pin_x > 0 else 0
            attributes = format_attributes(
                {"name": f"l{label_count}", "sig_type": "std_logic", "lab": device.pins[pin]}
            )
            lines.append(
                f"C {{lab_pin.sym}} {number(x + pin_x)} {number(y + pin_y)} 0 {flip} {block(attributes)}"
            )

    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Symbol
# ------------------------------------------------------------------------------

def write_symbol(cell: Cell, path: str | Path) -> Path:
    path = Path(path)
    left = [port for port in cell.ports if port[1] == "in"]
    right = [port for port in cell.ports if port[1] != "in"]
    rows = max(len(left), len(right), 1)
    half_width = SYMBOL_WIDTH / 2
    top = -rows * SYMBOL_PITCH_Y / 2
    bottom = top + rows * SYMBOL_PITCH_Y
    properties = format_attributes({
        "type": "subcircuit",
        "format": "@name @pinlist @symname",
        "template": "name=x1",
    })

    lines = [
        f"v {{{FILE_VERSION}", "}",
        "G {}",
        f"K {block(properties)}",
        "V {}",
        "S {}",
        "E {}",
        f"B 4 {number(-half_width)} {number(top)} {number(half_width)} {number(bottom)} {{}}",
    ]

    # pins in port order
    for name, direction in cell.ports:
        if direction == "in":
            x = -half_width - 20
            row = left.index((name, direction))
        else:
            x = half_width + 20
            row = right.index((name, direction))
        y = top + (row + 0.5) * SYMBOL_PITCH_Y
        attributes = format_attributes({"name": name, "dir": direction})
        lines.append(f"B 5 {number(x - 2.5)} {number(y - 2.5)} {number(x + 2.5)} {number(y + 2.5)} {block(attributes)}")
        stub_end = -half_width if direction == "in" else half_width
        lines.append(f"L 4 {number(x)} {number(y)} {number(stub_end)} {number(y)} {{}}")
        if direction == "in":
            lines.append(f"T {block(name)} {number(-half_width + 5)} {number(y - 6)} 0 0 0.2 0.2 {{}}")
        else:
            lines.append(f"T {block(name)} {number(half_width - 5)} {number(y - 6)} 0 1 0.2 0.2 {{}}")

    # name and cell
    lines.append(f"T {{@symname}} {number(-half_width)} {number(top - 30)} 0 0 0.3 0.3 {{}}")
    lines.append(f"T {{@name}} {number(-half_width)} {number(bottom + 5)} 0 0 0.2 0.2 {{}}")

    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def schematic_contents(schematic: Path) -> tuple[list[str], list[str]]:
    ports = []
    instances = []
    for tag, fields in read_objects(schematic.read_text()):
        if tag != "C":
            continue
        attributes = parse_attributes(fields[5])
        if fields[0] in PORT_SYMBOLS.values():
            ports.append(attributes["lab"])
        elif fields[0].startswith(f"{KIT_LIBRARY}/"):
            instances.append(attributes.get("spiceprefix", "") + attributes["name"])
    return ports, instances


def netlist_command(schematic: Path, out_dir: Path, log: Path) -> list[str]:
    return [
        "xschem", "-n", "-s", "-q", "-x",
        "--rcfile", str(kit_rcfile()),
        "--tcl", "set undo_type memory; set top_is_subckt 1",
        "-l", str(log),
        "-o", str(out_dir),
        str(schematic),
    ]


def netlist(schematic_path: str | Path, out_dir: str | Path) -> Path:
    schematic = Path(schematic_path).resolve()
    out_dir = Path(out_dir).resolve()
    if not kit_rcfile().is_file():
        raise FileNotFoundError(f"kit xschemrc {kit_rcfile()} does not exist, check PDK_ROOT")
    if shutil.which("xschem") is None:
        raise XschemError("xschem is not on PATH")
    out_dir.mkdir(parents=True, exist_ok=True)
    output = out_dir / f"{schematic.stem}.spice"
    output.unlink(missing_ok=True)

    # xschem will not start without a user folder, and CI runs with an empty HOME
    (Path.home() / ".xschem").mkdir(parents=True, exist_ok=True)

    # Batch xschem prints nothing on the console, and its messages are read back from the log
    with tempfile.TemporaryDirectory() as scratch:
        log = Path(scratch) / "xschem.log"
        command = netlist_command(schematic, out_dir, log)
        environment = dict(os.environ, PDK_ROOT=str(pdk_root()))
        try:
            result = subprocess.run(
                command, capture_output=True, text=True, env=environment,
                timeout=XSCHEM_TIMEOUT, stdin=subprocess.DEVNULL,
            )
        except subprocess.TimeoutExpired as error:
            raise XschemError(f"xschem timed out after {XSCHEM_TIMEOUT} s: {shlex.join(command)}") from error
        messages = log.read_text(errors="replace") if log.is_file() else ""
    report = f"command: {shlex.join(command)}\n{messages}{result.stdout}{result.stderr}".strip()

    if result.returncode != 0:
        raise XschemError(f"xschem exited with status {result.returncode}\n{report}")
    if not output.is_file():
        raise XschemError(f"xschem wrote no netlist {output}\n{report}")

    # subcircuit line
    text = re.sub(r"\n\+", " ", output.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(schematic.stem)}\b(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise XschemError(f"{output} has no .subckt {schematic.stem} line\n{report}")
    ports, instances = schematic_contents(schematic)
    if sorted(match.group(1).split()) != sorted(ports):
        raise XschemError(f"{output} .subckt ports {match.group(1).split()} differ from the schematic pins {ports}")

    # devices
    found = {line.split()[0] for line in text.splitlines() if line[:1].isalpha()}
    missing = [name for name in instances if name not in found]
    if not instances or missing:
        raise XschemError(f"{output} lacks devices {', '.join(missing) or '(none in schematic)'}\n{report}")
    return output
