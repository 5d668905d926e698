# ==============================================================================
# size.py    Sizes of the conveyor from its limits and the tables
# ==============================================================================

import hashlib
import json
import math
import os
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from mikbody import ddcc, equations as eq, kit as kits, predict, tables
from mikbody.sizes import GROUPS, SizesError, read_sizes

ORIGIN = "mikbody size"
COMMAND = "python3 -m mikbody size"
Z_SWING = (0.15, 0.35)
Y_STEP = 0.05
TRIM_STEP = 0.01
TRIM_SOURCE = "tt"

# devices whose inversion level the report gives, one of each group
INVERSION = {"M1": "input", "M5": "replica", "M9": "load", "M15": "xstage", "M17": "source"}

# Rows the sizing models: row name -> (tool figure, sense of the limit)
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

# Rules of design/ddcc.toml -> (tool figure, sense)
RULES = {
    "vg_loop_db":        ("vg_loop_db", "min"),
    "vgp_loop_db":       ("vgp_loop_db", "min"),
    "loop_phase_deg":    ("loop_phase_deg", "min"),
    "mirror_balance_mv": ("mirror_balance", "max"),
    "x_source_na":       ("x_source", "min"),
    "bulk_shift_mv":     ("bulk_shift", "max"),
}


class SizeError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    sense: str
    limit: float
    target: float
    unit: str = ""
    stretch: bool = False
    rule: bool = False

    def met(self, value, bound=None):
        bound = self.target if bound is None else bound
        return value <= bound if self.sense == "max" else value >= bound

    def shortfall(self, value):
        # how far past the target, as a fraction of it
        excess = value - self.target if self.sense == "max" else self.target - value
        return max(excess, 0.0) / max(abs(self.target), 1e-12)


@dataclass
class Design:
    ladders: dict
    order: list
    fixed: dict
    follow: dict
    codes: list
    passes: int
    targets: dict
    rules: dict
    start: dict = field(default_factory=dict)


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


def coordinate(name, where):
    group, _, key = name.partition(".")
    if group not in GROUPS or key not in GROUPS[group]:
        raise SizeError(f"{where}: {name!r} is not a size of the sizes file")
    return group, key


def read_design(path):
    data = read_toml(path, "design file")
    try:
        search, ladders = data["search"], data["ladder"]
        order, codes, passes = search["order"], search["codes"], search["passes"]
        fixed, follow = data.get("fixed", {}), data.get("follow", {})
        targets, rules, start = data["targets"], data.get("rules", {}), data.get("start", {})
    except (KeyError, TypeError) as error:
        raise SizeError(f"design file {path}: missing {error}") from None

    checked = {}
    for name, values in ladders.items():
        group, key = coordinate(name, f"{path} [ladder]")
        if not isinstance(values, list) or not values:
            raise SizeError(f"{path} [ladder] {name} must be a list of values")
        values = [number(value, f"{path} [ladder] {name}") for value in values]
        if any(value <= 0 for value in values) or len(set(values)) != len(values):
            raise SizeError(f"{path} [ladder] {name} must hold distinct positive values")
        if key == "nf" and any(value != int(value) for value in values):
            raise SizeError(f"{path} [ladder] {name} must hold whole finger counts")
        if key in ("w",) and any(predict.grid_width(value) is None for value in values):
            raise SizeError(f"{path} [ladder] {name}: a finger width off the tables' widths {tables.WIDTHS}")
        checked[name] = sorted(values)
    if sorted(order) != sorted(checked):
        raise SizeError(f"{path}: [search] order must name every ladder once")
    for name, source in follow.items():
        coordinate(name, f"{path} [follow]")
        if source not in checked:
            raise SizeError(f"{path} [follow] {name} follows {source!r}, which is no ladder")
    for group, values in fixed.items():
        if group not in GROUPS or not isinstance(values, dict):
            raise SizeError(f"{path} [fixed]: unknown group {group!r}")
        for key, value in values.items():
            coordinate(f"{group}.{key}", f"{path} [fixed]")
            number(value, f"{path} [fixed] {group}.{key}")
    if not isinstance(codes, list) or not codes or 16 not in codes:
        raise SizeError(f"{path} [search] codes must be a list that holds code 16")
    for name, value in list(targets.items()) + list(rules.items()):
        number(value, f"{path} target {name}")
    unknown = sorted(set(rules) - set(RULES))
    if unknown:
        raise SizeError(f"{path} [rules]: unknown rules {unknown}")
    unknown = sorted(set(targets) - set(MODELLED))
    if unknown:
        raise SizeError(f"{path} [targets]: no model for {unknown}")

    if start and sorted(start) != sorted(checked):
        raise SizeError(f"{path}: [start] must give every ladder a value")
    for name, value in start.items():
        if value not in checked[name]:
            raise SizeError(f"{path}: [start] {name} = {value!r} is not on its ladder")
    design = Design(checked, list(order), fixed, follow, [int(code) for code in codes], int(passes),
                    targets, rules, dict(start))
    missing = [f"{group}.{key}" for group, keys in GROUPS.items() for key in keys
               if key != "w_z" and f"{group}.{key}" not in checked and f"{group}.{key}" not in follow
               and key not in fixed.get(group, {})]
    if missing:
        raise SizeError(f"{path}: no ladder, fixed value or follow rule for {missing}")
    return design


