# ==============================================================================
# crossings.py    Figures of the crossing study and their tables
# ==============================================================================

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from mikbody import altered
from mikbody.altered import AlteredError, Row
from mikbody.compare import NUMBER, RUN_ERROR, VALUES_HEADER, folder_name, show

NAME = "ddcc_crossings"
BENCHES = ("op", "follower", "mirror", "ac", "bias", "ports")
PICKED = "psrr"
PICKS = 2

# run folder of each netlist, and its word in the netlist column of values.csv
NETLISTS = {"extracted": "layout", "schematic": "schematic"}

LOOP_BENCH = "op"
LOOP_FIGURES = ("maf_vds_ut", "ma3_vds_ut", "mbf_vds_ut", "mae_vds_ut", "mbe_vds_ut")
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


class CrossingsError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

def row_of(path, entry):
    name = entry.get("name")
    bench, dot, figure = str(entry.get("figure", "")).partition(".")
    if not isinstance(name, str) or not name or not dot:
        raise CrossingsError(f"{path}: a row lacks a name or a BENCH.FIGURE figure")
    where = f"{path}: row {name}"
    bounds = {sense: entry.get(sense) for sense in altered.SENSES}
    if all(value is None for value in bounds.values()):
        raise CrossingsError(f"{where} has no min or max")
    for sense, value in bounds.items():
        if value is not None and not altered.is_number(value):
            raise CrossingsError(f"{where}: {sense} must be a number, not {value!r}")
    try:
        points = altered.at_points(entry.get("at", {}), where)
    except AlteredError as error:
        raise CrossingsError(str(error)) from None
    return Row(name, bench, figure.lower(),
               None if bounds["min"] is None else float(bounds["min"]),
               None if bounds["max"] is None else float(bounds["max"]),
               entry.get("unit", ""), bool(entry.get("stretch", False)), points,
               entry.get("samples", 0), entry.get("statistic", "worst"), tuple(entry.get("corners", ())))


def read_rows(limits_path, config_path):
    """Every row of the limits and of the configuration, limits first, and the configured benches."""
    tables = []
    for path, what in ((limits_path, "limits file"), (config_path, "configuration")):
        try:
            tables.append((path, altered.read_toml(path, what)))
        except AlteredError as error:
            raise CrossingsError(str(error)) from None
    rows = [row_of(path, entry) for path, table in tables for entry in table.get("spec", [])]
    names = [row.name for row in rows]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise CrossingsError(f"rows {twice} are given more than once in {limits_path} and {config_path}")
    benches = [bench.get("name") for bench in tables[1][1].get("bench", [])]
    return rows, benches


def reason_not_run(row, benches, picks, crossing):
    """Why the study leaves a row out at a crossing, or "" where it runs."""
    if row.bench not in benches:
        if row.bench.startswith("$"):
            return "a figure of the layout, which no crossing changes"
        return f"the configuration has no {row.bench} bench yet"
    if row.samples:
        return f"needs {row.samples} mismatch samples, which the sign-off runs at its own corners"
    if row.bench == PICKED:
        if not picks:
            raise CrossingsError(f"no crossings were picked for the {PICKED} bench")
        if crossing in picks:
            return ""
        return f"run only at the crossings of least margin on the schematic, {' and '.join(picks)}"
    if row.bench not in BENCHES:
        return f"the study does not run the {row.bench} bench"
    return ""


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Runs:
    """The signoff sim folders of the study, one for each bench, netlist and crossing."""
    root: Path
    name: str = NAME

    def folder(self, bench, netlist, crossing):
        return Path(self.root) / f"{self.name}.sim.{bench}" / netlist / crossing


