# ==============================================================================
# size.py    Sizes of the conveyor from its limits and the tables
# ==============================================================================

import hashlib
import json
import math
import os
import resource
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from mikbody import conditions as bench_conditions, ddcc, ddcc_model, kit as kits, predict, search, tables
from mikbody.search import Row
from mikbody.sizes import GROUPS, read_sizes

ORIGIN = "mikbody size"
COMMAND = "python3 -m mikbody size"
CHUNK = 128
FRONTIER = 12
DESCENT = 16

# Rows the sizing models: row name -> (model figure, sense of the limit)
MODELLED = {
    "supply_current":         ("supply_current", "max"),
    "supply_current_top":     ("supply_current_top", "max"),
    "supply_with_reference":  ("supply_with_reference", "max"),
    "voltage_gain_error":     ("voltage_gain_error", "max"),
    "current_gain_error":     ("current_gain_error", "max"),
    "follower_bandwidth":     ("follower_bandwidth", "min"),
    "follower_peaking":       ("follower_peaking", "max"),
    "follower_peaking_codes": ("follower_peaking_codes", "max"),
    "psrr":                   ("psrr", "min"),
    "offset":                 ("offset", "max"),
    "saturation_margin":      ("saturation_margin", "min"),
    "z_compliance":           ("z_compliance", "max"),
    "y_input_current":        ("y_input_current", "max"),
    "z_current_at_zero_x":    ("y_input_current", "max"),
    "area":                   ("area", "max"),
}

# Rules of the design file -> (model figure, sense)
RULES = {
    "vg_loop_db":        ("vg_loop_db", "min"),
    "vgp_loop_db":       ("vgp_loop_db", "min"),
    "loop_phase_deg":    ("loop_phase_deg", "min"),
    "mirror_balance_mv": ("mirror_balance", "max"),
    "x_source_na":       ("x_source", "min"),
    "bulk_shift_mv":     ("bulk_shift", "max"),
    "current_gain_3sigma_pct": ("current_gain_spread", "max"),
}

# Sections of a design file; none may hold a point of sizes
SECTIONS = {"conditions", "crossing", "search", "range", "follow", "choice", "targets", "rules"}


class SizeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Design file
# ------------------------------------------------------------------------------

@dataclass
class Design:
    conditions: bench_conditions.Conditions
    settings: search.Settings
    codes: list
    dimensions: list
    follow: dict
    choices: dict
    reasons: dict
    guards: dict
    rules: dict
    crossings: list = field(default_factory=list)
    unjudged: dict = field(default_factory=dict)
    crossing_rows: list = field(default_factory=list)


def read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{what} {path} is missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizeError(f"{what} {path} cannot be read: {error}") from None


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{where} must be a number, not {value!r}")
    return value


def whole(value, where):
    number(value, where)
    if value != int(value):
        raise SizeError(f"{where} must be a whole number, not {value!r}")
    return int(value)


def coordinate(name, where):
    group, _, key = name.partition(".")
    if group not in GROUPS or key not in GROUPS[group] or key == "w_z":
        raise SizeError(f"{where}: {name!r} is not a size of the sizes file")
    return group, key


# Device kind of each group of transistors, for the tables' lengths
KINDS = {"input": "pfet", "replica": "pfet", "load": "nfet", "xstage": "nfet", "source": "pfet",
         "nbias": "nfet", "sink": "nfet", "sink_b": "nfet", "fixed": "pfet", "loop": "nfet", "excess": "pfet",
         "excess_b": "pfet"}


def on_tables(group, key, values, where):
    # widths and lengths only where the tables were swept
    if key == "w" and any(predict.grid_width(value) is None for value in values):
        raise SizeError(f"{where}: a finger width off the tables' widths {tables.WIDTHS}")
    if key == "l" and group in KINDS:
        lengths = tables.GRIDS[KINDS[group]].lengths
        if any(value not in lengths for value in values):
            raise SizeError(f"{where}: a length off the tables' {KINDS[group]} lengths {lengths}")