def read_rows(limits_path, config_path, design):
    sources = [read_toml(limits_path, "limits file")]
    if config_path:
        sources.append(read_toml(config_path, "configuration"))
    rows, unmodelled = [], []
    for source in sources:
        entries = source.get("spec", [])
        if not isinstance(entries, list):
            raise SizeError(f"spec must be a list of [[spec]] tables in {limits_path}")
        for entry in entries:
            try:
                name = entry["name"]
                bounds = {sense: number(entry[sense], f"row {name} {sense}") for sense in ("min", "max")
                          if sense in entry}
            except (KeyError, TypeError) as error:
                raise SizeError(f"a [[spec]] row is malformed: {error!r}") from None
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
            target = design.targets.get(name)
            if target is None:
                if not stretch:
                    raise SizeError(f"binding row {name} has no target in the design file")
                target = limit
            row = Row(name, figure, sense, float(limit), float(target), entry.get("unit", ""), stretch)
            if not row.met(row.target, row.limit):
                raise SizeError(f"the target {target:g} of row {name} lies outside its limit {limit:g}")
            rows.append(row)
    for name, value in design.rules.items():
        figure, sense = RULES[name]
        rows.append(Row(name, figure, sense, float(value), float(value), rule=True))
    return rows, unmodelled


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def sizes_of(point, design):
    """Sizes file contents of a point, before the trims of the Z side."""
    sizes = {group: dict(values) for group, values in design.fixed.items()}
    for name, value in point.items():
        group, key = name.split(".")
        sizes.setdefault(group, {})[key] = int(value) if key == "nf" else float(value)
    for name, source in design.follow.items():
        group, key = name.split(".")
        sizes.setdefault(group, {})[key] = point[source]
    for group in ("xstage", "source"):
        sizes[group]["w_z"] = sizes[group]["w"]
    return sizes


def area(sizes):
    # gate, plate and resistor body area of the device list
    total = 0.0
    for device in ddcc.core(sizes).devices:
        params = device.params
        if device.kind.startswith("res_"):
            total += params["L"] * 0.35
        else:
            total += params["W"] * params["L"]
    return total


def smallest_area(candidates):
    # (area, key) pairs; the least area, the first of equals
    if not candidates:
        raise SizeError("no candidates to pick the least area of")
    return min(candidates, key=lambda candidate: candidate[0])


def worst(values, sense):
    # corner of the worst value against a max or a min, the first of equals
    if not values:
        raise SizeError("no corners to pick the worst of")
    return predict.largest(values) if sense == "max" else predict.smallest(values)


# ------------------------------------------------------------------------------
# Figures of a point
# ------------------------------------------------------------------------------

