# ==============================================================================
# altered.py    Altered specifications, their rows and table
# ==============================================================================

import copy
import math
import re
import statistics
import tomllib
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from mikbody import conditions as design_conditions
from mikbody.compare import NUMBER, CompareError, folder_name, read_run_log, show

SENSES = ("min", "max")
WORDS = {"min": "at least", "max": "at most"}
HEADER = re.compile(r"\s*\[")
POINT_LINE = re.compile(r"(\w+) (\w+)((?: \w+=\S+)*)( mismatch)?: (.+)")
SPREAD = re.compile(rf"({NUMBER})\.\.({NUMBER})\(sigma ({NUMBER})\)")


class AlteredError(ValueError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_toml(path, what):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise AlteredError(f"{what} {path} is missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AlteredError(f"{what} {path} cannot be read: {error}") from None


# ------------------------------------------------------------------------------
# Variant files
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Variant:
    name: str
    about: str
    conditions: dict
    limits: dict

    def changes(self):
        words = [f"{key} {show(value)} {design_conditions.KEYS[key][0]}".rstrip() for key, value in self.conditions.items()]
        for row, bounds in self.limits.items():
            if len(bounds) == 2:
                words.append(f"{row} {show(bounds['min'])} to {show(bounds['max'])}")
            else:
                words += [f"{row} {WORDS[sense]} {show(value)}" for sense, value in bounds.items()]
        return ", ".join(words)


def read_variant(path):
    path = Path(path)
    data = read_toml(path, "variant")
    unknown = sorted(set(data) - {"about", "conditions", "limits"})
    if unknown:
        raise AlteredError(f"{path}: unknown keys {unknown}")
    about = data.get("about")
    if not isinstance(about, str) or not about.strip():
        raise AlteredError(f"{path}: about must say what the variant changes")

    conditions = data.get("conditions", {})
    if not isinstance(conditions, dict):
        raise AlteredError(f"{path}: [conditions] must be a table")
    for key, value in conditions.items():
        if key not in design_conditions.KEYS:
            raise AlteredError(f"{path}: [conditions] {key} is not a condition of the design file")
        if not is_number(value):
            raise AlteredError(f"{path}: [conditions] {key} must be a number, not {value!r}")

    limits = data.get("limits", {})
    if not isinstance(limits, dict):
        raise AlteredError(f"{path}: [limits] must hold a table for each row")
    for row, bounds in limits.items():
        if not isinstance(bounds, dict) or not bounds or set(bounds) - set(SENSES):
            raise AlteredError(f"{path}: [limits.{row}] holds min, max or both, not {bounds!r}")
        for sense, value in bounds.items():
            if not is_number(value):
                raise AlteredError(f"{path}: [limits.{row}] {sense} must be a number, not {value!r}")

    if not conditions and not limits:
        raise AlteredError(f"{path}: changes neither a condition nor a limit")
    return Variant(path.stem, about.strip(), dict(conditions), {row: dict(bounds) for row, bounds in limits.items()})


# ------------------------------------------------------------------------------
# Altered limits and design file
# ------------------------------------------------------------------------------

def toml_number(value):
    return str(value) if isinstance(value, int) else repr(float(value))


def sections(lines):
    """(header, first line, end) of every table of a TOML text."""
    headers = [index for index, line in enumerate(lines) if HEADER.match(line)]
    ends = headers[1:] + [len(lines)]
    return [(lines[start].split("#")[0].strip(), start, end) for start, end in zip(headers, ends)]


def set_value(lines, start, end, key, value):
    """Sets key in lines[start:end], keeping the alignment; False when the key is not there."""
    pattern = re.compile(rf"(\s*{re.escape(key)}\s*=\s*)([^#\s]+)(.*)")
    for index in range(start, end):
        match = pattern.fullmatch(lines[index])
        if not match:
            continue
        old, new, rest = match[2], toml_number(value), match[3]
        if rest.strip():
            # a trailing comment stays in its column while the spaces allow
            spaces = len(rest) - len(rest.lstrip())
            rest = " " * max(1, spaces + len(old) - len(new)) + rest.lstrip()
        lines[index] = match[1] + new + rest
        return True
    return False


def altered_limits(text, changes, source="limits"):
    """The limits text with the min and max of the named rows replaced."""
    lines = text.split("\n")
    rows = {}
    for header, start, end in sections(lines):
        if header != "[[spec]]":
            continue
        for index in range(start + 1, end):
            match = re.match(r'\s*name\s*=\s*"([^"]*)"', lines[index])
            if match:
                rows[match[1]] = (start, end)
                break

    inserts = []
    for row, bounds in changes.items():
        if row not in rows:
            raise AlteredError(f"{source} has no row {row}")
        start, end = rows[row]
        for sense, value in bounds.items():
            if set_value(lines, start + 1, end, sense, value):
                continue
            # a bound the row lacks goes below its figure, aligned as that
            for index in range(start + 1, end):
                match = re.match(r"(\s*)figure(\s*)=(\s*)", lines[index])
                if match:
                    width = len("figure") + len(match[2])
                    inserts.append((index + 1, f"{match[1]}{sense:<{width}}={match[3]}{toml_number(value)}"))
                    break
            else:
                raise AlteredError(f"{source}: the row {row} has no figure line")
    for index, line in sorted(inserts, reverse=True):
        lines.insert(index, line)
    altered = "\n".join(lines)

    # nothing else may change
    expected = tomllib.loads(text)
    for entry in expected.get("spec", []):
        entry.update(changes.get(entry.get("name"), {}))
    if tomllib.loads(altered) != expected:
        raise AlteredError(f"{source}: the altered limits differ from the change in more than the rows named")
    return altered


def altered_design(text, changes, source="design file"):
    """The design text with the keys of [conditions] replaced."""
    lines = text.split("\n")
    found = [(start, end) for header, start, end in sections(lines) if header == "[conditions]"]
    if len(found) != 1:
        raise AlteredError(f"{source} needs one [conditions] table, has {len(found)}")
    start, end = found[0]
    for key, value in changes.items():
        if not set_value(lines, start + 1, end, key, value):
            raise AlteredError(f"{source}: [conditions] has no {key}")
    altered = "\n".join(lines)

    expected = copy.deepcopy(tomllib.loads(text))
    expected["conditions"].update(changes)
    data = tomllib.loads(altered)
    if data != expected:
        raise AlteredError(f"{source}: the altered design differs from the change in more than [conditions]")
    try:
        design_conditions.parse(data["conditions"], source)
    except design_conditions.ConditionsError as error:
        raise AlteredError(str(error)) from None
    return altered


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    minimum: float
    maximum: float
    unit: str
    stretch: bool
    points: tuple       # each a tuple of (name, value) pairs, sorted by name
    samples: int
    statistic: str
    corners: tuple

    def within(self, value):
        return ((self.minimum is None or value >= self.minimum)
                and (self.maximum is None or value <= self.maximum))

    def margin(self, value):
        # distance inside the nearest bound, negative outside
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        return min(margins)

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{show(self.minimum)} to {show(self.maximum)}"
        if self.minimum is not None:
            return f"at least {show(self.minimum)}"
        return f"at most {show(self.maximum)}"


@dataclass
class Rows:
    rows: list
    unrun: list         # names of rows whose bench the configuration lacks
    corners: list
    benches: list


def at_points(at, where):
    if not isinstance(at, dict):
        raise AlteredError(f"{where}: at must be a table")
    names = sorted(at)
    lists = []
    for name in names:
        values = at[name] if isinstance(at[name], list) else [at[name]]
        if not values or not all(is_number(value) for value in values):
            raise AlteredError(f"{where}: at {name} must be numbers")
        lists.append([float(value) for value in values])
    return tuple(tuple(zip([name.lower() for name in names], combination)) for combination in product(*lists))


def read_rows(limits_path, config_path):
    """The rows of the limits and the own rows of the configuration, limits first."""
    limits = read_toml(limits_path, "limits file")
    config = read_toml(config_path, "configuration")
    corners = [corner for table in (limits, config) for corner in table.get("corner", [])]
    if not corners:
        raise AlteredError(f"{limits_path} has no corner")
    names = [corner["name"] for corner in corners]
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    benches = [bench["name"] for bench in config.get("bench", [])]

    rows, unrun = [], []
    for path, table in ((limits_path, limits), (config_path, config)):
        for entry in table.get("spec", []):
            name = entry.get("name")
            where = f"{path}: row {name}"
            bench, dot, figure = str(entry.get("figure", "")).partition(".")
            if not name or not dot:
                raise AlteredError(f"{path}: a row lacks a name or a BENCH.FIGURE figure")
            if bench not in benches:
                unrun.append(name)
                continue
            bounds = {sense: entry.get(sense) for sense in SENSES}
            if all(value is None for value in bounds.values()):
                raise AlteredError(f"{where} has no min or max")
            for sense, value in bounds.items():
                if value is not None and not is_number(value):
                    raise AlteredError(f"{where}: {sense} must be a number, not {value!r}")
            samples = entry.get("samples", 0)
            default = typical[:1] if samples else names
            rows.append(Row(name, bench, figure.lower(),
                            None if bounds["min"] is None else float(bounds["min"]),
                            None if bounds["max"] is None else float(bounds["max"]),
                            entry.get("unit", ""), bool(entry.get("stretch", False)),
                            at_points(entry.get("at", {}), where), samples,
                            entry.get("statistic", "worst"), tuple(entry.get("corners", default))))
    listed = [row.name for row in rows] + unrun
    twice = sorted({name for name in listed if listed.count(name) > 1})
    if twice:
        raise AlteredError(f"rows {twice} are given more than once in {limits_path} and {config_path}")
    return Rows(rows, unrun, names, benches)


# ------------------------------------------------------------------------------
# Printed figures
# ------------------------------------------------------------------------------

@dataclass
class Figures:
    values: dict = field(default_factory=dict)      # (bench, corner, at) -> {figure: value}
    spreads: dict = field(default_factory=dict)     # (bench, corner, at) -> {figure: (low, high, sigma)}


def parse_at(text, line):
    pairs = []
    for word in text.split():
        name, _, value = word.partition("=")
        if not re.fullmatch(NUMBER, value):
            raise AlteredError(f"the printed point {word!r} holds no number: {line!r}")
        pairs.append((name.lower(), float(value)))
    return tuple(sorted(pairs))


def point_text(corner, at):
    return " ".join([corner] + [f"{name}={value:g}" for name, value in at])


def finite(text, line):
    value = float(text)
    if not math.isfinite(value):
        raise AlteredError(f"the figure {text!r} is not finite: {line!r}")
    return value


def parse_figures(output, benches):
    """The figures that signoff sim printed for the given benches."""
    figures = Figures()
    for line in output.splitlines():
        line = line.rstrip()
        if line.split(" ", 1)[0] not in benches:
            continue
        match = POINT_LINE.fullmatch(line)
        if not match:
            raise AlteredError(f"the printed line {line!r} is not BENCH POINT: FIGURE=VALUE, ...")
        bench, corner, at, spread, items = match.groups()
        key = (bench, corner, parse_at(at, line))
        values = {}
        for item in items.split(", "):
            name, equals, text = item.partition("=")
            if not equals or not re.fullmatch(r"\w+", name):
                raise AlteredError(f"the printed figure {item!r} is not FIGURE=VALUE: {line!r}")
            if spread:
                found = SPREAD.fullmatch(text)
                if not found:
                    raise AlteredError(f"the printed spread {item!r} is not LOW..HIGH(sigma S): {line!r}")
                values[name.lower()] = tuple(finite(part, line) for part in found.groups())
            elif re.fullmatch(NUMBER, text):
                values[name.lower()] = finite(text, line)
            else:
                raise AlteredError(f"the printed figure {item!r} holds no number: {line!r}")
        table = figures.spreads if spread else figures.values
        if table.setdefault(key, values) != values:
            raise AlteredError(f"{point_text(*key[1:])} of {bench} was printed twice with different figures")
    return figures


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Judgement:
    row: Row
    corner: str
    values: tuple       # (where, value) pairs

    @property
    def worst(self):
        return min(self.values, key=lambda pair: self.row.margin(pair[1]))

    @property
    def met(self):
        return all(self.row.within(value) for _, value in self.values)

    def text(self):
        where, value = self.worst
        unit = f" {self.row.unit}".rstrip()
        return f"{self.row.name} {value:.5g}{unit} at {where} ({self.row.limit_text()})"


def sample_statistic(row, samples, where):
    if len(samples) < 2 and row.statistic != "worst":
        raise AlteredError(f"{where}: {len(samples)} samples give no {row.statistic}")
    if row.statistic == "worst":
        return samples
    mean, sigma = statistics.mean(samples), statistics.stdev(samples)
    if row.statistic == "3sigma":
        return [mean - 3 * sigma, mean + 3 * sigma]
    if row.statistic == "mean":
        return [mean]
    if row.statistic == "sigma":
        return [sigma]
    if row.statistic == "sigma/mean":
        return [sigma / mean]
    raise AlteredError(f"the row {row.name} has the unknown statistic {row.statistic!r}")


def sampled_values(row, figures, corner, at, run):
    """The row's statistic over the sample logs of one corner, checked against the printed spread."""
    where = point_text(corner, at)
    spread = figures.spreads.get((row.bench, corner, at), {}).get(row.figure)
    if spread is None:
        raise AlteredError(f"{row.bench} printed no spread of {row.figure} at {where}: its result is missing")
    folder = Path(run) / "spec" / row.bench
    samples = []
    for number in range(1, row.samples + 1):
        try:
            samples.append(read_run_log(folder / f"{folder_name(where)}_sample_{number}" / "run.log", row.figure))
        except CompareError as error:
            raise AlteredError(str(error)) from None
    for value, printed in ((min(samples), spread[0]), (max(samples), spread[1])):
        if not math.isclose(value, printed, rel_tol=1e-3, abs_tol=1e-9):
            raise AlteredError(f"the sample logs of {row.bench} at {where} span {show(min(samples))} to "
                               f"{show(max(samples))}, not the printed {show(spread[0])} to {show(spread[1])}")
    label = f"{where}, {row.statistic} of {row.samples} samples"
    return [(label, value) for value in sample_statistic(row, samples, label)]


def judge(rows, figures, run, corners=None):
    """A judgement of every row at each corner it runs at, within corners when given."""
    judgements = []
    for row in rows:
        for corner in row.corners:
            if corners is not None and corner not in corners:
                continue
            values = []
            for at in row.points:
                if row.samples:
                    values += sampled_values(row, figures, corner, at, run)
                    continue
                where = point_text(corner, at)
                value = figures.values.get((row.bench, corner, at), {}).get(row.figure)
                if value is None:
                    raise AlteredError(f"{row.bench} printed no {row.figure} at {where}: its result is missing")
                values.append((where, value))
            judgements.append(Judgement(row, corner, tuple(values)))
    return judgements


# ------------------------------------------------------------------------------
# Predicted against simulated
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    row: Row
    label: str
    corner: str
    predicted: float
    simulated: float

    @property
    def error(self):
        return self.predicted - self.simulated

    def error_text(self):
        absolute = f"{self.error:+.3g} {self.row.unit}".rstrip()
        if self.simulated == 0:
            return absolute
        return f"{absolute} ({self.error / abs(self.simulated) * 100:+.3g} %)"


def read_predictions(path):
    """The [predicted.CORNER] tables of a sizes file."""
    data = read_toml(path, "sizes file")
    predicted = data.get("predicted")
    if not isinstance(predicted, dict) or not predicted:
        raise AlteredError(f"{path} holds no [predicted.CORNER] table")
    for corner, table in predicted.items():
        if not isinstance(table, dict) or not all(is_number(value) for value in table.values()):
            raise AlteredError(f"{path}: [predicted.{corner}] must hold finite numbers")
    return predicted


def comparisons_of(judgements, predictions, names=None):
    """Predicted against simulated for the rows named, every row with a prediction when names is None."""
    found = []
    for judgement in judgements:
        row, table = judgement.row, predictions.get(judgement.corner, {})
        if names is not None and row.name not in names:
            continue
        values = [value for _, value in judgement.values]
        low, high = f"{row.name}_low", f"{row.name}_high"
        if row.minimum is not None and row.maximum is not None and low in table and high in table:
            found.append(Comparison(row, f"{row.name} low", judgement.corner, table[low], min(values)))
            found.append(Comparison(row, f"{row.name} high", judgement.corner, table[high], max(values)))
        elif row.name in table:
            found.append(Comparison(row, row.name, judgement.corner, table[row.name], judgement.worst[1]))
    return found


def worst_comparisons(comparisons):
    """The comparison of each label at the corner of least simulated margin."""
    chosen = {}
    for comparison in comparisons:
        held = chosen.get(comparison.label)
        if held is None or comparison.row.margin(comparison.simulated) < held.row.margin(held.simulated):
            chosen[comparison.label] = comparison
    return list(chosen.values())


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

@dataclass
class Case:
    variant: Variant
    sizes: str = "none"             # written, given or none
    reason: str = ""                # why no sizes, or what failed
    failed: bool = False
    corners: list = field(default_factory=list)
    judgements: list = field(default_factory=list)
    comparisons: list = field(default_factory=list)
    unrun: list = field(default_factory=list)

    def misses(self, stretch=False):
        return [judgement for judgement in self.judgements
                if not judgement.met and judgement.row.stretch == stretch]

    @property
    def met(self):
        return self.sizes != "none" and not self.failed and bool(self.judgements) and not self.misses()

    def rows_text(self):
        if self.failed:
            return f"miss: {self.reason}"
        if self.sizes == "none":
            return f"miss: no sizes, {self.reason}"
        misses = self.misses()
        if misses:
            return "miss: " + "; ".join(judgement.text() for judgement in misses)
        rows = {judgement.row.name for judgement in self.judgements if not judgement.row.stretch}
        return f"every row met ({len(rows)} rows at {', '.join(self.corners)})"

    def stretch_text(self):
        missed = list(dict.fromkeys(judgement.row.name for judgement in self.misses(stretch=True)))
        return ", ".join(missed) or "none"


SIZES_TEXT = {"written": "written", "given": "given, not sized", "none": "not written"}


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table_lines(cases):
    """One line for each compared row of each case, the case's own cells on its first line."""
    lines = []
    for case in cases:
        first = [case.variant.name, case.variant.changes(), SIZES_TEXT[case.sizes], case.rows_text()]
        compared = worst_comparisons(case.comparisons)
        if not compared:
            lines.append(first + ["", "", "", "", ""])
        for index, comparison in enumerate(compared):
            cells = first if index == 0 else [""] * len(first)
            unit = f" {comparison.row.unit}".rstrip()
            lines.append(cells + [comparison.label, f"{comparison.row.limit_text()}{unit}", comparison.corner,
                                  f"{show(comparison.predicted)} / {show(comparison.simulated)}",
                                  comparison.error_text()])
    return lines


COLUMNS = ["case", "change", "sizes", "rows on the schematic", "compared row", "limit", "corner",
           "predicted / simulated", "error"]


def markdown(cases, command, commit):
    def cell(text):
        return text.replace("|", "\\|")

    lines = [
        "# Altered specifications",
        "",
        "The conveyor is sized on each altered specification of design/variants, and the schematic of its sizes "
        "is simulated with the variant's conditions. A case is met when sizes were written and every binding "
        "and own row holds at every corner that was run. The predicted figures come from the sizes file, the "
        "simulated ones from `signoff sim --schematic`, each at the corner of least margin.",
        "",
        f"Written by `{command}` at commit {commit}.",
        "",
        "## 1 Cases",
        "",
        "The cases and their outcome are listed below.",
        "",
        "| case | change | sizes | corners | rows on the schematic | stretch rows missed |",
        "|---|---|---|---|---|---|",
    ]
    for case in cases:
        lines.append("| " + " | ".join(cell(text) for text in [
            case.variant.name, case.variant.changes(), SIZES_TEXT[case.sizes], ", ".join(case.corners) or "none",
            case.rows_text(), case.stretch_text()]) + " |")

    lines += ["", "## 2 Predicted against simulated", "",
              "For a changed limit the table gives that row, and for a changed condition every row with a "
              "prediction. The error is the prediction less the simulated figure.", "",
              "| case | row | limit | corner | predicted | simulated | error |",
              "|---|---|---|---|---|---|---|"]
    for case in cases:
        for comparison in worst_comparisons(case.comparisons):
            unit = f" {comparison.row.unit}".rstrip()
            lines.append("| " + " | ".join(cell(text) for text in [
                case.variant.name, comparison.label, comparison.row.limit_text() + unit, comparison.corner,
                show(comparison.predicted), show(comparison.simulated), comparison.error_text()]) + " |")
    return "\n".join(lines) + "\n"


def rst(cases, command, commit):
    lines = [
        ".. " + "=" * 77,
        ".. altered_table.rst    Outcome of the altered specifications",
        ".. " + "=" * 77,
        f".. Generated by: {command}",
        ".. Do not edit; run the study again.",
        "",
        f"The cases below were run by ``{command}`` at commit {commit}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 12 14 8 22 12 9 7 9 7",
        "",
    ]
    for cells in [COLUMNS] + table_lines(cases):
        for index, text in enumerate(cells):
            lines.append(f"   {'* -' if index == 0 else '  -'} {text}".rstrip())
    return "\n".join(lines) + "\n"