def read_design(path):
    data = read_toml(path, "design file")
    unknown = sorted(set(data) - SECTIONS)
    if "start" in unknown:
        raise SizeError(f"{path}: a [start] section gives a point of sizes, and the search takes none")
    if unknown:
        raise SizeError(f"{path}: unknown sections {unknown}")
    try:
        conditions = bench_conditions.parse(data.get("conditions"), path)
    except bench_conditions.ConditionsError as error:
        raise SizeError(str(error)) from None
    for section in ("search", "range", "targets"):
        if not isinstance(data.get(section), dict):
            raise SizeError(f"design file {path}: missing [{section}]")

    # search settings
    given = data["search"]
    unknown = sorted(set(given) - {"seed", "sample", "budget", "starts", "population", "evolution", "rounds",
                                   "codes", "crossing_rows"})
    if unknown:
        raise SizeError(f"{path} [search]: unknown keys {unknown}")
    try:
        # population and evolution may be left out, for a search without the evolution
        settings = search.Settings(*(whole(given[key], f"{path} [search] {key}")
                                     for key in ("seed", "sample", "budget", "starts")),
                                   *(whole(given.get(key, 0), f"{path} [search] {key}")
                                     for key in ("population", "evolution")),
                                   whole(given.get("rounds", 1), f"{path} [search] rounds"))
    except KeyError as error:
        raise SizeError(f"{path} [search]: missing {error}") from None
    except search.SearchError as error:
        raise SizeError(f"{path} [search]: {error}") from None
    codes = given.get("codes")
    if not isinstance(codes, list) or not codes:
        raise SizeError(f"{path} [search] codes must be a list of codes")
    codes = [whole(code, f"{path} [search] codes") for code in codes]
    if conditions.code not in codes:
        raise SizeError(f"{path} [search] codes must hold the code of the binding rows, {conditions.code}")

    # ranges
    dimensions = []
    for name, values in data["range"].items():
        group, key = coordinate(name, f"{path} [range]")
        if not isinstance(values, list) or not values:
            raise SizeError(f"{path} [range] {name} must be a list of values, not {values!r}")
        values = [number(value, f"{path} [range] {name}") for value in values]
        if any(value <= 0 for value in values) or len(set(values)) != len(values):
            raise SizeError(f"{path} [range] {name} must hold distinct positive values")
        if key == "nf":
            values = [whole(value, f"{path} [range] {name}") for value in values]
        on_tables(group, key, values, f"{path} [range] {name}")
        dimensions.append(search.Dimension(name, tuple(sorted(values))))
    names = [dimension.name for dimension in dimensions]

    # sizes that follow others, and choices with their reasons
    follow = data.get("follow", {})
    for name, source in follow.items():
        coordinate(name, f"{path} [follow]")
        if source not in names:
            raise SizeError(f"{path} [follow] {name} follows {source!r}, which has no range")
        if name.partition(".")[2] != source.partition(".")[2]:
            raise SizeError(f"{path} [follow] {name} may follow only a size of its kind, not {source}")
        group, key = name.split(".")
        on_tables(group, key, next(d.values for d in dimensions if d.name == source), f"{path} [follow] {name}")
    choices, reasons = {}, {}
    for group, values in data.get("choice", {}).items():
        if group not in GROUPS or not isinstance(values, dict):
            raise SizeError(f"{path} [choice]: unknown group {group!r}")
        reason = values.get("reason")
        if not isinstance(reason, str) or len(reason.split()) < 3:
            raise SizeError(f"{path} [choice.{group}] needs a reason of three words or more")
        reasons[group] = reason
        for key, value in values.items():
            if key == "reason":
                continue
            coordinate(f"{group}.{key}", f"{path} [choice.{group}]")
            value = number(value, f"{path} [choice.{group}] {key}")
            if value <= 0:
                raise SizeError(f"{path} [choice.{group}] {key} must be positive")
            if key == "nf":
                value = whole(value, f"{path} [choice.{group}] {key}")
            on_tables(group, key, [value], f"{path} [choice.{group}] {key}")
            choices[f"{group}.{key}"] = int(value) if key == "nf" else float(value)
    given = names + list(follow) + list(choices)
    twice = sorted({name for name in given if given.count(name) > 1})
    if twice:
        raise SizeError(f"{path}: {twice} given more than one range, follow rule or choice")
    missing = [f"{group}.{key}" for group, keys in GROUPS.items() for key in keys
               if key != "w_z" and f"{group}.{key}" not in given]
    if missing:
        raise SizeError(f"{path}: no range, follow rule or choice for {missing}")

    # guard bands of the targets, and the rules
    guards = {}
    for name, guard in data["targets"].items():
        if name not in MODELLED:
            raise SizeError(f"{path} [targets]: no model for {name}")
        if not isinstance(guard, dict) or len(guard) != 1 or next(iter(guard)) not in ("relative", "absolute"):
            raise SizeError(f"{path} [targets] {name} must be {{relative = F}} or {{absolute = V}}, not {guard!r}")
        kind, value = next(iter(guard.items()))
        value = number(value, f"{path} [targets] {name} {kind}")
        if value < 0:
            raise SizeError(f"{path} [targets] {name}: a guard band is not negative")
        guards[name] = (kind, float(value))
    rules = {}
    for name, value in data.get("rules", {}).items():
        if name not in RULES:
            raise SizeError(f"{path} [rules]: unknown rule {name}")
        rules[name] = float(number(value, f"{path} [rules] {name}"))
    # crossings, the rows judged there, and the rows a crossing leaves unjudged with their reasons
    crossings, unjudged = [], {}
    crossing_rows = data["search"].get("crossing_rows", [])
    if not isinstance(crossing_rows, list) or not all(isinstance(name, str) for name in crossing_rows):
        raise SizeError(f"{path} [search] crossing_rows must be a list of row names")
    strange = sorted(set(crossing_rows) - set(MODELLED) - set(RULES))
    if strange:
        raise SizeError(f"{path} [search] crossing_rows names no modelled row {strange}")
    if "crossing" in data:
        try:
            crossings = kits.read_crossings(path)
        except kits.KitError as error:
            raise SizeError(str(error)) from None
        known = set(MODELLED) | set(RULES)
        for entry in data["crossing"]:
            given = entry.get("unjudged", {})
            if not isinstance(given, dict):
                raise SizeError(f"{path} crossing {entry['name']}: unjudged must map rows to reasons")
            for row, reason in given.items():
                if row not in known:
                    raise SizeError(f"{path} crossing {entry['name']}: unjudged names no modelled row {row!r}")
                if not isinstance(reason, str) or len(reason.split()) < 3:
                    raise SizeError(f"{path} crossing {entry['name']}: {row} needs a reason of three words or more")
            unjudged[entry["name"]] = dict(given)
    if crossings and not crossing_rows:
        raise SizeError(f"{path}: crossings are given, but [search] crossing_rows names no row to judge there")
    return Design(conditions, settings, codes, dimensions, dict(follow), choices, reasons, guards, rules,
                  crossings, unjudged, crossing_rows)


