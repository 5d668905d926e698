# ==============================================================================
# tables.py    gm/ID and gmb/ID tables swept from the kit models
# ==============================================================================

import bisect
import hashlib
import json
import math
import os
import shutil
import sys
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mikbody import kit as kits

VERSION = 3
NGSPICE_TIMEOUT = 600

# pgate is the PMOS with its well on its gate net; its vsb axis is the well's
# offset from the gate, and the model reads it at zero
DEVICES = {
    "pfet":  "sky130_fd_pr__pfet_01v8_lvt",
    "nfet":  "sky130_fd_pr__nfet_01v8_lvt",
    "pgate": "sky130_fd_pr__pfet_01v8_lvt",
}
KINDS = tuple(DEVICES)

# Every quantity as ngspice reports it for the table device. The table device has
# two fingers with the source strip inside, as the layout draws a bulk-driven half.
QUANTITIES = ("id", "gm", "gmbs", "gds", "cgg", "cgs", "cgd", "cgb", "cbb", "cdd",
              "capbd", "capbs", "ibs", "ibd", "vth")
CURRENTS = {"id", "ibs", "ibd"}
EXPONENTIAL = {"id", "gm", "gmbs", "gds"}

FINGERS = 2
DIFFUSION_EDGE = 0.29


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Grid:
    widths: tuple            # width per finger, um
    lengths: tuple           # um
    vgs: tuple               # magnitude, V
    vds: tuple               # magnitude, V
    vsb: tuple               # positive reverse-biases the source junction, V

    def key(self):
        return {name: [round(value, 6) for value in getattr(self, name)]
                for name in ("widths", "lengths", "vgs", "vds", "vsb")}