class Evaluator:
    def __init__(self, kit_path, corners, folder, codes):
        self.corners = corners
        self.codes = codes
        self.models = {corner.name: predict.load_models(kit_path, corner, folder) for corner in corners}

    def trim(self, sizes):
        # The Z side is drawn wider by the ratio that centres the current gain,
        # finite loop gain included, over the Z swing, from the copy's gm at both ends
        models = self.models.get(TRIM_SOURCE) or next(iter(self.models.values()))
        trimmed = {group: dict(values) for group, values in sizes.items()}
        for group in ("xstage", "source"):
            trimmed[group]["w_z"] = trimmed[group]["w"]
        cell = ddcc.core(trimmed)
        bias = predict.Bias(models, predict.transistors(cell))
        resistor, c_input, c_miller = predict.passive_values(cell, models.passives)
        op = predict.operating_point(bias, resistor, predict.bias_current(predict.CODE))
        loop_gain = predict.dc_transfer(predict.loop_parameters(op, resistor, c_input, c_miller), resistor)["loop_gain"]
        v_gn, gm15 = op.nodes["GN"], op.devices["M15"]["gm"]
        ends = [eq.current_transfer(bias.value("gm", "M16", v_gn, vds), gm15, loop_gain) for vds in Z_SWING]
        ratio = 2.0 / sum(ends)
        for group in ("xstage", "source"):
            width = trimmed[group]["w"]
            trimmed[group]["w_z"] = round(round(width * ratio / TRIM_STEP) * TRIM_STEP, 6)
        return trimmed

    def corner(self, sizes, corner):
        models = self.models[corner.name]
        cell = ddcc.core(sizes)
        points = {}
        figures, extras, op = predict.corner_figures(models, cell, points)
        devices = predict.transistors(cell)
        bias = predict.Bias(models, devices)
        resistor, c_input, c_miller = predict.passive_values(cell, models.passives)

        # every code: peaking, the saturation margin and the bias loops
        peaking, margins, loops = {}, {}, {}
        for code in self.codes:
            point = points.get(code) or predict.operating_point(bias, resistor, predict.bias_current(code))
            loop = predict.loop_parameters(point, resistor, c_input, c_miller)
            _, peaking[code] = eq.closed_loop_figures(loop)
            loops[code] = predict.bias_loops(point)
            margins[code] = min(eq.saturation_margin(value, corner.temp)
                                for value in predict.saturation_nodes(point).values()) * 1e3

        # current gain with Z at both ends of its swing
        v_gn = op.nodes["GN"]
        gm15 = op.devices["M15"]["gm"]
        z_errors = [100 * abs(1 - eq.current_transfer(bias.value("gm", "M16", v_gn, vz), gm15,
                                                      extras["loop_gain_dc"])) for vz in Z_SWING]

        # R4 and R2 carry X - Y2 across two R_L, and X moves against Y2, so a
        # step of Y2 puts twice the step across them
        result = dict(figures)
        result.update({
            "supply_with_reference": figures["supply_current"] + predict.IREF * 1e9,
            "follower_peaking_codes": max(peaking.values()),
            "saturation_margin": min(margins.values()),
            "offset": max(abs(figures["offset_low"]), abs(figures["offset_high"])),
            "z_compliance": max(z_errors),
            "y_input_current": 2 * Y_STEP / (2 * resistor) * 1e9,
            "mirror_balance": abs(op.nodes["GN"] - op.nodes["DB"]) * 1e3,
            "vg_loop_db": min(figures["vg_loop_db"] for figures in loops.values()),
            "vgp_loop_db": min(figures["vgp_loop_db"] for figures in loops.values()),
            "loop_phase_deg": min(min(figures["vg_phase_deg"], figures["vgp_phase_deg"]) for figures in loops.values()),
            "x_source": op.currents["M17"] * 1e9,
            "bulk_shift": max(abs(figures["bulk_shift_a"]), abs(figures["bulk_shift_b"])),
            "area": area(sizes),
            "loop_gain_dc": extras["loop_gain_dc"],
            **{f"gm_id_{name}": op.devices[name]["gm"] / op.devices[name]["id"] for name in INVERSION},
            "gmb_id_M1": op.devices["M1"]["gmbs"] / op.devices["M1"]["id"],
            "thermal_noise_uvrms": extras["thermal_noise_uvrms"],
        })
        return result

    def evaluate(self, sizes):
        # trimmed sizes and the figures at every corner, or the reason none exist
        try:
            trimmed = self.trim(sizes)
            return trimmed, {corner.name: self.corner(trimmed, corner) for corner in self.corners}, None
        except (predict.PredictError, tables.TableError, ValueError) as error:
            return sizes, None, str(error)