def target_of(limit, sense, guard):
    kind, value = guard
    band = abs(limit) * value if kind == "relative" else value
    return limit - band if sense == "max" else limit + band


def read_rows(limits_path, config_path, design):
    sources = [(limits_path, read_toml(limits_path, "limits file"))]
    if config_path:
        sources.append((config_path, read_toml(config_path, "configuration")))
    rows, unmodelled = [], []
    for path, source in sources:
        entries = source.get("spec", [])
        if not isinstance(entries, list):
            raise SizeError(f"spec must be a list of [[spec]] tables in {path}")
        for entry in entries:
            try:
                name = entry["name"]
                bounds = {sense: number(entry[sense], f"row {name} {sense}") for sense in ("min", "max")
                          if sense in entry}
            except (KeyError, TypeError) as error:
                raise SizeError(f"a [[spec]] row of {path} is malformed: {error!r}") from None
            if not bounds:
                raise SizeError(f"row {name} has no min or max")
            if name not in MODELLED:
                unmodelled.append(name)
                continue
            figure, sense = MODELLED[name]
            if name == "offset":
                # mean plus and minus 3 sigma, both within the band
                limit = min(abs(bounds.get("min", -math.inf)), abs(bounds.get("max", math.inf)))
            elif sense not in bounds:
                raise SizeError(f"row {name} needs a {sense} for the sizing")
            else:
                limit = bounds[sense]
            stretch = bool(entry.get("stretch", False))
            guard = design.guards.get(name)
            if guard is None and not stretch:
                raise SizeError(f"binding row {name} has no target in the design file")
            target = target_of(limit, sense, guard) if guard else limit
            rows.append(Row(name, figure, sense, float(limit), float(target), entry.get("unit", ""), stretch))
    for name, value in design.rules.items():
        figure, sense = RULES[name]
        rows.append(Row(name, figure, sense, value, value, rule=True))
    names = [row.name for row in rows] + unmodelled
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise SizeError(f"rows {twice} are given more than once in the limits, configuration or rules")
    return rows, unmodelled


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def batch_sizes(indices, design):
    """Sizes of a batch of points, each size an array over the points, w_z left out."""
    indices = np.atleast_2d(indices)
    sizes = {group: {} for group in GROUPS}
    for name, value in design.choices.items():
        group, key = name.split(".")
        sizes[group][key] = np.full(len(indices), value, dtype=float)
    for column, dimension in enumerate(design.dimensions):
        group, key = dimension.name.split(".")
        sizes[group][key] = np.asarray(dimension.values, dtype=float)[indices[:, column]]
    for name, source in design.follow.items():
        group, key = name.split(".")
        source_group, source_key = source.split(".")
        sizes[group][key] = sizes[source_group][source_key]
    return sizes


def point_sizes(batch, trimmed, position):
    """The sizes file contents of one point of a batch."""
    sizes = {}
    for group, keys in GROUPS.items():
        sizes[group] = {}
        for key in keys:
            if key == "w_z":
                sizes[group][key] = float(trimmed[group][position])
            else:
                value = float(batch[group][key][position])
                sizes[group][key] = int(value) if key == "nf" else value
    return sizes


def judged(rows, corners, design):
    """For each row, the corners at which it is judged.

    Every row is judged at the corners of the limits; at a crossing only the
    rows of crossing_rows are, and not those the crossing leaves unjudged.
    """
    crossings = {corner.name for corner in design.crossings}
    return [np.array([corner.name not in crossings
                      or (row.name in design.crossing_rows and row.name not in design.unjudged.get(corner.name, {}))
                      for corner in corners]) for row in rows]


def worst_values(figures, rows, masks=None):
    # each row's figure at its worst judged corner, NaN where one has none
    columns = []
    for index, row in enumerate(rows):
        values = figures[row.figure]
        if masks is not None:
            values = values[:, masks[index]]
        worst = np.max(values, axis=1) if row.sense == "max" else np.min(values, axis=1)
        columns.append(np.where(np.all(np.isfinite(values), axis=1), worst, np.nan))
    return np.column_stack(columns)


def worst_corner(values, sense):
    """Index of the worst corner against a max or a min, the first of equals.

    A corner without a figure (NaN) is the worst, whatever its place.
    """
    values = [float(value) for value in values]
    if not values:
        raise SizeError("no corners to pick the worst of")
    missing = [index for index, value in enumerate(values) if not math.isfinite(value)]
    if missing:
        return missing[0]
    pick = max if sense == "max" else min
    return values.index(pick(values))