def read_values(folder, netlist):
    """{row: [(where, value, unit)]} of the spec/values.csv of one run folder."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise CrossingsError(f"{path} is missing: the run was not made or did not finish")
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, csv.Error, UnicodeDecodeError) as error:
        raise CrossingsError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise CrossingsError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise CrossingsError(f"{path}, line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, word = line
        if word != NETLISTS[netlist]:
            raise CrossingsError(f"{path}, line {number}: the row {row} was run on the {word} netlist, "
                                 f"not the {NETLISTS[netlist]} one")
        if not re.fullmatch(NUMBER, text.strip()):
            raise CrossingsError(f"{path}, line {number}: the value {text!r} of {row} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise CrossingsError(f"{path}, line {number}: the value {text!r} of {row} is not finite")
        values.setdefault(row, []).append((where, value, unit))
    return values


def printed(path, names):
    """{name: value} of the lines 'name = number' of a run log, for those of names that it prints."""
    path = Path(path)
    if not path.is_file():
        raise CrossingsError(f"{path} is missing: the run was not made or did not finish")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CrossingsError(f"{path}: {error}") from None
    if error := RUN_ERROR.search(text):
        line = text[error.start():].strip().split("\n")[0]
        raise CrossingsError(f"{path}: ngspice reported an error ({line})")
    found = {}
    for line in text.split("\n"):
        match = FIGURE_LINE.match(line)
        if not match or match[1].lower() not in names:
            continue
        number = re.fullmatch(rf"({NUMBER})(?:\s.*)?", match[2])
        if not number:
            raise CrossingsError(f"{path}: the line {line.strip()!r} holds no number")
        value = float(number[1])
        if not math.isfinite(value):
            raise CrossingsError(f"{path}: {match[1]} is {value}, not a finite number")
        if found.setdefault(match[1].lower(), value) != value:
            raise CrossingsError(f"{path}: {match[1]} was printed twice with different values")
    return found


# ------------------------------------------------------------------------------
# Entries
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    row: Row
    crossing: str
    values: tuple = ()      # (where, value) pairs
    reason: str = ""        # why the row was not run here

    @property
    def worst(self):
        return min(self.values, key=lambda pair: self.row.margin(pair[1]))

    @property
    def margin(self):
        return self.row.margin(self.worst[1])

    @property
    def met(self):
        return all(self.row.within(value) for _, value in self.values)

    @property
    def status(self):
        if not self.values:
            return "not run"
        return "met" if self.met else "miss"

    def cell(self):
        if not self.values:
            return "not run"
        text = f"{self.worst[1]:.5g} ({self.margin:+.3g})"
        return text if self.met else f"{text}, miss"

    def text(self):
        where, value = self.worst
        unit = f" {self.row.unit}".rstrip()
        return f"{value:.5g}{unit} at {where}, margin {self.margin:+.3g}{unit}"


def entry_of(row, values, crossing, source):
    """The row's values at one crossing, one at least for each of its points."""
    points = {}
    for where, value, unit in values.get(row.name, []):
        corner, _, rest = where.partition(" ")
        if corner != crossing:
            raise CrossingsError(f"{source}: the row {row.name} has a value at {where}, not at {crossing}")
        if unit != row.unit:
            raise CrossingsError(f"{source}: the row {row.name} is in {unit!r} there, not {row.unit!r}")
        try:
            point = altered.parse_at(rest, where)
        except AlteredError as error:
            raise CrossingsError(f"{source}: {error}") from None
        if point not in row.points:
            raise CrossingsError(f"{source}: the row {row.name} has a value at {where}, which it does not run")
        points.setdefault(point, []).append(value)
    for point in row.points:
        if point not in points:
            raise CrossingsError(f"{source} holds no value of the row {row.name} at "
                                 f"{altered.point_text(crossing, point)}: its result is missing")
    return Entry(row, crossing, tuple((altered.point_text(crossing, point), value)
                                      for point in row.points for value in points[point]))


def picked_rows(rows):
    return [row for row in rows if row.bench == PICKED and not row.samples]


def schematic_entries(runs, rows, crossings):
    """The schematic entries of the picked bench's rows at every crossing, least margin first."""
    chosen = picked_rows(rows)
    if not chosen:
        raise CrossingsError(f"no row runs the {PICKED} bench")
    entries = []
    for crossing in crossings:
        folder = runs.folder(PICKED, "schematic", crossing)
        values = read_values(folder, "schematic")
        entries += [entry_of(row, values, crossing, folder / "spec" / "values.csv") for row in chosen]
    return sorted(entries, key=lambda entry: entry.margin)


def picks_of(entries):
    """The crossings of the least schematic margins; ties go to the crossing listed first."""
    picks = []
    for entry in entries:
        if entry.crossing not in picks:
            picks.append(entry.crossing)
    if len(picks) < PICKS:
        raise CrossingsError(f"{len(picks)} crossings were run on the schematic, fewer than the {PICKS} to pick")
    return picks[:PICKS]