_worker = None


def _start(kit_path, corners, folder, codes):
    global _worker
    _worker = Evaluator(kit_path, corners, folder, codes)


def _evaluate(sizes):
    return _worker.evaluate(sizes)


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

@dataclass
class Candidate:
    point: dict
    sizes: dict
    figures: dict | None
    failure: str | None
    area: float


@dataclass
class Result:
    best: Candidate
    rows: list
    unmodelled: list
    binding: dict
    evaluated: list
    passes: int
    evaluations: int
    seconds: float = 0.0
    ngspice_runs: int = 0
    outcomes: list = field(default_factory=list)

    def worst(self, row, candidate=None):
        figures = (candidate or self.best).figures
        values = {corner: figures[corner][row.figure] for corner in figures}
        corner = worst(values, row.sense)
        return corner, values[corner]

    def out_of_reach(self):
        # binding rows that no point the search saw meets at every corner
        missed = []
        for row in self.rows:
            if row.stretch or row.rule:
                continue
            _, value = self.worst(row)
            if not row.met(value, row.limit):
                best = best_figure(row, self.evaluated)
                missed.append((row, value, best))
        return missed


def violations(candidate, rows):
    # shortfall of every row that gates, at its worst corner; a failed point is worst
    if candidate.figures is None:
        return math.inf, ["no operating point: " + candidate.failure]
    total, failed = 0.0, []
    for row in rows:
        if row.stretch:
            continue
        values = {corner: figures[row.figure] for corner, figures in candidate.figures.items()}
        corner = worst(values, row.sense)
        if not row.met(values[corner]):
            total += row.shortfall(values[corner])
            failed.append(f"{row.name} {values[corner]:.4g} at {corner}")
    return total, failed


def best_figure(row, evaluated):
    values = []
    for candidate in evaluated:
        if candidate.figures is None:
            continue
        corner_values = {corner: figures[row.figure] for corner, figures in candidate.figures.items()}
        values.append(corner_values[worst(corner_values, row.sense)])
    if not values:
        return None
    return min(values) if row.sense == "max" else max(values)


def choose(candidates, rows):
    # the least area that meets every target, else the least shortfall
    feasible = [(candidate.area, index) for index, candidate in enumerate(candidates)
                if violations(candidate, rows)[0] == 0.0]
    if feasible:
        return candidates[smallest_area(feasible)[1]]
    return candidates[min(range(len(candidates)), key=lambda index: violations(candidates[index], rows)[0])]