class Evaluator:
    """The conveyor's model over batches of points, in worker processes.

    A point is judged at the corners of the limits first, and at the crossings
    only when it meets every target there; a point that misses one keeps the
    worst figures of the corners alone, which rank it as the corners do. The
    crossings' model carries tt as well, the corner the Z side is trimmed at.
    """

    def __init__(self, kit_path, corners, folder, design, rows, jobs):
        self.split = len(corners) - len(design.crossings)
        self.arguments = (kit_path, corners, folder, design, self.split)
        self.rows = rows
        self.corners = corners
        self.masks = judged(rows, corners, design)
        self.jobs = jobs
        # points judged at the crossings, and how many of them each row fails there
        self.crossed = 0
        self.failed = {row.name: 0 for row in rows}
        self.where = {}
        self.pool = None
        if jobs > 1:
            self.pool = ProcessPoolExecutor(max_workers=jobs, initializer=_start, initargs=self.arguments)
        else:
            _start(*self.arguments)

    def part(self, indices, stage):
        # even parts of at most CHUNK points, and two parts of a batch of a
        # generation or more, whatever the count of workers, so that a run on
        # one core judges every point as a run on two does
        count = max(math.ceil(len(indices) / CHUNK), 2 if len(indices) >= CHUNK // 2 else 1)
        parts = [(part, stage) for part in np.array_split(indices, count) if len(part)]
        if self.pool:
            results = list(self.pool.map(_figures, parts))
        else:
            results = [_figures(part) for part in parts]
        figures = {name: np.concatenate([result[0][name] for result in results]) for name in results[0][0]}
        trimmed = {group: np.concatenate([result[1][group] for result in results]) for group in results[0][1]}
        return figures, trimmed

    def figures(self, indices):
        """Every figure at every corner and crossing, and the trimmed Z-side widths."""
        indices = np.asarray(indices)
        figures, trimmed = self.part(indices, 0)
        if self.split < len(self.corners):
            crossings, _ = self.part(indices, 1)
            # the crossings' model holds tt first
            figures = {name: np.concatenate([values, crossings[name][:, 1:]], axis=1)
                       for name, values in figures.items()}
        return figures, trimmed

    def __call__(self, indices):
        indices = np.asarray(indices)
        figures, _ = self.part(indices, 0)
        corners = [mask[:self.split] for mask in self.masks]
        values = worst_values(figures, self.rows, corners)
        ahead = search.feasible(values, self.rows)
        if self.split < len(self.corners) and np.any(ahead):
            crossings, _ = self.part(indices[ahead], 1)
            whole = {name: np.concatenate([figures[name][ahead], crossings[name][:, 1:]], axis=1)
                     for name in figures}
            values[ahead] = worst_values(whole, self.rows, self.masks)
            self.crossed += int(np.sum(ahead))
            names = [corner.name for corner in self.corners]
            for column, (row, mask) in enumerate(zip(self.rows, self.masks)):
                missed = ~row.met(values[ahead, column])
                if not row.gating or not np.any(missed):
                    continue
                self.failed[row.name] += int(np.sum(missed))
                # where each miss lies: the worst judged corner of the point
                kept = np.where(mask)[0]
                block = whole[row.figure][missed][:, kept]
                block = np.where(np.isfinite(block), block, -np.inf if row.sense == "max" else np.inf)
                worst = np.argmax(block, axis=1) if row.sense == "max" else np.argmin(block, axis=1)
                for index in worst:
                    place = self.where.setdefault(row.name, {})
                    place[names[kept[index]]] = place.get(names[kept[index]], 0) + 1
        return values, np.max(figures["area"], axis=1)

    def worst_corners(self, indices):
        """Each row's worst judged corner at one point, by name."""
        figures, _ = self.figures(np.atleast_2d(indices))
        found = {}
        for row, mask in zip(self.rows, self.masks):
            names = [corner.name for corner, kept in zip(self.corners, mask) if kept]
            found[row.name] = names[worst_corner(figures[row.figure][0, mask], row.sense)]
        return found

    def close(self):
        if self.pool:
            self.pool.shutdown()


_models = None


def _start(kit_path, corners, folder, design, split):
    global _models
    parts = [corners[:split]]
    if split < len(corners):
        tt = next(corner for corner in corners[:split] if corner.name == ddcc_model.TRIM_SOURCE)
        parts.append([tt] + corners[split:])
    _models = ([ddcc_model.Model(ddcc_model.Kit(kit_path, part, folder, design.conditions), design.conditions,
                                 design.codes) for part in parts], design)


def _figures(job):
    indices, stage = job
    models, design = _models
    return models[stage].evaluate(batch_sizes(indices, design))


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

@dataclass
class Result:
    design: Design
    rows: list
    unmodelled: list
    outcome: search.Outcome
    corners: list
    chosen: int | None = None
    evaluator: object = None
    crossed: int = 0
    crossing_failures: dict = field(default_factory=dict)
    failure_places: dict = field(default_factory=dict)
    sizes: dict | None = None
    figures: dict | None = None
    binding: dict = field(default_factory=dict)
    seconds: float = 0.0
    cpu_seconds: float = 0.0
    ngspice_runs: int = 0

    @property
    def evaluations(self):
        return self.outcome.search.evaluations

    def point_text(self, position):
        indices = self.outcome.points.indices[position]
        return ", ".join(f"{dimension.name} {dimension.values[index]:g}"
                         for dimension, index in zip(self.design.dimensions, indices))


def binding_rows(result):
    """The rows that stop each size at its next value of less area, and the least-area
    neighbour that meets every target where one has less area than the chosen point.

    The neighbours are judged past the search's budget, one step of each size either way.
    """
    outcome, design = result.outcome, result.design
    point = outcome.points.indices[result.chosen]
    area = outcome.points.area[result.chosen]
    found, better = {}, []
    for column, dimension in enumerate(design.dimensions):
        neighbours = []
        for step in (-1, 1):
            moved = point.copy()
            moved[column] += step
            if 0 <= moved[column] < len(dimension.values):
                neighbours.append(moved)
        positions = outcome.search.evaluate(neighbours, outcome.search.evaluations + len(neighbours))
        smaller = [position for position in positions
                   if position is not None and outcome.points.area[position] < area]
        if not smaller:
            found[dimension.name] = "the least value of its range" if point[column] == 0 else "no value of less area"
            continue
        nearest = max(smaller, key=lambda position: outcome.points.area[position])
        where = result.evaluator.worst_corners(outcome.points.indices[nearest]) if result.evaluator else {}
        failed = []
        for index, row in enumerate(result.rows):
            value = outcome.points.values[nearest, index]
            if row.gating and not row.met(value):
                at = f" at {where[row.name]}" if row.name in where else ""
                failed.append(f"{row.name} {value:.4g}{at}" if math.isfinite(value) else f"{row.name} no solution{at}")
        found[dimension.name] = ", ".join(failed) if failed else "none: a smaller value meets every target"
        better += [position for position in smaller if search.feasible(outcome.points.values[position], result.rows)[0]]
    if not better:
        return found, None
    pick = search.least_area([outcome.points.area[position] for position in better], [True] * len(better),
                             [outcome.points.indices[position] for position in better])
    return found, better[pick]


def size(limits_path="signoff/ddcc.limits.toml", config_path="signoff/ddcc.toml", design_path="design/ddcc.toml",
         folder="build/tables", out="design/ddcc.sizes.toml", kit_name=None, jobs=None, sweep=True,
         progress=None):
    # the CPU of this run's workers: what the process's children used during it
    started, cpu_started, children_started = time.monotonic(), time.process_time(), children_cpu()
    design = read_design(design_path)
    rows, unmodelled = read_rows(limits_path, config_path, design)
    kit_path = kits.kit_path(kit_name)
    corners = kits.read_corners(limits_path) + design.crossings

    # tables, swept where the cache lacks them
    runs = 0
    if sweep:
        grids = tables.GRIDS
        missing = [(device, corner) for device in tables.KINDS for corner in corners
                   if not tables.table_path(folder, kit_path, corner, device, grids[device]).is_file()]
        runs += sum(len(grids[device].lengths) for device, _ in missing)
        tables.sweep(kit_path, corners, folder, jobs=jobs)
        runs += len(tables.sweep_passives(kit_path, corners, folder))
    try:
        # the stacks of the evaluator's two models, built here once for its workers
        split = len(corners) - len(design.crossings)
        parts = [corners[:split]]
        if design.crossings:
            tt = next((corner for corner in parts[0] if corner.name == ddcc_model.TRIM_SOURCE), None)
            if tt is None:
                raise SizeError(f"the crossings are judged with the trim of corner {ddcc_model.TRIM_SOURCE}, "
                                "which the limits lack")
            parts.append([tt] + corners[split:])
        for part in parts:
            spans = ddcc_model.vsb_spans(part, design.conditions)
            for device in tables.KINDS:
                grid = tables.GRIDS[device]
                ddcc_model.lookup.build_stack(folder, kit_path, part, device, grid,
                                              ddcc_model.lookup.planes(grid, spans[device]))
        for corner in corners:
            tables.load_passives(folder, kit_path, corner)
    except (tables.TableError, ddcc_model.lookup.LookupError) as error:
        raise SizeError(str(error)) from None

    jobs = jobs or min(2, len(os.sched_getaffinity(0)))
    evaluator = Evaluator(kit_path, corners, folder, design, rows, jobs)
    try:
        outcome = search.Search(design.dimensions, rows, evaluator, design.settings, progress).run()
        result = Result(design, rows, unmodelled, outcome, corners, evaluator=evaluator)
        result.chosen = outcome.chosen()
        if result.chosen is not None:
            # single steps of less area that meet every target, taken while any is left,
            # at most DESCENT of them past the search's budget
            for _ in range(DESCENT):
                result.binding, better = binding_rows(result)
                if better is None:
                    break
                result.chosen = better
            else:
                result.binding, _ = binding_rows(result)
            indices = outcome.points.indices[result.chosen][None, :]
            figures, trimmed = evaluator.figures(indices)
            result.sizes = point_sizes(batch_sizes(indices, design), trimmed, 0)
            result.figures = {corner.name: {name: float(values[0, index]) for name, values in figures.items()}
                              for index, corner in enumerate(corners)}
    finally:
        evaluator.close()
    result.crossed, result.crossing_failures = evaluator.crossed, dict(evaluator.failed)
    result.failure_places = dict(evaluator.where)
    result.evaluator = None
    result.seconds = time.monotonic() - started
    result.cpu_seconds = time.process_time() - cpu_started + children_cpu() - children_started
    result.ngspice_runs = runs

    # no point that meets every target, no sizes written
    if out and result.chosen is not None:
        inputs = {"limits": limits_path, "configuration": config_path, "design": design_path}
        write_sizes(result, out, inputs)
    return result


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check(limits_path, config_path, design_path, folder, committed, kit_name=None, jobs=None):
    """Size again into a scratch file; the differences from the committed file, empty when none."""
    with tempfile.TemporaryDirectory() as scratch:
        out = Path(scratch) / "ddcc.sizes.toml"
        result = size(limits_path, config_path, design_path, folder, str(out), kit_name, jobs)
        if result.chosen is None:
            return result, [f"the sizing found no point that meets every target"]
        written = out.read_text().replace(str(out), str(committed))
    try:
        present = Path(committed).read_text()
    except OSError as error:
        return result, [f"{committed} cannot be read: {error}"]
    if written == present:
        return result, []
    import difflib
    return result, list(difflib.unified_diff(present.splitlines(), written.splitlines(), str(committed),
                                             "sized again", lineterm=""))


# ------------------------------------------------------------------------------
# Sizes file
# ------------------------------------------------------------------------------

def digest(path, rows_only=False):
    # A configuration counts by its [[spec]] rows and corners alone, which is
    # all the sizing reads of it
    if rows_only:
        data = read_toml(path, "configuration")
        text = json.dumps([data.get("corner", []), data.get("spec", [])], sort_keys=True)
        return hashlib.sha256(text.encode()).hexdigest()[:16]
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def sizes_digest(sizes):
    text = json.dumps({group: {key: float(sizes[group][key]) for key in GROUPS[group]} for group in GROUPS},
                      sort_keys=True)
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def stale_inputs(path):
    """Inputs of a written sizes file that changed since, and sizes edited by hand."""
    data = read_toml(path, "sizes file")
    if data.get("origin") != ORIGIN:
        return [f"origin is {data.get('origin')!r}, not {ORIGIN!r}"]
    inputs = data.get("inputs", {})
    stale = []
    for name in ("limits", "configuration", "design"):
        if name not in inputs:
            stale.append(f"[inputs] lacks {name}")
            continue
        if name == "configuration" and inputs[name] == "":
            continue
        try:
            found = digest(inputs[name], rows_only=name != "design")
        except SizeError as error:
            stale.append(str(error))
            continue
        if found != inputs.get(f"{name}_sha"):
            stale.append(f"{inputs[name]} changed since the sizing")
    if sizes_digest(read_sizes(path)) != inputs.get("sizes_sha"):
        stale.append("the sizes differ from what the sizing wrote")
    return stale


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, float):
        text = f"{value:.6g}"
        if "e" in text:
            return f"{value:.6e}"
        return text if "." in text or "inf" in text or "nan" in text else text + ".0"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_sizes(result, path, inputs):
    settings = result.design.settings
    lines = [
        "# " + "=" * 78,
        "# ddcc.sizes.toml    Sizes of the conveyor core",
        "# " + "=" * 78,
        f"# Generated by: {COMMAND}. Do not edit; change design/ddcc.toml and size again.",
        "",
        f'origin = "{ORIGIN}"',
        "",
        "# Lengths and widths in um; w is the width of one finger, and a device's",
        "# width is w times its fingers (nf, or the count named in the device list)",
    ]
    for group in GROUPS:
        lines.append(f"[{group}]")
        for key in GROUPS[group]:
            lines.append(f"{key:<10} = {toml_value(result.sizes[group][key])}")
        lines.append("")

    lines += ["# ------------------------------------------------------------------------------",
              "# Inputs, search and predictions",
              "# ------------------------------------------------------------------------------", "",
              "[inputs]"]
    for name, source in inputs.items():
        found = digest(source, rows_only=name != "design") if source else ""
        lines.append(f"{name:<18} = {toml_value(str(source or ''))}")
        lines.append(f"{name + '_sha':<18} = {toml_value(found)}")
    lines.append(f"{'sizes_sha':<18} = {toml_value(sizes_digest(result.sizes))}")
    lines.append("")
    feasible = int(np.sum(result.outcome.feasible()))
    lines += ["[search]",
              f"{'seed':<18} = {settings.seed}",
              f"{'evaluations':<18} = {result.evaluations}",
              f"{'meeting_targets':<18} = {feasible}",
              ""]
    lines.append("[binding]")
    for name, reason in result.binding.items():
        lines.append(f"{toml_value(name):<26} = {toml_value(reason)}")
    lines.append("")
    for corner in result.corners:
        lines.append(f"[predicted.{corner.name}]")
        for key, value in result.figures[corner.name].items():
            lines.append(f"{key:<24} = {toml_value(float(value))}")
        lines.append("")
    # read back under a scratch name first, so a file the reader refuses is never left at path
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(path).with_name(Path(path).name + f".{os.getpid()}.partial")
    try:
        scratch.write_text("\n".join(lines).rstrip() + "\n")
        read_sizes(scratch)
        scratch.replace(path)
    finally:
        scratch.unlink(missing_ok=True)
    return path


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(result):
    outcome = result.outcome
    points = outcome.points
    feasible = outcome.feasible()
    lines = [f"size: {result.evaluations} points evaluated, {int(np.sum(feasible))} meeting every target, "
             f"{result.seconds:.1f} s wall, {result.cpu_seconds:.1f} s CPU, {result.ngspice_runs} ngspice runs",
             ""]
    names = [row.name for row in result.rows]
    if result.design.crossings:
        def places(name):
            found = sorted(result.failure_places.get(name, {}).items(), key=lambda item: -item[1])
            return " (" + ", ".join(f"{corner} {count}" for corner, count in found) + ")" if found else ""

        failing = [f"{name} {count}{places(name)}" for name, count in result.crossing_failures.items() if count]
        lines += [f"{result.crossed} points met every target at the corners of the limits and were judged at the "
                  f"crossings; of them, the rows each missed there: {', '.join(failing) or 'none'}",
                  "a point that misses a target at the corners is ranked by the corners alone", ""]

    if result.chosen is not None:
        corners = [corner.name for corner in result.corners]
        width = max(10, max(len(corner) for corner in corners) + 2)
        lines.append(f"{'row':<24}{'limit':>10}{'target':>10}" + "".join(f"{corner:>{width}}" for corner in corners)
                     + "  margin, worst")
        for row, mask in zip(result.rows, judged(result.rows, result.corners, result.design)):
            values = [result.figures[corner][row.figure] for corner in corners]
            kept = [value for value, judge in zip(values, mask) if judge]
            worst = worst_corner(kept, row.sense)
            value = kept[worst]
            margin = value - row.limit if row.sense == "min" else row.limit - value
            kind = "stretch" if row.stretch else "rule" if row.rule else ""
            cells = "".join(f"{v:>{width}.4g}" if judge else f"{'(' + format(v, '.4g') + ')':>{width}}"
                            for v, judge in zip(values, mask))
            at = [corner for corner, judge in zip(corners, mask) if judge][worst]
            lines.append(f"{row.name:<24}{row.limit:>10.4g}{row.target:>10.4g}{cells}  {margin:+.4g} {at} {kind}")
        if result.design.crossings:
            lines.append("in parentheses, not judged at that crossing; the crossings judge "
                         + ", ".join(result.design.crossing_rows) + ", and leave out:")
            for name, given in result.design.unjudged.items():
                for row, reason in given.items():
                    lines.append(f"  {row} at {name}: {reason}")
        if result.unmodelled:
            lines.append("not modelled by the sizing: " + ", ".join(result.unmodelled))
        lines += ["", "sizes and the rows that bind them at the next value of less area:"]
        chosen = points.indices[result.chosen]
        for dimension, index in zip(result.design.dimensions, chosen):
            lines.append(f"  {dimension.name:<24} {dimension.values[index]:<8g} {result.binding[dimension.name]}")
        for group in ("xstage", "source"):
            lines.append(f"  {group + '.w_z':<24} {result.sizes[group]['w_z']:<8g} trimmed for the Z swing")
        for group, reason in result.design.reasons.items():
            lines.append(f"  {group:<24} {'choice':<8} {reason}")
        first = corners[0]
        lines += ["", f"inversion levels at {first}, gm/ID in 1/V:"]
        for name, group in ddcc_model.INVERSION.items():
            lines.append(f"  {group:<10} {name:<5} {result.figures[first][f'gm_id_{name}']:6.1f}")
        lines.append(f"  {'input':<10} {'M1':<5} {result.figures[first]['gmb_id_M1']:6.1f} gmb/ID")
    else:
        lines.append("no evaluated point meets every target, and no sizes file is written")
        alone = outcome.best_alone()
        lines += ["", "each row's best figure alone (worst corner):"]
        for row in result.rows:
            if not row.gating:
                continue
            value, at_target, at_limit = alone[row.name]
            verdict = "meets its target" if at_target else "meets its limit only" if at_limit else "out of reach"
            lines.append(f"  {row.name:<24} {value:>10.4g}  target {row.target:<8.4g} limit {row.limit:<8.4g} "
                         f"{verdict}")
        for subset in outcome.conflicts():
            lines.append("no evaluated point meets these rows together: " + ", ".join(subset))
        nearest = outcome.nearest()
        short = [f"{row.name} {points.values[nearest, index]:.4g}" for index, row in enumerate(result.rows)
                 if row.gating and not row.met(points.values[nearest, index])]
        lines += ["", "nearest point: " + result.point_text(nearest), "  short of " + "; ".join(short)]
        for name in outcome.out_of_reach():
            lines.append(f"out of reach: {name}, best seen {alone[name][0]:.4g}")

    # frontiers over the points that meet every target, or over every point when none does,
    # thinned to at most FRONTIER points evenly along it, both ends kept
    among = feasible if np.any(feasible) else np.ones(len(points), dtype=bool)
    which = "points meeting every target" if np.any(feasible) else "every point"
    for x, y, x_low, y_low, title, unit_x, unit_y in (
            ("supply_current", "follower_bandwidth", True, False, "bandwidth against supply current", "nA", "Hz"),
            ("area", "offset", True, True, "offset against area", "um2", "mV")):
        xs = points.area if x == "area" else points.values[:, names.index(x)] if x in names else None
        ys = points.values[:, names.index(y)] if y in names else None
        if xs is None or ys is None:
            continue
        front = search.frontier(np.where(among, xs, np.nan), ys, x_low, y_low)
        if len(front) > FRONTIER:
            front = [front[round(index * (len(front) - 1) / (FRONTIER - 1))] for index in range(FRONTIER)]
        lines += ["", f"frontier, {title} (worst corner, {which}):"]
        for position in front:
            lines.append(f"  {xs[position]:>10.1f} {unit_x:<4} {ys[position]:>8.4g} {unit_y:<3} "
                         + ("meets every target  " if feasible[position] else "") + result.point_text(position))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Cut of the x stage
