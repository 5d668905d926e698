# ==============================================================================
# kit.py    Kit paths, corners and ngspice model headers
# ==============================================================================

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

PASSIVES = {"nom": "typical", "high": "high", "low": "low"}
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

def kit_path(name: str | None = None) -> Path:
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    name = name or os.environ.get("PDK") or "sky130A"
    path = root / name
    models = path / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    if not models.is_file():
        raise KitError(f"kit {name}: no combined ngspice models at {models}")
    return path.resolve()


def combined(path: Path) -> Path:
    return path / "libs.tech" / "combined"


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def read_corners(limits_path: str | Path, key: str = "corner") -> list[Corner]:
    """The [[corner]] tables of a limits file, or the tables under key of another file."""
    limits_path = Path(limits_path)
    try:
        limits = tomllib.loads(limits_path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise KitError(f"{limits_path}: {error}") from None
    entries = limits.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise KitError(f"{limits_path}: {key} must be a list of [[{key}]] tables, not {entries!r}")
    corners = []
    # a crossing may name the rows that the sizing leaves unjudged there
    keys = {"name", "process", "temp", "vdd", "res", "cap"} | ({"unjudged"} if key == "crossing" else set())
    for entry in entries:
        unknown = sorted(set(entry) - keys)
        if unknown:
            raise KitError(f"{limits_path}: {key} {entry.get('name', entry)!r} has unknown keys {unknown}")
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]),
                            entry.get("res", "nom"), entry.get("cap", "nom"))
        except (KeyError, TypeError, ValueError) as error:
            raise KitError(f"{limits_path}: {key} {entry!r} is incomplete: {error}") from None
        if corner.process not in PROCESSES:
            raise KitError(f"{limits_path}: {key} {corner.name} has unknown process {corner.process!r}")
        if corner.res not in PASSIVES or corner.cap not in PASSIVES:
            raise KitError(f"{limits_path}: {key} {corner.name} has unknown passives {corner.res!r}, {corner.cap!r}")
        corners.append(corner)
    if not corners:
        raise KitError(f"{limits_path}: no [[{key}]] entries")
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise KitError(f"{limits_path}: {key} names repeat: {names}")
    return corners


def read_crossings(design_path: str | Path) -> list[Corner]:
    """The crossings of the design file, [[crossing]] tables with the keys of a corner."""
    return read_corners(design_path, "crossing")


def find_corner(corners: list[Corner], name: str) -> Corner:
    for corner in corners:
        if corner.name == name:
            return corner
    raise KitError(f"no corner {name!r}, the limits name {[corner.name for corner in corners]}")


# ------------------------------------------------------------------------------
# Model header
# ------------------------------------------------------------------------------

def model_header(path: Path, corner: Corner) -> str:
    base = combined(path)
    continuous = base / "continuous"
    res, cap = PASSIVES[corner.res], PASSIVES[corner.cap]
    rescap = f"res_{res}__cap_{cap}"
    files = [
        continuous / f"parameters_fet_{corner.process}.spice",
        continuous / f"parameters_res_{corner.res}.spice",
        continuous / f"parameters_cap_{corner.cap}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_bjt.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        base / "corners" / f"{corner.process}.spice",
        base / "corners" / corner.process / "specialized_cells.spice",
        base / "rescap" / f"{rescap}.spice",
        base / "rescap" / f"{rescap}__lin.spice",
    ]
    missing = [str(file) for file in files if not file.is_file()]
    if missing:
        raise KitError(f"kit {path.name} lacks model files for corner {corner.name}: {', '.join(missing)}")

    # nominal devices, no mismatch
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {file}" for file in files]
    lines.append(f".temp {corner.temp:g}")
    return "\n".join(lines) + "\n"


# The kit's small nfet bins stop ngspice at ff and 75 C without these
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


# ------------------------------------------------------------------------------
# Mismatch
# ------------------------------------------------------------------------------

def mismatch_coefficient(path: Path, model: str) -> float:
    # Threshold mismatch of one device is this coefficient over sqrt(W L), in V um
    return global_coefficient(path, f"sw_mm_vth0_{model}")


def resistor_mismatch_coefficient(path: Path, model: str) -> float:
    # Relative mismatch of a resistor's body is this coefficient over sqrt(W L), in um
    return global_coefficient(path, f"sw_mm_{model}")


def global_coefficient(path: Path, name: str) -> float:
    source = combined(path) / "continuous" / "models_global.spice"
    try:
        text = source.read_text()
    except OSError as error:
        raise KitError(f"kit {path.name}: {error}") from None
    match = re.search(rf"^(?:\.param\s+|\+)?\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not match:
        raise KitError(f"{source} has no {name}")
    try:
        value = float(match.group(1))
    except ValueError:
        raise KitError(f"{source}: cannot read {name} = {match.group(1)!r}") from None
    if not value > 0:
        raise KitError(f"{source}: {name} = {value} is not positive")
    return value


def resistor_body(path: Path, model: str) -> tuple[str, float]:
    """The body model that a fixed-width resistor of the kit wraps, and its width in um."""
    folder = combined(path) / "rescap"
    pattern = re.compile(rf"^\.subckt\s+{re.escape(model)}\s.*?\n(.*?)^\.ends", re.MULTILINE | re.DOTALL | re.IGNORECASE)
    for source in sorted(folder.glob("*.spice")):
        try:
            match = pattern.search(source.read_text())
        except OSError as error:
            raise KitError(f"kit {path.name}: {error}") from None
        if not match:
            continue
        instance = re.search(r"^x\S*\s+\S+\s+\S+\s+\S+\s+(\S+)\s.*?\bw\s*=\s*(\S+)", match.group(1),
                             re.MULTILINE | re.IGNORECASE)
        if not instance:
            raise KitError(f"{source}: {model} wraps no resistor of a fixed width")
        try:
            width = float(instance.group(2))
        except ValueError:
            raise KitError(f"{source}: cannot read the width {instance.group(2)!r} of {model}") from None
        return instance.group(1), width
    raise KitError(f"kit {path.name}: no subcircuit {model} under {folder}")


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def run_ngspice(folder: str | Path, name: str, text: str, timeout: float) -> tuple[int, str]:
    """Runs one deck in a fresh folder of its own, one thread; returns the status and the output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    if shutil.which("ngspice") is None:
        raise KitError("ngspice is not on PATH")
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=timeout, stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise KitError(f"{folder}: ngspice took more than {timeout:g} s") from None
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    return result.returncode, output