def loop_figures(folder, crossing, codes):
    """{figure: (least value, code) or None where no log prints it} over the op logs of the codes."""
    logs = {code: Path(folder) / "spec" / LOOP_BENCH / folder_name(f"{crossing} code={code}") / "run.log"
            for code in codes}
    found = {code: printed(path, LOOP_FIGURES) for code, path in logs.items()}
    least = {}
    for figure in LOOP_FIGURES:
        pairs = [(values[figure], code) for code, values in found.items() if figure in values]
        if pairs and len(pairs) != len(codes):
            lacking = [str(code) for code, values in found.items() if figure not in values]
            raise CrossingsError(f"{figure} is printed at {crossing} but not at code {', '.join(lacking)}")
        least[figure] = min(pairs) if pairs else None
    return least


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

@dataclass
class Study:
    crossings: list         # names, in the design file's order
    rows: list
    entries: dict           # (row, crossing) -> Entry
    schematic: list         # entries of the picked bench on the schematic, least margin first
    picks: list
    loops: dict             # crossing -> {figure: (value, code) or None}
    codes: tuple

    def misses(self, stretch=False):
        return [self.entries[row.name, crossing] for row in self.rows for crossing in self.crossings
                if row.stretch == stretch and self.entries[row.name, crossing].status == "miss"]


def read_study(runs, rows, benches, crossings, codes):
    schematic = schematic_entries(runs, rows, crossings)
    picks = picks_of(schematic)
    tables, entries = {}, {}
    for row in rows:
        for crossing in crossings:
            reason = reason_not_run(row, benches, picks, crossing)
            if reason:
                entries[row.name, crossing] = Entry(row, crossing, reason=reason)
                continue
            folder = runs.folder(row.bench, "extracted", crossing)
            if folder not in tables:
                tables[folder] = read_values(folder, "extracted")
            entries[row.name, crossing] = entry_of(row, tables[folder], crossing, folder / "spec" / "values.csv")
    loops = {crossing: loop_figures(runs.folder(LOOP_BENCH, "extracted", crossing), crossing, codes)
             for crossing in crossings}
    return Study(list(crossings), list(rows), entries, schematic, picks, loops, tuple(codes))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def row_label(row):
    return f"{row.name} (stretch)" if row.stretch else row.name


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{row.minimum:.7g} to {row.maximum:.7g}"
    elif row.minimum is not None:
        text = f"at least {row.minimum:.7g}"
    else:
        text = f"at most {row.maximum:.7g}"
    return f"{text} {row.unit}".rstrip()


def reasons_cell(study, row):
    reasons = [study.entries[row.name, crossing].reason for crossing in study.crossings]
    return "; ".join(dict.fromkeys(reason for reason in reasons if reason))


def row_lines(study):
    header = ["row", "limit"] + study.crossings + ["not run because"]
    lines = [[row_label(row), limit_text(row)]
             + [study.entries[row.name, crossing].cell() for crossing in study.crossings]
             + [reasons_cell(study, row)] for row in study.rows]
    return [header] + lines


def loop_cell(found):
    if found is None:
        return "not printed"
    value, code = found
    return f"{value:.3g} (code {code})"


def loop_lines(study):
    header = ["crossing"] + [figure.removesuffix("_ut").upper() for figure in LOOP_FIGURES]
    return [header] + [[crossing] + [loop_cell(study.loops[crossing][figure]) for figure in LOOP_FIGURES]
                       for crossing in study.crossings]


def codes_text(codes):
    codes = [str(code) for code in codes]
    return ", ".join(codes[:-1]) + f" and {codes[-1]}" if len(codes) > 1 else codes[0]


def figure_text(entry):
    return f"{show(entry.worst[1])} {entry.row.unit}".rstrip()


def picks_text(study):
    found = {}
    for entry in study.schematic:
        found.setdefault(entry.crossing, entry)
    return " and ".join(f"{crossing} ({figure_text(found[crossing])})" for crossing in study.picks)


def unprinted(study):
    return [figure for figure in LOOP_FIGURES if all(study.loops[crossing][figure] is None for crossing in study.crossings)]