class Search:
    def __init__(self, design, rows, evaluate_many, build=None, measure=None, progress=None):
        self.progress = progress
        self.design = design
        self.rows = rows
        self.evaluate_many = evaluate_many
        self.build = build or (lambda point: sizes_of(point, design))
        self.measure = measure or area
        self.cache = {}
        self.outcomes = []

    def candidates(self, points):
        keys = [tuple(sorted(point.items())) for point in points]
        wanted = [(key, point) for key, point in zip(keys, points) if key not in self.cache]
        unique = list(dict(wanted).items())
        if unique:
            outcomes = self.evaluate_many([self.build(point) for _, point in unique])
            for (key, point), (sizes, figures, failure) in zip(unique, outcomes):
                self.cache[key] = Candidate(dict(point), sizes, figures, failure, self.measure(sizes))
        return [self.cache[key] for key in keys]

    def descend(self, point, phase, start=""):
        """Coordinate passes: the least shortfall first, then the least area that stays feasible."""
        design = self.design
        for passes in range(1, design.passes + 1):
            changed = False
            for name in design.order:
                points = [dict(point, **{name: value}) for value in design.ladders[name]]
                candidates = self.candidates(points)
                if phase == "feasible":
                    chosen = candidates[min(range(len(candidates)),
                                            key=lambda index: violations(candidates[index], self.rows)[0])]
                else:
                    chosen = choose(candidates, self.rows)
                if chosen.point[name] != point[name]:
                    point, changed = dict(chosen.point), True
                if self.progress:
                    _, failed = violations(chosen, self.rows)
                    print(f"size: from {start}, {phase} pass {passes} {name} = {point[name]:g}, {chosen.area:.0f} um2, "
                          f"{len(self.cache)} points" + (f", short of {'; '.join(failed)}" if failed else ""),
                          file=self.progress, flush=True)
                if phase == "feasible" and violations(chosen, self.rows)[0] == 0.0:
                    return point, passes
            if not changed:
                break
        return point, passes

    def run(self):
        # from each start to a point that meets every target, then down in area
        # without leaving the targets; the least area of the starts that got there
        finals, total = [], 0
        for name, start in self.starts():
            point, first = self.descend(dict(start), "feasible", name)
            if violations(self.candidates([point])[0], self.rows)[0] == 0.0:
                point, second = self.descend(point, "area", name)
                first += second
            total += first
            final = self.candidates([point])[0]
            self.outcomes.append((name, final))
            finals.append(final)
        feasible = [(candidate.area, index) for index, candidate in enumerate(finals)
                    if violations(candidate, self.rows)[0] == 0.0]
        if feasible:
            return finals[smallest_area(feasible)[1]], total
        return finals[min(range(len(finals)), key=lambda index: violations(finals[index], self.rows)[0])], total

    def starts(self):
        middle = {name: values[len(values) // 2] for name, values in self.design.ladders.items()}
        yield "the middle of the ladders", middle
        if self.design.start:
            yield "the start of the design file", self.design.start

    def binding(self, best):
        # the rows that stop each size at its next value of less area
        found = {}
        for name in self.design.order:
            ladder = self.design.ladders[name]
            smaller = [candidate for candidate in self.candidates([dict(best.point, **{name: value})
                                                                   for value in ladder])
                       if candidate.area < best.area]
            if not smaller:
                found[name] = "the end of its ladder"
                continue
            nearest = max(smaller, key=lambda candidate: candidate.area)
            total, failed = violations(nearest, self.rows)
            found[name] = ", ".join(failed) if failed else "none: a smaller value meets every target"
        return found


def frontier(evaluated, x, y, x_better, y_better):
    """Points that no other point beats on both figures, worst corner each."""
    points = []
    for candidate in evaluated:
        if candidate.figures is None:
            continue
        values_x = [figures[x] if x != "area" else candidate.area for figures in candidate.figures.values()]
        values_y = [figures[y] for figures in candidate.figures.values()]
        worst_x = max(values_x) if x_better == "low" else min(values_x)
        worst_y = max(values_y) if y_better == "low" else min(values_y)
        points.append((worst_x, worst_y, candidate))

    def beats(first, second):
        better_x = first[0] <= second[0] if x_better == "low" else first[0] >= second[0]
        better_y = first[1] <= second[1] if y_better == "low" else first[1] >= second[1]
        return better_x and better_y and (first[0], first[1]) != (second[0], second[1])

    front = [point for point in points if not any(beats(other, point) for other in points)]
    return sorted(front, key=lambda point: point[0])


# ------------------------------------------------------------------------------
# Command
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


def size(limits_path="signoff/ddcc.limits.toml", config_path="signoff/ddcc.toml", design_path="design/ddcc.toml",
         folder="build/tables", out="design/ddcc.sizes.toml", kit_name=None, jobs=None, sweep=True,
         progress=None):
    started = time.monotonic()
    design = read_design(design_path)
    rows, unmodelled = read_rows(limits_path, config_path, design)
    kit_path = kits.kit_path(kit_name)
    corners = kits.read_corners(limits_path)

    # tables, swept where the cache lacks them
    runs = 0
    if sweep:
        grids = tables.GRIDS
        missing = [(device, corner) for device in ("pfet", "nfet") for corner in corners
                   if not tables.table_path(folder, kit_path, corner, device, grids[device]).is_file()]
        runs += sum(len(grids[device].lengths) for device, _ in missing)
        tables.sweep(kit_path, corners, folder, jobs=jobs)
        runs += len(tables.sweep_passives(kit_path, corners, folder))
    try:
        for corner in corners:
            predict.load_models(kit_path, corner, folder)
    except tables.TableError as error:
        raise SizeError(str(error)) from None

    jobs = jobs or min(2, len(os.sched_getaffinity(0)))
    if jobs > 1:
        pool = ProcessPoolExecutor(max_workers=jobs, initializer=_start,
                                   initargs=(kit_path, corners, folder, design.codes))
        evaluate_many = lambda many: list(pool.map(_evaluate, many))
    else:
        evaluator = Evaluator(kit_path, corners, folder, design.codes)
        pool = None
        evaluate_many = lambda many: [evaluator.evaluate(sizes) for sizes in many]
    try:
        search = Search(design, rows, evaluate_many, progress=progress)
        best, passes = search.run()
        binding = search.binding(best)
    finally:
        if pool:
            pool.shutdown()
    if best.figures is None:
        raise SizeError(f"no point of the ladders has an operating point: {best.failure}")

    result = Result(best, rows, unmodelled, binding, list(search.cache.values()), passes, len(search.cache),
                    time.monotonic() - started, runs, search.outcomes)
    # sizes that miss a binding row are reported, never written
    inputs = {"limits": limits_path, "configuration": config_path, "design": design_path}
    if out and not result.out_of_reach():
        write_sizes(result, out, inputs, corners)
    return result


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        text = f"{value:.6g}"
        if "e" in text:
            return f"{value:.6e}"
        return text if "." in text or "inf" in text or "nan" in text else text + ".0"
    return '"' + str(value).replace("\\", "\\\\").replace('"', '\\"') + '"'


def write_sizes(result, path, inputs, corners):
    best = result.best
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
            lines.append(f"{key:<10} = {toml_value(best.sizes[group][key])}")
        lines.append("")

    lines += ["# ------------------------------------------------------------------------------",
              "# Inputs and predictions",
              "# ------------------------------------------------------------------------------", "",
              "[inputs]"]
    for name, source in inputs.items():
        found = digest(source, rows_only=name != "design") if source else ""
        lines.append(f"{name:<18} = {toml_value(str(source or ''))}")
        lines.append(f"{name + '_sha':<18} = {toml_value(found)}")
    lines.append(f"{'sizes_sha':<18} = {toml_value(sizes_digest(best.sizes))}")
    lines.append("")
    lines.append("[binding]")
    for name, reason in result.binding.items():
        lines.append(f"{toml_value(name):<26} = {toml_value(reason)}")
    lines.append("")
    lines.append("[out_of_reach]")
    for row, value, best_value in result.out_of_reach():
        shown = "none" if best_value is None else f"{best_value:.4g}"
        lines.append(f"{row.name:<24} = {toml_value(f'{value:.4g} {row.unit}, best seen {shown}')}")
    lines.append("")
    for corner in corners:
        lines.append(f"[predicted.{corner.name}]")
        for key, value in best.figures[corner.name].items():
            lines.append(f"{key:<24} = {toml_value(float(value))}")
        lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines).rstrip() + "\n")
    read_sizes(path)
    return path