def steps(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return tuple(round(start + index * step, 6) for index in range(count))


WIDTHS = (1.0, 2.0, 4.0, 8.0, 12.0, 20.0, 25.0)
VDS = (0.005, 0.01, 0.02, 0.03, 0.04, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6)
GRIDS = {
    "pfet": Grid(WIDTHS, (0.35, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0),
                 steps(0.0, 0.6, 0.01), VDS, steps(-0.35, 0.3, 0.025)),
    "nfet": Grid(WIDTHS, (0.15, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0),
                 steps(0.0, 0.6, 0.01), VDS, steps(-0.3, 0.3, 0.025)),
    "pgate": Grid(WIDTHS, (0.35, 0.5, 1.0, 2.0, 4.0, 6.0, 8.0, 12.0, 16.0, 20.0),
                  steps(0.0, 0.6, 0.01), VDS, (-0.025, 0.0, 0.025)),
}


def kind(device):
    """Table kind of a device of the cell: pfet, nfet, or pgate for a PMOS whose well is on its gate."""
    if device.kind == "pfet_01v8_lvt" and device.pins["B"] == device.pins["G"]:
        return "pgate"
    return device.kind[:4]


def drawn_areas(width):
    # Two fingers, source strip inside and drain strips at both ends
    return {"as": width * DIFFUSION_EDGE, "ps": 2 * (width + DIFFUSION_EDGE),
            "ad": 2 * width * DIFFUSION_EDGE, "pd": 4 * (width + DIFFUSION_EDGE)}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def instance_name(index):
    return f"xw{index}"


def probe(device, index, quantity):
    return f"@m.{instance_name(index)}.m{DEVICES[device]}[{quantity}]"


def deck(header, device, grid, length):
    sign = -1 if device in ("pfet", "pgate") else 1
    lines = [f"* table sweep of {DEVICES[device]} at L = {length:g} um", header]
    for index, width in enumerate(grid.widths):
        areas = drawn_areas(width)
        lines.append(
            f"{instance_name(index).upper()} d g 0 b {DEVICES[device]} L={length:g} W={FINGERS * width:g} "
            f"nf={FINGERS} ad={areas['ad']:.6g} as={areas['as']:.6g} pd={areas['pd']:.6g} ps={areas['ps']:.6g}")
    # the pgate well follows the gate, offset by VB
    well = "g" if device == "pgate" else "0"
    lines += ["VG g 0 0", "VD d 0 0", f"VB b {well} 0", ".control", "set filetype=binary"]

    saves = ["v(b)", "v(g)"] + [probe(device, index, quantity)
                                  for index in range(len(grid.widths)) for quantity in QUANTITIES]
    for start in range(0, len(saves), 8):
        lines.append("save " + " ".join(saves[start:start + 8]))

    # reverse bias lifts the NMOS source above its bulk and the PMOS bulk above its source (or gate)
    vgs_stop, vgs_step = grid.vgs[-1], grid.vgs[1] - grid.vgs[0]
    vsb_start, vsb_stop, vsb_step = grid.vsb[0], grid.vsb[-1], grid.vsb[1] - grid.vsb[0]
    for index, vds in enumerate(grid.vds):
        lines.append(f"alter vd {sign * vds:g}")
        lines.append(f"dc VG {sign * grid.vgs[0]:g} {sign * vgs_stop:g} {sign * vgs_step:g} "
                     f"VB {-sign * vsb_start:g} {-sign * vsb_stop:g} {-sign * vsb_step:g}")
        lines.append(f"write vds{index}.raw")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: not a binary ngspice raw file")
    header = data[:marker].decode(errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables and line.startswith("\t"):
            parts = line.split()
            if len(parts) < 3:
                raise TableError(f"{path}: cannot read variable line {line!r}")
            names.append(parts[1])
            continue
        in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise TableError(f"{path}: header lacks the variable or point count") from None
    if fields.get("Flags") != "real" or len(names) != count:
        raise TableError(f"{path}: expected {count} real variables, read {len(names)}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise TableError(f"{path}: {len(body)} bytes of data for {count} variables at {points} points")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name.lower(): values[:, column] for column, name in enumerate(names)}


def vector(values, name, path):
    for key in (name, f"i({name})", f"v({name})"):
        if key in values:
            return values[key]
    raise TableError(f"{path}: no vector {name}")


def collect(folder, device, grid):
    # One array per quantity: width, vds, vsb, vgs
    sign = -1 if device in ("pfet", "pgate") else 1
    shape = (len(grid.widths), len(grid.vds), len(grid.vsb), len(grid.vgs))
    arrays = {quantity: np.empty(shape) for quantity in QUANTITIES}
    for vds_index in range(len(grid.vds)):
        path = Path(folder) / f"vds{vds_index}.raw"
        values = read_raw(path)
        gate = vector(values, "v(g)", path) if "v(g)" in values else vector(values, "v(v-sweep)", path)
        bulk = vector(values, "v(b)", path)
        expected_gate = np.tile(sign * np.array(grid.vgs), len(grid.vsb))
        expected_bulk = np.repeat(-sign * np.array(grid.vsb), len(grid.vgs))
        if device == "pgate":
            expected_bulk = expected_bulk + expected_gate
        if gate.shape != expected_gate.shape or not np.allclose(gate, expected_gate, atol=1e-6) \
                or not np.allclose(bulk, expected_bulk, atol=1e-6):
            raise TableError(f"{path}: the sweep points differ from the grid")
        for index in range(len(grid.widths)):
            for quantity in QUANTITIES:
                column = vector(values, probe(device, index, quantity).lower(), path)
                if not np.all(np.isfinite(column)):
                    raise TableError(f"{path}: {quantity} of width {grid.widths[index]:g} is not finite")
                arrays[quantity][index, vds_index] = column.reshape(len(grid.vsb), len(grid.vgs))

    # ngspice reports the PMOS drain current and conductances as magnitudes already
    for quantity in ("id", "gm", "gmbs", "gds"):
        arrays[quantity] = np.abs(arrays[quantity])

    # With the well on the gate net, the net drives the channel from gate and
    # well at once and carries the well's charge: gm holds gm + gmbs, cgg the
    # whole capacitance of the net, and cgd adds the well-drain junction.
    if device == "pgate":
        arrays["gm"] = arrays["gm"] + arrays["gmbs"]
        arrays["cgg"] = arrays["cgg"] + arrays["cbb"] + 2 * arrays["cgb"] + arrays["capbs"] + arrays["capbd"]
        arrays["cgd"] = arrays["cgd"] + arrays["capbd"]
    return arrays


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

def table_corner(corner):
    """The corner that a transistor table is swept at: only its process and temperature count."""
    return kits.Corner(f"{corner.process}_{corner.temp:g}c", corner.process, float(corner.temp), 0.5)


def cache_key(kit_path, corner, device, grid):
    text = json.dumps({"version": VERSION, "kit": str(kit_path), "device": device, "model": DEVICES[device],
                       "corner": table_corner(corner).__dict__, "grid": grid.key()}, sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def table_path(folder, kit_path, corner, device, grid):
    name = table_corner(corner).name
    return Path(folder) / f"{device}_{name}_{cache_key(kit_path, corner, device, grid)}.npz"


def run_ngspice(folder, text):
    try:
        status, output = kits.run_ngspice(folder, "sweep", text, NGSPICE_TIMEOUT)
    except kits.KitError as error:
        raise TableError(str(error)) from None
    errors = [line for line in output.splitlines()
              if line.lower().startswith("error") or "could not find a valid modelname" in line]
    if status != 0 or errors:
        detail = "\n".join(errors[:5]) or output[-800:]
        raise TableError(f"{folder}: ngspice failed (status {status})\n{detail}")


def report(progress, done, total):
    # one updating line on a terminal, a line per tenth in a log
    if not progress:
        return
    if progress.isatty():
        print(f"\rtables: {done} of {total} ngspice runs", end="\n" if done == total else "",
              file=progress, flush=True)
    elif done == total or done % max(1, total // 10) == 0:
        print(f"tables: {done} of {total} ngspice runs", file=progress, flush=True)


def workers():
    return max(1, len(os.sched_getaffinity(0)))


@dataclass
class Job:
    device: str
    corner: kits.Corner
    length: float
    folder: Path


def sweep(kit_path, corners, folder="build/tables", devices=None, grids=None,
          progress=sys.stderr, jobs=None):
    """Sweeps the tables the cache lacks, keyed by kind and table corner (process and temperature)."""
    grids = grids or GRIDS
    devices = devices or tuple(grids)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    wanted = {}
    for device in devices:
        for corner in map(table_corner, corners):
            path = table_path(folder, kit_path, corner, device, grids[device])
            if not path.is_file():
                wanted[(device, corner.name)] = (corner, path)
    if not wanted:
        return {}

    runs = []
    for (device, _), (corner, path) in wanted.items():
        for length in grids[device].lengths:
            runs.append(Job(device, corner, length, folder / "runs" / f"{path.stem}" / f"l{length:g}"))

    # one ngspice run per worker, one thread per run
    done = 0
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        futures = {pool.submit(run_ngspice, job.folder,
                               deck(kits.model_header(kit_path, job.corner), job.device,
                                    grids[job.device], job.length)): job for job in runs}
        for future in as_completed(futures):
            future.result()
            done += 1
            report(progress, done, len(runs))

    written = {}
    for (device, corner_name), (corner, path) in wanted.items():
        grid = grids[device]
        parts = [collect(folder / "runs" / path.stem / f"l{length:g}", device, grid) for length in grid.lengths]
        arrays = {quantity: np.stack([part[quantity] for part in parts], axis=1) for quantity in QUANTITIES}
        meta = json.dumps({"device": device, "model": DEVICES[device], "corner": corner.__dict__,
                           "kit": str(kit_path), "grid": grid.key(), "fingers": FINGERS,
                           "version": VERSION})
        partial = path.with_suffix(".partial.npz")
        np.savez_compressed(partial, meta=np.array(meta),
                            **{quantity: array.astype(np.float32) for quantity, array in arrays.items()})
        partial.replace(path)
        shutil.rmtree(folder / "runs" / path.stem, ignore_errors=True)
        written[(device, corner_name)] = path
    return written


# ------------------------------------------------------------------------------
# Passives
# ------------------------------------------------------------------------------

# Two resistor lengths separate the body from the heads, two capacitor sides the
# area from the perimeter. Both are measured as admittances at 1 Hz, biased at 0.25 V.
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p35"
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
RESISTOR_LENGTHS = (100.0, 2000.0)
CAPACITOR_SIDES = (10.0, 40.0)


def passives_deck(header):
    lines = ["* passives of the kit", header]
    for index, length in enumerate(RESISTOR_LENGTHS):
        lines += [f"VR{index} r{index} 0 dc 0.25 ac 1", f"XR{index} r{index} 0 0 {RESISTOR} L={length:g}"]
    for index, side in enumerate(CAPACITOR_SIDES):
        lines += [f"VC{index} c{index} 0 dc 0.25 ac 1", f"XC{index} c{index} 0 {CAPACITOR} W={side:g} L={side:g}"]
    lines += [".control", "ac lin 1 1 1"]
    for index in range(len(RESISTOR_LENGTHS)):
        lines.append(f"let resistance{index} = 1/mag(i(vr{index}))")
    for index in range(len(CAPACITOR_SIDES)):
        lines.append(f"let capacitance{index} = mag(i(vc{index}))/(2*pi)")
    names = [f"resistance{index}" for index in range(len(RESISTOR_LENGTHS))]
    names += [f"capacitance{index}" for index in range(len(CAPACITOR_SIDES))]
    lines += ["print " + " ".join(names), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_printed(text, names, source):
    values = {}
    for line in text.splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() in names:
            try:
                values[key.strip()] = float(value)
            except ValueError:
                raise TableError(f"{source}: cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise TableError(f"{source}: ngspice printed no {', '.join(missing)}")
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise TableError(f"{source}: {name} = {value} is not a positive number")
    return values


def fit_passives(values):
    # R = head + per_um L, C = area A + perimeter P
    (short, long) = RESISTOR_LENGTHS
    per_um = (values["resistance1"] - values["resistance0"]) / (long - short)
    head = values["resistance0"] - per_um * short
    (small, large) = CAPACITOR_SIDES
    matrix = np.array([[small ** 2, 4 * small], [large ** 2, 4 * large]])
    area, perimeter = np.linalg.solve(matrix, [values["capacitance0"], values["capacitance1"]])
    return {"resistor_head_ohm": float(head), "resistor_ohm_per_um": float(per_um),
            "capacitor_f_per_um2": float(area), "capacitor_f_per_um": float(perimeter)}


def passives_corner(corner):
    """The corner that the passives are measured at: all but the supply counts."""
    return kits.Corner(f"{corner.process}_{corner.temp:g}c_{corner.res}_{corner.cap}", corner.process,
                       float(corner.temp), 0.5, corner.res, corner.cap)


def passives_path(folder, kit_path, corner):
    corner = passives_corner(corner)
    text = json.dumps({"version": VERSION, "kit": str(kit_path), "corner": corner.__dict__,
                       "resistors": RESISTOR_LENGTHS, "capacitors": CAPACITOR_SIDES}, sort_keys=True)
    return Path(folder) / f"passives_{corner.name}_{hashlib.sha256(text.encode()).hexdigest()[:16]}.json"


def sweep_passives(kit_path, corners, folder="build/tables"):
    written = {}
    for corner in {passives_corner(corner).name: passives_corner(corner) for corner in corners}.values():
        path = passives_path(folder, kit_path, corner)
        if path.is_file():
            continue
        run = Path(folder) / "runs" / path.stem
        run_ngspice(run, passives_deck(kits.model_header(kit_path, corner)))
        names = [f"resistance{index}" for index in range(len(RESISTOR_LENGTHS))]
        names += [f"capacitance{index}" for index in range(len(CAPACITOR_SIDES))]
        values = read_printed((run / "sweep.log").read_text(), names, run / "sweep.log")
        path.write_text(json.dumps(fit_passives(values), indent=1) + "\n")
        shutil.rmtree(run, ignore_errors=True)
        written[corner.name] = path
    return written


def load_passives(folder, kit_path, corner):
    path = passives_path(folder, kit_path, corner)
    if not path.is_file():
        raise TableError(f"passives table {path} is missing, run mikbody tables first")
    try:
        values = json.loads(path.read_text())
        return {key: float(values[key]) for key in
                ("resistor_head_ohm", "resistor_ohm_per_um", "capacitor_f_per_um2", "capacitor_f_per_um")}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TableError(f"passives table {path} cannot be read: {error}") from None


def resistance(passives, length):
    return passives["resistor_head_ohm"] + passives["resistor_ohm_per_um"] * length


def capacitance(passives, width, length):
    return passives["capacitor_f_per_um2"] * width * length + passives["capacitor_f_per_um"] * 2 * (width + length)


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

def bracket(axis, value, name):
    if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
        raise TableError(f"{name} = {value:.4g} lies outside the table, {axis[0]:g} to {axis[-1]:g}")
    upper = min(max(bisect.bisect_left(axis, value), 1), len(axis) - 1)
    fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return upper - 1, min(max(fraction, 0.0), 1.0)


def exact(axis, value, name):
    for index, entry in enumerate(axis):
        if abs(entry - value) <= 1e-6 * max(1.0, abs(value)):
            return index
    raise TableError(f"{name} = {value:g} um is not on the table grid {list(axis)}")


@dataclass
class Table:
    device: str
    corner: str
    grid: Grid
    arrays: dict = field(repr=False)
    cubes: dict = field(default_factory=dict, repr=False)

    def slice(self, quantity, width, length):
        if quantity not in self.arrays:
            raise TableError(f"no quantity {quantity} in the table")
        return self.arrays[quantity][exact(self.grid.widths, width, "width per finger"),
                                     exact(self.grid.lengths, length, "length")]

    def cube(self, quantity, width, length):
        # flat slice and the offsets of its eight neighbours, kept per device shape
        key = (quantity, width, length)
        if key not in self.cubes:
            cube = self.slice(quantity, width, length)
            _, rows, columns = cube.shape
            offsets = np.array([a * rows * columns + b * columns + c
                                for a in (0, 1) for b in (0, 1) for c in (0, 1)])
            self.cubes[key] = (np.ascontiguousarray(cube).ravel(), offsets, rows * columns, columns)
        return self.cubes[key]

    def at(self, quantity, width, length, vgs, vds, vsb):
        # Trilinear in vds, vsb and vgs, on the logarithm where the quantity is exponential
        flat, offsets, plane, row = self.cube(quantity, width, length)
        grid = self.grid
        (i, fi), (j, fj), (k, fk) = (bracket(grid.vds, vds, "vds"), bracket(grid.vsb, vsb, "vsb"),
                                     bracket(grid.vgs, vgs, "vgs"))
        values = flat.take(offsets + (i * plane + j * row + k)).tolist()
        logarithmic = (quantity in EXPONENTIAL or quantity in CURRENTS) and min(values) > 0
        if logarithmic:
            values = [math.log(value) for value in values]
        v00 = values[0] * (1 - fi) + values[4] * fi
        v01 = values[1] * (1 - fi) + values[5] * fi
        v10 = values[2] * (1 - fi) + values[6] * fi
        v11 = values[3] * (1 - fi) + values[7] * fi
        v0 = v00 * (1 - fj) + v10 * fj
        v1 = v01 * (1 - fj) + v11 * fj
        value = v0 * (1 - fk) + v1 * fk
        return math.exp(value) if logarithmic else value

    def vgs_for(self, current, width, length, vds, vsb):
        # Gate voltage that carries the current, on the logarithm of the current
        grid = self.grid
        currents = np.array([self.at("id", width, length, vgs, vds, vsb) for vgs in grid.vgs])
        if not currents[0] < current < currents[-1]:
            raise TableError(f"{current:.3g} A lies outside {currents[0]:.3g} A to {currents[-1]:.3g} A "
                             f"of the table at W/finger {width:g} um, L {length:g} um")
        logs = np.log(currents)
        if np.any(np.diff(logs) <= 0):
            raise TableError(f"the drain current is not monotonic in vgs at W/finger {width:g}, L {length:g}")
        return float(np.interp(np.log(current), logs, grid.vgs))


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing, run mikbody tables first")
    try:
        with np.load(path) as data:
            meta = json.loads(str(data["meta"]))
            arrays = {quantity: data[quantity].astype(np.float64) for quantity in QUANTITIES}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"table {path} cannot be read: {error}") from None
    grid_data = meta["grid"]
    grid = Grid(*(tuple(grid_data[name]) for name in ("widths", "lengths", "vgs", "vds", "vsb")))
    expected = (len(grid.widths), len(grid.lengths), len(grid.vds), len(grid.vsb), len(grid.vgs))
    for quantity, array in arrays.items():
        if array.shape != expected or not np.all(np.isfinite(array)):
            raise TableError(f"table {path}: {quantity} has shape {array.shape} or values that are not finite")
    return Table(meta["device"], meta["corner"]["name"], grid, arrays)


def load_all(kit_path, corners, folder="build/tables", devices=None, grids=None):
    grids = grids or GRIDS
    devices = devices or tuple(grids)
    return {(device, corner.name): load(table_path(folder, kit_path, corner, device, grids[device]))
            for device in devices for corner in corners}