# ------------------------------------------------------------------------------

PATCH_HEAD = """Deliberate test bug: cuts the x stage in the sizing output to
{cut}, the cut that mikbody cut names, so M15, and M16 with it,
drive X with a lower loop gain. The voltage gain error must then fail; the
tables predict {error:.2f} % at tt.

"""


@dataclass
class Cut:
    w: float
    nf: int
    l: float
    error: float
    margin: float

    @property
    def gate_area(self):
        return self.w * self.nf * self.l

    def text(self):
        return f"{self.w * self.nf:g}/{self.l:g} in {self.nf} finger{'s' if self.nf > 1 else ''}"


def least_cut(cuts):
    # the cut that keeps the most gate area, the first of equals
    if not cuts:
        raise SizeError("no cut to pick the least of")
    return max(cuts, key=lambda cut: cut.gate_area)


def x_stage_cuts(sizes_path, limits_path, folder, kit_name=None, corner_name="tt"):
    """Voltage gain error and saturation margin of every cut of the x stage within the tables' bins."""
    sizes = read_sizes(sizes_path)
    corners = [corner for corner in kits.read_corners(limits_path) if corner.name == corner_name]
    if not corners:
        raise SizeError(f"{limits_path} has no corner {corner_name}")
    try:
        models = predict.load_models(kits.kit_path(kit_name), corners[0], folder)
    except tables.TableError as error:
        raise SizeError(str(error)) from None
    stage = sizes["xstage"]
    ratio = stage["w_z"] / stage["w"]
    cuts = []
    for width in [value for value in tables.WIDTHS if value <= stage["w"]]:
        for fingers in range(1, int(stage["nf"]) + 1):
            for length in [value for value in tables.GRIDS["nfet"].lengths if value <= stage["l"]]:
                if (width, fingers, length) == (stage["w"], stage["nf"], stage["l"]):
                    continue
                trial = {group: dict(values) for group, values in sizes.items() if isinstance(values, dict)}
                trial["xstage"].update(w=width, w_z=round(width * ratio, 2), nf=fingers, l=length)
                try:
                    figures, _, _ = predict.corner_figures(models, ddcc.core(trial))
                except (predict.PredictError, tables.TableError, ValueError):
                    continue
                cuts.append(Cut(width, fingers, length, figures["voltage_gain_error"], figures["saturation_margin"]))
    return sizes, cuts