def report(result):
    best = result.best
    corners = list(best.figures)
    lines = [f"size: {result.evaluations} points evaluated in {result.passes} passes, "
             f"{result.seconds:.1f} s, {result.ngspice_runs} ngspice runs", ""]

    for name, final in result.outcomes:
        _, failed = violations(final, result.rows)
        lines.append(f"from {name}: {final.area:.0f} um2, " + ("every target met" if not failed else
                                                               "short of " + "; ".join(failed)))
    lines.append("")
    lines.append(f"{'row':<24}{'limit':>10}{'target':>10}" + "".join(f"{corner:>10}" for corner in corners)
                 + "  margin")
    for row in result.rows:
        values = [best.figures[corner][row.figure] for corner in corners]
        corner, value = result.worst(row)
        margin = value - row.limit if row.sense == "min" else row.limit - value
        kind = "stretch" if row.stretch else "rule" if row.rule else ""
        lines.append(f"{row.name:<24}{row.limit:>10.4g}{row.target:>10.4g}"
                     + "".join(f"{v:>10.4g}" for v in values) + f"  {margin:+.4g} {kind}")
    if result.unmodelled:
        lines.append("not modelled by the sizing: " + ", ".join(result.unmodelled))

    lines += ["", "sizes and the rows that bind them:"]
    for name, reason in result.binding.items():
        lines.append(f"  {name:<24} {best.point[name]:<8g} {reason}")
    for group in ("xstage", "source"):
        lines.append(f"  {group + '.w_z':<24} {best.sizes[group]['w_z']:<8g} trimmed for the Z swing")

    first = corners[0]
    lines += ["", f"inversion levels at {first}, gm/ID in 1/V:"]
    for name, group in INVERSION.items():
        lines.append(f"  {group:<10} {name:<5} {best.figures[first][f'gm_id_{name}']:6.1f}")
    lines.append(f"  {'input':<10} {'M1':<5} {best.figures[first]['gmb_id_M1']:6.1f} gmb/ID")

    lines += ["", "frontier, offset against area (worst corner):"]
    for area_value, offset, candidate in frontier(result.evaluated, "area", "offset", "low", "low"):
        lines.append(f"  {area_value:>10.0f} um2  {offset:>7.2f} mV  " + describe(candidate))
    lines += ["", "frontier, bandwidth against supply current (worst corner):"]
    for current, bandwidth, candidate in frontier(result.evaluated, "supply_current", "follower_bandwidth",
                                                  "low", "high"):
        lines.append(f"  {current:>8.1f} nA  {bandwidth:>8.0f} Hz  " + describe(candidate))

    missed = result.out_of_reach()
    lines.append("")
    if missed:
        for row, value, best_value in missed:
            shown = "none" if best_value is None else f"{best_value:.4g}"
            lines.append(f"out of reach: {row.name} {value:.4g} {row.unit} against {row.limit:g}, "
                         f"best seen {shown}")
    else:
        lines.append("every binding row is met at its limit")
    return "\n".join(lines)


def describe(candidate):
    point = candidate.point
    parts = []
    for group in ("input", "replica", "load", "xstage", "source"):
        keys = [key for key in ("w", "l", "nf") if f"{group}.{key}" in point]
        if keys:
            parts.append(group + " " + "/".join(f"{point[f'{group}.{key}']:g}" for key in keys))
    for name in ("compensation.capacitor", "mibd.capacitor"):
        if name in point:
            parts.append(f"{name.split('.')[0]} {point[name]:g}")
    return ", ".join(parts)


# ------------------------------------------------------------------------------
# Cut of the x stage
# ------------------------------------------------------------------------------

PATCH_HEAD = """Deliberate test bug: cuts the finger width of the x stage in the sizing
output to {cut}, the cut that mikbody cut names, so M15, and M16 with it,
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


def choose_cut(cuts, limit, stage=None):
    # past the limit with every device saturated; with the stage given, a cut of
    # the finger width alone, because the layout stacks the loop devices on the
    # x stage's footprint, which fewer or shorter fingers leave too narrow
    failing = [cut for cut in cuts if cut.error > limit and cut.margin >= 0]
    if stage is not None:
        failing = [cut for cut in failing if cut.nf == stage["nf"] and cut.l == stage["l"]]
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