def rst_table(lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in lines:
        for index, cell in enumerate(cells):
            text.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return text


def rst(study, command, commit):
    crossings = len(study.crossings)
    lines = [
        ".. " + "=" * 77,
        ".. crossings_table.rst    Rows of the conveyor at the crossings",
        ".. " + "=" * 77,
        ".. Generated by: benches/study/crossings.py",
        ".. Do not edit; run the study again.",
        "",
        f"The rows below were run on the extracted netlist at the {crossings} crossings of the design file by "
        f"``{command}`` at commit {commit}. Each cell gives the worst figure over the row's codes and, in "
        f"parentheses, its margin in the row's unit, positive where the row is met. The {PICKED} bench was first "
        f"run on the schematic at every crossing, and only the crossings of least margin there, "
        f"{picks_text(study)}, were run on the extracted netlist.",
        "",
    ]
    lines += rst_table(row_lines(study), [14, 8] + [6] * crossings + [100 - 22 - 6 * crossings])
    lines += ["", f"The least VDS of the loop devices over codes {codes_text(study.codes)}, in UT, is given below "
                  "with the code at which it falls."]
    if unprinted(study):
        lines[-1] += " A figure that the op bench does not print yet reads not printed."
    lines += [""] + rst_table(loop_lines(study), [20] + [16] * len(LOOP_FIGURES))
    return "\n".join(lines) + "\n"


def markdown_table(lines):
    def cell(text):
        return text.replace("|", "\\|")
    text = ["| " + " | ".join(lines[0]) + " |", "|" + "---|" * len(lines[0])]
    return text + ["| " + " | ".join(cell(part) for part in cells) + " |" for cells in lines[1:]]


def miss_lines(study, stretch):
    """A line for each row that misses somewhere, with its crossings and its worst miss."""
    lines = []
    for row in study.rows:
        run = [study.entries[row.name, crossing] for crossing in study.crossings
               if study.entries[row.name, crossing].status != "not run"]
        misses = [entry for entry in run if entry.status == "miss"]
        if row.stretch != stretch or not misses:
            continue
        worst = min(misses, key=lambda entry: entry.margin)
        lines.append(f"- {row.name} ({limit_text(row)}): missed at {len(misses)} of {len(run)} crossings run "
                     f"({', '.join(entry.crossing for entry in misses)}), worst {worst.text()}")
    return lines


def markdown(study, command, commit, seconds=None):
    lines = [
        "# Crossing study",
        "",
        f"The conveyor's benches were run on the extracted netlist at the {len(study.crossings)} crossings of "
        f"design/ddcc.toml by `{command}` at commit {commit}. This report was generated from those runs by "
        "benches/study/crossings.py and is not edited by hand.",
    ]
    if seconds is not None:
        lines[-1] += f" The runs took {seconds / 60:.0f} minutes."
    lines += [
        "",
        "## 1 Rows",
        "",
        "Each cell gives the worst figure over the row's codes and, in parentheses, its margin in the row's unit, "
        f"positive where the row is met. The {PICKED} bench ran on the extracted netlist only at the crossings "
        "of least margin on the schematic (section 2).",
        "",
    ]
    lines += markdown_table(row_lines(study))

    lines += ["", "## 2 PSRR on the schematic", "",
              f"The {PICKED} bench was run on the schematic at every crossing to pick the crossings of least margin, "
              f"{' and '.join(study.picks)}.", ""]
    lines += markdown_table([["crossing", "row", "figure", "margin"]] + [
        [entry.crossing, entry.row.name, figure_text(entry), f"{entry.margin:+.3g}"]
        for entry in study.schematic])

    lines += ["", "## 3 Loop devices", "",
              f"The least VDS of each loop device over codes {codes_text(study.codes)}, in UT, with its code."]
    if unprinted(study):
        lines[-1] += (f" The op bench does not print {', '.join(unprinted(study))} yet, so they read not printed; "
                      "no other figure may be absent.")
    lines += [""] + markdown_table(loop_lines(study))

    lines += ["", "## 4 Misses", ""]
    for stretch, rows, row in ((False, "binding and own rows", "binding and own row"), (True, "stretch rows", "stretch row")):
        missed = miss_lines(study, stretch)
        if missed:
            lines += [f"These {rows} miss at some crossings:", ""] + missed + [""]
        else:
            lines += [f"Every {row} that was run is met at every crossing.", ""]
    return "\n".join(lines).rstrip("\n") + "\n"
