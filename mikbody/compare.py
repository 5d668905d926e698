# ==============================================================================
# compare.py    Predictions against schematic and extracted figures
# ==============================================================================

import csv
import json
import math
import os
import re
import shutil
import signal
import statistics
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIMULATION_TIMEOUT = 5400
FINISHED = ("PASS", "OPEN", "FAIL", "PARTIAL")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "extracted": "layout"}

TOP_KEYS = {"origin", "sizes", "figures"}
REQUIRED_KEYS = {"name", "bench", "figure", "corner", "unit", "predicted", "tolerance"}
OPTIONAL_KEYS = {"at", "statistic"}
TOLERANCE_KINDS = ({"relative"}, {"absolute"}, {"relative", "floor"})

# ngspice lines that void a run, as signoff reads them
RUN_ERROR = re.compile(r"(?m)^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|Timestep too small")
SIMULATION_ERROR = re.compile(r"(?im)^SIGNOFF ERROR|\berror\b|traceback")
SAFE_NAME = re.compile(r"\w[\w.+-]*")


class CompareError(ValueError):
    pass


class PendingError(CompareError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def folder_name(text):
    # signoff names a run folder after its point this way
    return re.sub(r"[^\w.+-]", "_", text)


def show(value):
    return f"{value:.4g}"


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    at: tuple                # (name, [values as text]) sorted by name
    unit: str
    samples: int
    statistic: str
    corners: tuple


@dataclass
class Configuration:
    path: Path
    name: str
    corners: list
    benches: list
    rows: list


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CompareError(f"{path}: {error}") from None


def read_configuration(path):
    # Included paths are relative to the project's root, the working folder
    path = Path(path)
    main = read_toml(path)
    tables = [main]
    includes = main.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        tables.append(read_toml(include))
    try:
        return configuration_of(path, main, tables)
    except (KeyError, TypeError, AttributeError) as error:
        raise CompareError(f"{path}: an entry is malformed ({error!r})") from None


def configuration_of(path, main, tables):
    name = str(main.get("name", path.stem))
    for key, value in main.get("vars", {}).items():
        name = name.replace(f"${key}", str(value))
    corners = [corner["name"] for table in tables for corner in table.get("corner", [])]
    typical = [corner["name"] for table in tables for corner in table.get("corner", []) if corner.get("process") == "tt"]
    benches = [bench["name"] for table in tables for bench in table.get("bench", [])]
    if not corners:
        raise CompareError(f"{path}: no [[corner]] entries")

    rows = []
    for table in tables:
        for entry in table.get("spec", []):
            bench, _, figure = entry.get("figure", "").rpartition(".")
            if bench not in benches:
                continue
            at = tuple(sorted((key.lower(), [str(value) for value in (values if isinstance(values, list) else [values])])
                              for key, values in entry.get("at", {}).items()))
            # A sampled row without corners runs at the typical corner alone
            default = typical[:1] if entry.get("samples") else corners
            rows.append(Row(entry["name"], bench, figure.lower(), at, entry.get("unit", ""),
                            entry.get("samples", 0), entry.get("statistic", "worst"),
                            tuple(entry.get("corners", default))))
    return Configuration(path, name, corners, benches, rows)


# ------------------------------------------------------------------------------
# Predictions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Tolerance:
    relative: float = None
    absolute: float = None
    floor: float = None

    def bound(self, reference):
        if self.absolute is not None:
            return self.absolute
        return max(self.relative * abs(reference), self.floor or 0.0)

    def met(self, predicted, reference):
        return abs(predicted - reference) <= self.bound(reference)

    def text(self, unit):
        if self.absolute is not None:
            return f"{show(self.absolute)} {unit}"
        relative = f"{show(self.relative * 100)} %"
        return relative if self.floor is None else f"{relative} or {show(self.floor)} {unit}"


@dataclass(frozen=True)
class Prediction:
    name: str
    bench: str
    figure: str
    at: str
    corner: str
    unit: str
    predicted: float
    tolerance: Tolerance
    statistic: str = ""

    @property
    def point(self):
        return f"{self.corner} {self.at}".strip()

    @property
    def kind(self):
        return (self.bench, self.figure, self.at, self.statistic, self.unit)


def refuse_constant(word):
    raise CompareError(f"{word} is not a number")


def read_tolerance(where, tolerance):
    if not isinstance(tolerance, dict) or set(tolerance) not in TOLERANCE_KINDS:
        raise CompareError(f"{where}: tolerance holds relative, absolute, or relative and floor, not {tolerance!r}")
    for key, value in tolerance.items():
        if not is_number(value) or not math.isfinite(value) or value <= 0:
            raise CompareError(f"{where}: tolerance {key} must be a positive number, not {value!r}")
    return Tolerance(**tolerance)


def parse_at(where, text):
    # NAME=VALUE pairs with spaces between them, sorted as signoff sorts them
    if not isinstance(text, str):
        raise CompareError(f"{where}: at must be text such as \"code=31\", not {text!r}")
    pairs = []
    for word in text.split():
        key, equals, value = word.partition("=")
        if not (equals and key and value):
            raise CompareError(f"{where}: at takes NAME=VALUE pairs, not {word!r}")
        pairs.append((key.lower(), value))
    return tuple(sorted(pairs))


def same_value(first, second):
    if first == second:
        return True
    try:
        return float(first) == float(second)
    except ValueError:
        return False


def row_of(configuration, bench, figure, pairs, statistic):
    """The row that gives this figure at these conditions, or None."""
    for row in configuration.rows:
        if (row.bench, row.figure) != (bench, figure.lower()) or bool(row.samples) != bool(statistic):
            continue
        if [key for key, _ in row.at] != [key for key, _ in pairs]:
            continue
        if all(any(same_value(value, option) for option in options) for (_, options), (_, value) in zip(row.at, pairs)):
            return row
    return None


def spelled_like_rows(configuration, bench, pairs):
    # A value of a condition written as the rows write it, so that the run folder matches
    spelled = []
    for key, value in pairs:
        options = [option for row in configuration.rows if row.bench == bench
                   for name, values in row.at if name == key for option in values]
        spelled.append((key, next((option for option in options if same_value(option, value)), value)))
    return " ".join(f"{key}={value}" for key, value in spelled)


def read_prediction(where, entry, configuration):
    if not isinstance(entry, dict):
        raise CompareError(f"{where}: each figure is a table, not {entry!r}")
    missing = sorted(REQUIRED_KEYS - set(entry))
    unknown = sorted(set(entry) - REQUIRED_KEYS - OPTIONAL_KEYS)
    if missing or unknown:
        raise CompareError(f"{where}: " + "; ".join(
            words for words in (missing and f"missing keys {missing}", unknown and f"unknown keys {unknown}") if words))
    for key in ("name", "bench", "figure", "corner", "unit"):
        if not isinstance(entry[key], str):
            raise CompareError(f"{where}: {key} must be text, not {entry[key]!r}")
    name, bench, figure, corner = entry["name"], entry["bench"], entry["figure"], entry["corner"]
    where = f"{where} ({name})"
    if not SAFE_NAME.fullmatch(name):
        raise CompareError(f"{where}: the name needs letters, digits and _ . + - only")
    if bench not in configuration.benches:
        raise CompareError(f"{where}: unknown bench {bench!r}; {configuration.path} has {configuration.benches}")
    if not re.fullmatch(r"[A-Za-z_]\w*", figure):
        raise CompareError(f"{where}: {figure!r} is not a figure name")
    if corner not in configuration.corners:
        raise CompareError(f"{where}: unknown corner {corner!r}; {configuration.path} has {configuration.corners}")
    predicted = entry["predicted"]
    if not is_number(predicted) or not math.isfinite(predicted):
        raise CompareError(f"{where}: predicted must be a finite number, not {predicted!r}")
    tolerance = read_tolerance(where, entry["tolerance"])
    statistic = entry.get("statistic", "")
    if not isinstance(statistic, str):
        raise CompareError(f"{where}: statistic must be text, not {statistic!r}")
    pairs = parse_at(where, entry.get("at", ""))

    row = row_of(configuration, bench, figure, pairs, statistic)
    if statistic:
        if row is None:
            raise CompareError(f"{where}: no row of {configuration.path} gives {bench}.{figure} over samples")
        allowed = ("low", "high") if row.statistic == "3sigma" else (row.statistic,)
        if statistic not in allowed:
            raise CompareError(f"{where}: the row {row.name} gives statistic {' or '.join(allowed)}, not {statistic!r}")
    if row and row.unit and row.unit != entry["unit"]:
        raise CompareError(f"{where}: unit {entry['unit']!r} differs from {row.unit!r} of the row {row.name}")
    return Prediction(name, bench, figure.lower(), spelled_like_rows(configuration, bench, pairs), corner,
                      entry["unit"], float(predicted), tolerance, statistic)


def read_predictions(path, configuration):
    try:
        data = json.loads(Path(path).read_text(), parse_constant=refuse_constant)
    except (OSError, json.JSONDecodeError, CompareError) as error:
        raise CompareError(f"{path}: {error}") from None
    if not isinstance(data, dict) or set(data) != TOP_KEYS:
        found = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise CompareError(f"{path}: the file holds exactly {sorted(TOP_KEYS)}, not {found}")
    if not all(isinstance(data[key], str) for key in ("origin", "sizes")):
        raise CompareError(f"{path}: origin and sizes must be text")
    if not isinstance(data["figures"], list) or not data["figures"]:
        raise CompareError(f"{path}: figures must be a list that is not empty")

    predictions = [read_prediction(f"{path}: figure {number + 1}", entry, configuration)
                   for number, entry in enumerate(data["figures"])]
    kinds, points = {}, set()
    for prediction in predictions:
        if kinds.setdefault(prediction.name, prediction.kind) != prediction.kind:
            raise CompareError(f"{path}: {prediction.name} names two different figures")
        if (prediction.name, prediction.point) in points:
            raise CompareError(f"{path}: {prediction.name} is predicted twice at {prediction.point}")
        points.add((prediction.name, prediction.point))
    return data, predictions


# ------------------------------------------------------------------------------
# Figures from runs
# ------------------------------------------------------------------------------

def read_run_log(path, figure):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing: the run was not made or did not finish")
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise CompareError(f"{path}: {error}") from None
    if error := RUN_ERROR.search(text):
        line = text[error.start():].strip().split("\n")[0]
        raise CompareError(f"{path}: ngspice reported an error ({line})")
    numbers = []
    for line in text.split("\n"):
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$", line)
        if not match or match[1].lower() != figure:
            continue
        value = re.fullmatch(rf"({NUMBER})(?:\s.*)?", match[2])
        if not value:
            raise CompareError(f"{path}: the line {line.strip()!r} holds no number")
        number = float(value[1])
        if not math.isfinite(number):
            raise CompareError(f"{path}: {figure} is {number}, not a finite number")
        numbers.append(number)
    if not numbers:
        raise CompareError(f"{path}: no line '{figure} = number'")
    if len(set(numbers)) > 1:
        raise CompareError(f"{path}: {figure} was printed {len(numbers)} times with different values")
    return numbers[0]


class Values:
    """The rows of one values.csv, read once."""

    def __init__(self, path, netlist):
        self.path = Path(path)
        if not self.path.is_file():
            raise CompareError(f"{self.path} is missing: the run was not made or did not finish")
        try:
            with open(self.path, newline="") as stream:
                lines = list(csv.reader(stream))
        except (OSError, csv.Error) as error:
            raise CompareError(f"{self.path}: {error}") from None
        if not lines or lines[0] != VALUES_HEADER:
            raise CompareError(f"{self.path}: the first line is not {','.join(VALUES_HEADER)}")
        self.lines = []
        for number, line in enumerate(lines[1:], 2):
            if len(line) != len(VALUES_HEADER):
                raise CompareError(f"{self.path}, line {number}: {len(line)} fields, not {len(VALUES_HEADER)}")
            self.lines.append((number, dict(zip(VALUES_HEADER, line))))
        self.netlist = netlist

    def number(self, number, entry):
        if entry["netlist"] != self.netlist:
            raise CompareError(f"{self.path}, line {number}: the row {entry['row']} was run on the "
                               f"{entry['netlist']} netlist, not the {self.netlist} one")
        if not re.fullmatch(NUMBER, entry["value"].strip()):
            raise CompareError(f"{self.path}, line {number}: {entry['value']!r} is not a number")
        value = float(entry["value"])
        if not math.isfinite(value):
            raise CompareError(f"{self.path}, line {number}: {entry['value']!r} is not finite")
        return value

    def figure(self, row, prediction):
        if row.samples:
            prefix = f"{prediction.point}, {row.statistic} of "
            chosen = [(number, entry) for number, entry in self.lines
                      if entry["row"] == row.name and entry["where"].startswith(prefix)]
            expected = 2 if row.statistic == "3sigma" else 1
        else:
            chosen = [(number, entry) for number, entry in self.lines
                      if entry["row"] == row.name and entry["where"] == prediction.point]
            expected = 1
        if not chosen:
            raise CompareError(f"{self.path}: no value of the row {row.name} at {prediction.point}; "
                               "that corner was not run or gave no value")
        if len(chosen) != expected:
            raise CompareError(f"{self.path}: {len(chosen)} values of the row {row.name} at {prediction.point}, "
                               f"not {expected}")
        numbers = [self.number(number, entry) for number, entry in chosen]
        if prediction.statistic == "low":
            return min(numbers)
        if prediction.statistic == "high":
            return max(numbers)
        return numbers[0]


class Source:
    """The figures of one netlist: a spec folder for each bench."""

    def __init__(self, configuration, netlist, folders):
        self.configuration = configuration
        self.netlist = netlist
        self.folders = folders
        self.tables = {}

    def values(self, bench):
        path = self.folders[bench] / "values.csv"
        if path not in self.tables:
            self.tables[path] = Values(path, NETLISTS[self.netlist])
        return self.tables[path]

    def figure(self, prediction):
        pairs = parse_at(prediction.name, prediction.at)
        row = row_of(self.configuration, prediction.bench, prediction.figure, pairs, prediction.statistic)
        if row is not None:
            if prediction.corner not in row.corners:
                raise CompareError(f"{self.configuration.path}: the row {row.name} is not run at {prediction.corner}, "
                                   f"only at {', '.join(row.corners)}")
            return self.values(prediction.bench).figure(row, prediction)
        folder = self.folders[prediction.bench] / prediction.bench / folder_name(prediction.point)
        return read_run_log(folder / "run.log", prediction.figure)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def read_report(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise CompareError(f"{path} is missing: the sign-off run was not made or did not finish")
    try:
        report = json.loads(path.read_text(), parse_constant=refuse_constant)
    except (OSError, json.JSONDecodeError, CompareError) as error:
        raise CompareError(f"{path}: {error}") from None
    if not isinstance(report, dict) or report.get("verdict") not in FINISHED:
        verdict = report.get("verdict") if isinstance(report, dict) else None
        raise CompareError(f"{path}: the verdict is {verdict!r}, so the run did not finish")
    checks = report.get("checks")
    if not isinstance(checks, dict) or "spec" not in checks or "spec" in report.get("not_run", []):
        raise CompareError(f"{path}: the run left out the spec check")
    broken = [item for item in checks["spec"].get("items", []) if item.get("name") == "run" and item.get("status") == "error"]
    if broken:
        raise CompareError(f"{path}: the spec check could not run ({broken[0].get('text', '')})")
    return report


def simulation_folder(root, configuration, bench):
    return Path(root) / f"{configuration.name}.sim.{folder_name(bench)}"


def simulate_bench(configuration, bench, folder):
    program = shutil.which("signoff")
    if program is None:
        raise CompareError("signoff is not on PATH")
    command = [program, "sim", str(configuration.path), bench, "--schematic", "--out", str(folder)]
    shown = " ".join(["signoff", *command[1:]])
    try:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True)
    except OSError as error:
        raise CompareError(f"{shown} did not start: {error}") from None
    try:
        output, _ = process.communicate(timeout=SIMULATION_TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.communicate()
        raise CompareError(f"{shown} took more than {SIMULATION_TIMEOUT} s") from None
    tail = "\n".join(output.strip().split("\n")[-8:])
    if process.returncode != 0:
        raise CompareError(f"{shown} exited with {process.returncode}:\n{tail}")
    if SIMULATION_ERROR.search(output):
        raise CompareError(f"{shown} printed an error:\n{tail}")


def simulate_benches(configuration, benches, root):
    # One process a bench, all at once, so the slowest bench sets the time
    with ThreadPoolExecutor(len(benches)) as pool:
        futures = [pool.submit(simulate_bench, configuration, bench, simulation_folder(root, configuration, bench))
                   for bench in benches]
        failures = []
        for future in futures:
            try:
                future.result()
            except CompareError as error:
                failures.append(str(error))
    if failures:
        raise CompareError("\n".join(failures))


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class Comparison:
    prediction: Prediction
    schematic: float
    extracted: float

    def value(self, netlist):
        return getattr(self, netlist)

    def met(self, netlist):
        return self.prediction.tolerance.met(self.prediction.predicted, self.value(netlist))

    def relative_error(self, netlist):
        difference, reference = self.prediction.predicted - self.value(netlist), self.value(netlist)
        if reference == 0:
            return 0.0 if difference == 0 else math.copysign(math.inf, difference)
        return difference / abs(reference)

    def error_text(self, netlist):
        prediction = self.prediction
        difference = prediction.predicted - self.value(netlist)
        absolute = f"{difference:+.3g} {prediction.unit}"
        if prediction.tolerance.absolute is not None:
            return absolute
        percent = f"{self.relative_error(netlist) * 100:+.3g} %"
        return percent if prediction.tolerance.floor is None else f"{percent} ({absolute})"

    @property
    def status(self):
        missed = [netlist for netlist in NETLISTS if not self.met(netlist)]
        if not missed:
            return "met"
        return "miss on both" if len(missed) == 2 else f"miss on {missed[0]}"

    def reason(self):
        prediction = self.prediction
        return (f"predicted {show(prediction.predicted)} {prediction.unit} at {prediction.point} against "
                f"{show(self.schematic)} (schematic) and {show(self.extracted)} (extracted), "
                f"tolerance {prediction.tolerance.text(prediction.unit)}")


@dataclass(frozen=True)
class Miss:
    name: str
    reason: str

    @property
    def key(self):
        return f"prediction:{self.name}"

    def __str__(self):
        return f"{self.key}  {self.reason}"


def misses_of(comparisons):
    missed = {}
    for comparison in comparisons:
        if comparison.status != "met":
            missed.setdefault(comparison.prediction.name, []).append(comparison.reason())
    return [Miss(name, "; ".join(reasons)) for name, reasons in missed.items()]


def errors_by_figure(comparisons):
    """{name: (median, worst, where)} of the absolute relative error over corners and netlists."""
    found = {}
    for comparison in comparisons:
        for netlist in NETLISTS:
            error = abs(comparison.relative_error(netlist))
            found.setdefault(comparison.prediction.name, []).append((error, f"{comparison.prediction.point}, {netlist}"))
    summary = {}
    for name, errors in found.items():
        worst = max(errors, key=lambda pair: pair[0])
        summary[name] = (statistics.median(error for error, _ in errors), worst[0], worst[1])
    return summary


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def percent(value):
    return "infinite" if math.isinf(value) else f"{value * 100:.3g} %"


def report_text(header, comparisons, misses):
    figures = list(dict.fromkeys(comparison.prediction.name for comparison in comparisons))
    lines = [
        "# Predictions against ngspice",
        "",
        f"This report compares {len(figures)} figures predicted by {header['origin']} for `{header['sizes']}` "
        "with ngspice on the schematic and on the extracted netlist.",
        "",
        "Each row gives one figure at one corner and the error of the prediction against each netlist. "
        "An error is the prediction less the ngspice value, as a percentage of that value where the tolerance "
        "is relative.",
        "",
        "| figure | corner | predicted | schematic | extracted | tolerance | error against schematic "
        "| error against extracted | status |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for comparison in comparisons:
        prediction = comparison.prediction
        lines.append("| " + " | ".join([
            prediction.name, prediction.point, f"{show(prediction.predicted)} {prediction.unit}",
            show(comparison.schematic), show(comparison.extracted), prediction.tolerance.text(prediction.unit),
            comparison.error_text("schematic"), comparison.error_text("extracted"), comparison.status]) + " |")

    lines += ["", "## Misses", ""]
    if misses:
        lines += ["These figures miss their tolerance on at least one netlist.", ""]
        lines += [f"- `{miss.key}` {miss.reason}." for miss in misses]
    else:
        lines.append("Every figure is within its tolerance on both netlists.")

    lines += ["", "## Error per figure", "",
              "The table gives the median and the worst absolute relative error of each figure over its corners "
              "and both netlists.", "",
              "| figure | median | worst | worst at |", "|---|---|---|---|"]
    for name, (median, worst, where) in errors_by_figure(comparisons).items():
        lines.append(f"| {name} | {percent(median)} | {percent(worst)} | {where} |")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

def check_pending(path, misses):
    """Names of the misses that the list lacks, and of its prediction rows that no miss needs."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CompareError(f"{path}: {error}") from None
    keys = [line.split()[0] for line in text.split("\n") if line.strip() and not line.lstrip().startswith("#")]
    rows = {key.removeprefix("prediction:") for key in keys if key.startswith("prediction:")}
    names = {miss.name for miss in misses}
    return sorted(names - rows), sorted(rows - names)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def measure(configuration, predictions, schematic_root, extracted):
    benches = list(dict.fromkeys(prediction.bench for prediction in predictions))
    schematic = Source(configuration, "schematic",
                       {bench: simulation_folder(schematic_root, configuration, bench) / "spec" for bench in benches})
    layout = Source(configuration, "extracted", {bench: Path(extracted) / "spec" for bench in benches})
    return [Comparison(prediction, schematic.figure(prediction), layout.figure(prediction))
            for prediction in predictions]


def compare(predictions_path, config="signoff/ddcc.toml", report="reports/predictions.md", pending=None,
            simulate=True, schematic_root="build/signoff", extracted="build/signoff/ddcc"):
    configuration = read_configuration(config)
    header, predictions = read_predictions(predictions_path, configuration)
    benches = list(dict.fromkeys(prediction.bench for prediction in predictions))

    read_report(extracted)
    if simulate:
        simulate_benches(configuration, benches, schematic_root)
    comparisons = measure(configuration, predictions, schematic_root, extracted)
    misses = misses_of(comparisons)
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(report_text(header, comparisons, misses))

    if pending is not None:
        unlisted, stale = check_pending(pending, misses)
        if unlisted or stale:
            words = [f"misses not in {pending}: {', '.join('prediction:' + name for name in unlisted)}"] * bool(unlisted)
            words += [f"rows of {pending} with no miss: {', '.join('prediction:' + name for name in stale)}"] * bool(stale)
            raise PendingError("; ".join(words))
    return misses


def print_misses(misses):
    if not misses:
        print("prediction misses: none")
        return
    print("prediction misses:")
    for miss in misses:
        print(f"  {miss}")