def row_limit(limits_path, name, sense="max"):
    for row in read_toml(limits_path, "limits file").get("spec", []):
        if isinstance(row, dict) and row.get("name") == name and sense in row:
            return number(row[sense], f"row {name} {sense}")
    raise SizeError(f"{limits_path} has no row {name} with a {sense}")


def cut_bounds(design, limit):
    """How far past the limit a planted cut lies, as a factor of it, and the fewest
    fingers of the x stage, both from the design file.

    The cut lies past the limit by the voltage gain error's guard band, so that
    the tables' tolerance against ngspice cannot hide the fault; the layout
    draws no stage of fewer fingers than the range of xstage.nf starts at.
    """
    if "voltage_gain_error" not in design.guards:
        raise SizeError("the design file has no target of voltage_gain_error to set the cut's margin from")
    band = limit - target_of(limit, "max", design.guards["voltage_gain_error"])
    counts = [dimension.values for dimension in design.dimensions if dimension.name == "xstage.nf"]
    fewest = min(counts[0]) if counts else design.choices.get("xstage.nf")
    if fewest is None:
        raise SizeError("the design file gives xstage.nf neither a range nor a choice")
    return (limit + band) / limit, int(fewest)


def choose_cut(cuts, limit, stage=None, beyond=1.0, fewest=1):
    """The least cut past limit x beyond with every device saturated, None without one.

    With the stage given, the cut keeps its length and at least the fewest
    fingers that the layout draws.
    """
    failing = [cut for cut in cuts if cut.error > limit * beyond and cut.margin >= 0]
    if stage is not None:
        failing = [cut for cut in failing if cut.l == stage["l"] and fewest <= cut.nf <= stage["nf"]]
    return least_cut(failing) if failing else None


def cut_patch(sizes_path, cut, ratio):
    import difflib
    text = Path(sizes_path).read_text()
    lines = text.splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.split("#")[0].strip() == "[xstage]"]
    if not starts:
        raise SizeError(f"{sizes_path} has no [xstage] group")
    start = starts[0]
    changed = list(lines)
    values = {"w": cut.w, "w_z": round(cut.w * ratio, 2), "l": cut.l, "nf": cut.nf}
    for index in range(start + 1, len(lines)):
        key = lines[index].split("=")[0].strip()
        if not lines[index].strip():
            break
        if key in values:
            changed[index] = f"{key:<10} = {toml_value(values[key])}\n"
    name = Path(sizes_path).as_posix()
    diff = difflib.unified_diff(lines, changed, f"a/{name}", f"b/{name}")
    return PATCH_HEAD.format(cut=cut.text(), error=cut.error) + "".join(diff)
