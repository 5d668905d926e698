# ==============================================================================
# mismatch.py    Gain errors under mismatch and the devices behind them
# ==============================================================================

import json
import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from mikbody import compare

EXTRACTED = "layout"
SIGMAS = 3

# The sum of squares must come nearer the Monte Carlo sigma than a factor of 2
# either way, so the bounds sit at the geometric middle, sqrt(2)
AGREEMENT = (1 / math.sqrt(2), math.sqrt(2))

# A figure and its signed parts are printed to ten digits; the follower's
# slopes pass through a shell variable and keep six
CONSISTENCY_PCT = 1e-4

# A part is named as setting the bound only when it gives more than the figure
# by this much, since a part alone in error gives the figure's own bound
PART_MARGIN_PCT = 1e-6

# Devices that together give this share of a variance are named as its sources
NAMED_SHARE = 0.9


class MismatchError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    """One signed gain of a bench, whose error is 100 (1 - sign x gain) in %."""
    name: str
    gain: str
    sign: int


@dataclass(frozen=True)
class Bench:
    name: str
    title: str
    figure: str
    parts: tuple

    @property
    def printed(self):
        return (self.figure, *(part.gain for part in self.parts))


BENCHES = {
    "follower": Bench("follower", "voltage gain error", "gain_error_pct",
                      (Part("Y1", "gain_y1", 1), Part("Y2", "gain_y2", -1), Part("Y3", "gain_y3", 1))),
    "mirror":   Bench("mirror", "current gain error", "gain_error_pct", (Part("Z", "current_gain", 1),)),
}


def signed_errors(bench, figures):
    return {part.name: 100.0 * (1.0 - part.sign * figures[part.gain]) for part in bench.parts}


def check_parts(bench, figures, where):
    # The figure is the largest error of the parts; a mismatch means a misread log
    largest = max(abs(error) for error in signed_errors(bench, figures).values())
    if abs(largest - figures[bench.figure]) > CONSISTENCY_PCT * max(1.0, abs(largest)):
        raise MismatchError(f"{where}: {bench.figure} = {figures[bench.figure]:.6g} is not the largest error of "
                            f"{', '.join(bench.printed[1:])} ({largest:.6g})")


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Limit:
    row: str
    value: float
    unit: str


def read_limit(path, bench):
    """The binding row of the limits file that judges the bench's figure."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"{path}: {error}") from None
    figure = f"{bench.name}.{bench.figure}"
    rows = [entry for entry in limits.get("spec", []) if isinstance(entry, dict)
            and entry.get("figure") == figure and not entry.get("stretch") and not entry.get("at")]
    if len(rows) != 1:
        raise MismatchError(f"{path}: {len(rows)} binding rows judge {figure}, not one")
    row = rows[0]
    if "min" in row or not compare.is_number(row.get("max")):
        raise MismatchError(f"{path}: the row {row.get('name')} must hold a numeric max alone")
    return Limit(str(row.get("name")), float(row["max"]), str(row.get("unit", "")))


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def read_figures(path, bench):
    figures = {name: figure_of(path, name) for name in bench.printed}
    check_parts(bench, figures, path)
    return figures


def figure_of(path, name):
    try:
        return compare.read_run_log(path, name)
    except compare.CompareError as error:
        raise MismatchError(str(error)) from None


def check_netlist(path, limit, corner, netlist=EXTRACTED):
    """That values.csv holds the row at the corner, simulated on the wanted netlist."""
    try:
        values = compare.Values(path, netlist)
        chosen = [(number, entry) for number, entry in values.lines
                  if entry["row"] == limit.row and entry["where"] == corner]
        if len(chosen) != 1:
            raise MismatchError(f"{path}: {len(chosen)} values of the row {limit.row} at {corner}, not one")
        values.number(*chosen[0])
    except compare.CompareError as error:
        raise MismatchError(str(error)) from None


def sample_folders(folder, corner):
    pattern = re.compile(rf"{re.escape(compare.folder_name(corner))}_sample_(\d+)")
    found = []
    if folder.is_dir():
        for path in folder.iterdir():
            match = pattern.fullmatch(path.name)
            if match and path.is_dir():
                found.append((int(match.group(1)), path))
    return [path for _, path in sorted(found)]


@dataclass
class Spread:
    bench: Bench
    corner: str
    limit: Limit
    nominal: dict
    samples: list    # (seed, figures) of each sample

    @property
    def values(self):
        return [figures[self.bench.figure] for _, figures in self.samples]

    def part_values(self, part):
        return [signed_errors(self.bench, figures)[part] for _, figures in self.samples]

    @property
    def mean(self):
        return statistics.fmean(self.values)

    @property
    def sigma(self):
        return statistics.stdev(self.values)

    @property
    def worst(self):
        """The largest error and the seed of its sample; the first of equal ones."""
        seed, figures = max(self.samples, key=lambda sample: sample[1][self.bench.figure])
        return figures[self.bench.figure], seed

    def part_mean(self, part):
        return statistics.fmean(self.part_values(part))

    def part_sigma(self, part):
        return statistics.stdev(self.part_values(part))

    @property
    def bound(self):
        """Mean plus 3 sigma and what sets it.

        The figure is an absolute value, so it folds a spread about zero and
        understates it; the signed error of each part is judged too, as its
        absolute mean plus 3 sigma, and the largest of all is kept.
        """
        found = (self.mean + SIGMAS * self.sigma, self.bench.figure)
        for part in self.bench.parts:
            value = abs(self.part_mean(part.name)) + SIGMAS * self.part_sigma(part.name)
            if value > found[0] + PART_MARGIN_PCT:
                found = (value, part.name)
        return found

    @property
    def met(self):
        return self.bound[0] <= self.limit.value

    @property
    def status(self):
        return "met" if self.met else "miss"


def read_spread(folder, bench, corner, samples, limit, netlist=EXTRACTED):
    """The figures of one signoff sim folder (BENCH at one corner with its samples)."""
    spec = Path(folder) / "spec"
    check_netlist(spec / "values.csv", limit, corner, netlist)
    runs = spec / bench.name
    nominal = read_figures(runs / compare.folder_name(corner) / "run.log", bench)

    if samples < 2:
        raise MismatchError(f"{runs}: a spread needs 2 samples or more, not {samples}")
    folders = sample_folders(runs, corner)
    if len(folders) != samples:
        raise MismatchError(f"{runs}: {len(folders)} sample runs at {corner}, not {samples}")
    read = []
    for path in folders:
        seed = int(path.name.rpartition("_")[2])
        read.append((seed, read_figures(path / "run.log", bench)))
    if all(figures == read[0][1] for _, figures in read):
        raise MismatchError(f"{runs}: every sample at {corner} printed the same figures, so mismatch did not act")
    return Spread(bench, corner, limit, nominal, read)


# ------------------------------------------------------------------------------
# Sensitivity
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str          # as in the design, M15 or R1
    instance: str      # as in the netlist, XM15
    model: str
    kind: str          # nmos, pmos or resistor
    sigma: float       # threshold in V, or relative body resistance
    width: float
    length: float


def join_lines(text):
    return re.sub(r"\n\+", " ", text)


def instance_values(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}


def devices_of(text, kit_path):
    """Every MOS and xhigh_po resistor of the netlist with the kit's mismatch sigma."""
    from mikbody import kit

    found = []
    for line in join_lines(text).split("\n"):
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        positional = [word for word in words if "=" not in word]
        model = positional[-1]
        values = instance_values(words)
        where = f"{words[0]} ({model})"
        # The kit draws one sample an instance and scales it by mult alone, so
        # copies made by m would move together
        try:
            multiplier, copies = float(values.get("mult", 1)), float(values.get("m", 1))
        except ValueError:
            raise MismatchError(f"{where}: cannot read mult or m") from None
        if copies != 1:
            raise MismatchError(f"{where}: m = {copies:g}; the study takes m = 1 only")
        if "fet" in model:
            kind = "pmos" if "pfet" in model else "nmos"
            width, length = number(values, "w", where), number(values, "l", where)
            sigma = kit.mismatch_coefficient(kit_path, model) / math.sqrt(width * length * multiplier)
        elif "res_xhigh_po" in model:
            kind = "resistor"
            body, width = kit.resistor_body(kit_path, model)
            length = number(values, "l", where)
            sigma = kit.resistor_mismatch_coefficient(kit_path, body) / math.sqrt(width * length * multiplier)
        else:
            continue
        found.append(Device(words[0][1:], words[0], model, kind, sigma, width, length))
    if not found:
        raise MismatchError("the netlist holds no MOS or xhigh_po resistor")
    return found


def number(values, key, where):
    try:
        value = float(values[key])
    except (KeyError, ValueError):
        raise MismatchError(f"{where}: no number {key}=") from None
    if not value > 0:
        raise MismatchError(f"{where}: {key} = {value:g} is not positive")
    return value


def shifted_netlist(text, device, steps):
    """The netlist with one device moved by steps of its sigma.

    A MOS gets a gate source, which moves its threshold as the kit's delvto
    does at DC: the magnitude of the threshold rises for positive steps. A
    resistor's length is scaled, as its body resistance scales with it.
    """
    lines = join_lines(text).split("\n")
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == [device.instance]]
    if len(hits) != 1:
        raise MismatchError(f"the netlist has {len(hits)} instances {device.instance}, not one")
    index = hits[0]
    words = lines[index].split()
    if device.kind == "resistor":
        scaled = [f"L={device.length * (1 + steps * device.sigma):.9g}" if word.lower().startswith("l=") else word
                  for word in words]
        lines[index] = " ".join(scaled)
        return "\n".join(lines)

    gate = words[2]
    shifted = f"{gate}_mm_{device.name}".lower()
    words[2] = shifted
    lines[index] = " ".join(words)
    sign = -1 if device.kind == "nmos" else 1
    source = f"Vmm_{device.name} {shifted} {gate} dc {sign * steps * device.sigma:.9g}"
    ends = [number for number, line in enumerate(lines) if re.match(r"(?i)\.ends\b", line.strip())]
    if not ends:
        raise MismatchError("the netlist has no .ends")
    lines.insert(ends[0], source)
    return "\n".join(lines)


@dataclass
class Sensitivity:
    """Half the change of each signed error between +1 and -1 sigma of each device, in %.

    The figure's change is that of the part with the largest error at nominal,
    with the sign of that error, since the figure folds the parts.
    """
    bench: Bench
    corner: str
    figure_part: str
    changes: dict    # device name: {figure or part: change}

    def sigma(self, name):
        return math.sqrt(sum(change[name] ** 2 for change in self.changes.values()))

    def shares(self, name):
        total = sum(change[name] ** 2 for change in self.changes.values())
        if total == 0:
            raise MismatchError(f"{self.bench.name} at {self.corner}: no device moves {name}")
        return sorted(((change[name] ** 2 / total, device) for device, change in self.changes.items()), reverse=True)

    def named(self, name, share=NAMED_SHARE):
        """The fewest devices, largest first, that give the share of the variance."""
        chosen, total = [], 0.0
        for part, device in self.shares(name):
            chosen.append((device, part))
            total += part
            if total >= share:
                break
        return chosen

    def group_shares(self, name, groups):
        shares = dict((device, part) for part, device in self.shares(name))
        found = []
        for title, members in groups:
            found.append((title, sum(shares.get(member, 0.0) for member in members)))
        return found


def sensitivity_of(bench, corner, nominal, plus, minus):
    """nominal: the figures without a shift; plus, minus: {device: figures} at +1 and -1 sigma."""
    if set(plus) != set(minus) or not plus:
        raise MismatchError(f"{bench.name} at {corner}: the runs at +1 and -1 sigma differ in their devices")
    errors = signed_errors(bench, nominal)
    figure_part = max(errors, key=lambda part: abs(errors[part]))
    sign = 1 if errors[figure_part] >= 0 else -1
    changes = {}
    for device in plus:
        high, low = signed_errors(bench, plus[device]), signed_errors(bench, minus[device])
        change = {part: (high[part] - low[part]) / 2 for part in high}
        change[bench.figure] = sign * change[figure_part]
        changes[device] = change
    return Sensitivity(bench, corner, figure_part, changes)


def agreement(monte_carlo, summed):
    ratio = summed / monte_carlo if monte_carlo > 0 else math.inf
    return ratio, AGREEMENT[0] <= ratio <= AGREEMENT[1]


# ------------------------------------------------------------------------------
# Run record
# ------------------------------------------------------------------------------

RECORD_KEYS = {"command", "commit", "config", "netlist", "same_netlist", "samples", "seed", "corners",
               "times", "sensitivity_times"}


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing: the study has not run into this folder")
    try:
        record = json.loads(path.read_text(), parse_constant=compare.refuse_constant)
    except (OSError, json.JSONDecodeError, compare.CompareError) as error:
        raise MismatchError(f"{path}: {error}") from None
    if not isinstance(record, dict) or set(record) != RECORD_KEYS:
        raise MismatchError(f"{path}: the record holds exactly {sorted(RECORD_KEYS)}")
    if not isinstance(record["samples"], int) or record["samples"] < 2:
        raise MismatchError(f"{path}: samples must be 2 or more")
    return record


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def show(value, digits=3):
    return f"{value:.{digits}g}"


def percent(value):
    return f"{value:.3f} %"


def bound_text(spread):
    value, source = spread.bound
    if source == spread.bench.figure:
        return percent(value)
    return f"{percent(value)} ({source})"


def names_text(sensitivity, name):
    return ", ".join(f"{device} {part * 100:.0f} %" for device, part in sensitivity.named(name))


SPREAD_COLUMNS = ["corner", "error", "limit", "nominal", "mean", "sigma", "worst", "mean + 3 sigma", "status",
                  "spread set by"]


def spread_cells(spread, sensitivity):
    worst, seed = spread.worst
    named = names_text(sensitivity, spread.bench.figure) if sensitivity else "not run"
    return [spread.corner, spread.bench.title, f"{show(spread.limit.value)} {spread.limit.unit}",
            percent(spread.nominal[spread.bench.figure]), percent(spread.mean), percent(spread.sigma),
            f"{percent(worst)} (seed {seed})", bound_text(spread), spread.status, named]


def table_row(cells):
    return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"


def markdown(spreads, sensitivities, record, groups):
    """spreads: [Spread]; sensitivities: {(bench, corner): Sensitivity}; groups: [(title, [devices])]."""
    row = table_row
    samples, command, commit = record["samples"], record["command"], record["commit"]
    lines = [
        f"<!-- Generated by: {command} -->",
        "<!-- Do not edit; run the study again. -->",
        "",
        "# Gain errors under mismatch",
        "",
        "The voltage gain error (follower bench) and the current gain error (mirror bench) of the conveyor are "
        f"simulated on the extracted netlist over {samples} mismatch samples at each corner, with fixed seeds "
        f"(`signoff sim {record['config']} BENCH --samples {samples} --corner CORNER --seed {record['seed']}`). "
        f"Written by `{command}` at commit {commit}.",
        "",
        "## 1 Spread over the samples",
        "",
        "The table gives each error at each corner. Nominal is the run without mismatch, and worst is the "
        "largest error of a sample, named by its seed. Each figure is the absolute value of the error of one or "
        "more parts, so mean plus 3 sigma is also taken on the signed error of each part as its absolute mean "
        "plus 3 sigma, and the largest is kept, with the part named where it sets it. The devices named give "
        f"{NAMED_SHARE * 100:.0f} % of the variance of the sensitivity run, with their shares.",
        "",
        row(SPREAD_COLUMNS),
        row(["---"] * len(SPREAD_COLUMNS)),
    ]
    for spread in spreads:
        lines.append(row(spread_cells(spread, sensitivities.get((spread.bench.name, spread.corner)))))

    lines += ["", "The signed error of each part is 100 (1 - s gain), with s = +1, -1, +1 for the gains from Y1, "
              "Y2, Y3 to X and s = +1 for the current gain from X to Z. The gain column gives the mean of s gain.",
              "", row(["corner", "part", "nominal", "mean", "sigma", "mean gain", "abs(mean) + 3 sigma",
                       "spread set by"]),
              row(["---"] * 8)]
    for spread in spreads:
        nominal = signed_errors(spread.bench, spread.nominal)
        sensitivity = sensitivities.get((spread.bench.name, spread.corner))
        for part in spread.bench.parts:
            mean, sigma = spread.part_mean(part.name), spread.part_sigma(part.name)
            lines.append(row([spread.corner, part.name, percent(nominal[part.name]), percent(mean), percent(sigma),
                              f"{1 - mean / 100:.4f}", percent(abs(mean) + SIGMAS * sigma),
                              names_text(sensitivity, part.name) if sensitivity else "not run"]))

    lines += ["", "## 2 Sources of the spread", "",
              f"Each MOS of the schematic netlist (`{record['netlist']}`) is moved by plus and minus its threshold "
              "sigma, the kit's coefficient over sqrt(W L), through a source in series with its gate. Each xhigh_po "
              "resistor is moved by plus and minus its body sigma, the kit's sw_mm_sky130_fd_pr__res_xhigh_po over "
              "sqrt(W L) with the width of the kit's wrapper, by scaling its length. The kit's separate term for the "
              "heads is left out, as the heads are well below a thousandth of the body. Half the difference of "
              "the two runs is "
              "the device's share of the sigma of each signed error, and the shares are summed in squares. "
              f"The sum must lie within a factor of {AGREEMENT[1]:.3g} of the Monte Carlo sigma.",
              ""]
    if record["same_netlist"]:
        lines += [f"The schematic netlist of the sign-off configuration, which its layout is checked against, equals "
                  f"`{record['netlist']}`.", ""]
    else:
        lines += [f"The schematic netlist of the sign-off configuration differs from `{record['netlist']}`, "
                  "so the two sides of the comparison are not of the same design.", ""]
    lines += [row(["corner", "part", "Monte Carlo sigma", "sum of squares", "ratio", "agreement"]),
              row(["---"] * 6)]
    for spread in spreads:
        sensitivity = sensitivities.get((spread.bench.name, spread.corner))
        if sensitivity is None:
            continue
        for part in spread.bench.parts:
            monte_carlo, summed = spread.part_sigma(part.name), sensitivity.sigma(part.name)
            ratio, agreed = agreement(monte_carlo, summed)
            label = part.name + " (sets the figure)" * (part.name == sensitivity.figure_part)
            lines.append(row([spread.corner, f"{spread.bench.name} {label}", percent(monte_carlo), percent(summed),
                              f"{ratio:.2f}", "within" if agreed else "outside"]))

    keys = list(sensitivities)
    lines += ["", "The share of each group of devices in the variance of each figure is given below.", "",
              row(["group"] + [f"{bench} at {corner}" for bench, corner in keys]), row(["---"] * (len(keys) + 1))]
    for index, (title, _) in enumerate(groups):
        cells = [title]
        for key in keys:
            sensitivity = sensitivities[key]
            cells.append(f"{sensitivity.group_shares(sensitivity.bench.figure, groups)[index][1] * 100:.1f} %")
        lines.append(row(cells))

    lines += ["", "## 3 Run time", "",
              "The wall time of each `signoff sim` run includes the extraction of the layout and the nominal run. "
              "The core time per sample is the wall time on the cores given, over the samples.", "",
              row(["corner", "run", "cores", "wall", "core time per sample"]), row(["---"] * 5)]
    for entry in record["times"]:
        lines.append(row([entry["corner"], f"{entry['bench']} bench", entry["cores"], f"{entry['seconds']:.0f} s",
                          f"{entry['seconds'] * entry['cores'] / samples:.1f} s"]))
    for entry in record["sensitivity_times"]:
        lines.append(row([entry["corner"], f"sensitivity, {entry['runs']} runs", entry["cores"],
                          f"{entry['seconds']:.0f} s", ""]))
    return "\n".join(lines) + "\n"


def rst(spreads, sensitivities, record, name="mismatch_gain_table.rst"):
    command, commit = record["command"], record["commit"]
    lines = [
        ".. " + "=" * 77,
        f".. {name}    Gain errors under mismatch",
        ".. " + "=" * 77,
        f".. Generated by: {command}",
        ".. Do not edit; run the study again.",
        "",
        f"The gain errors over {record['samples']} mismatch samples of the extracted netlist at each corner are "
        f"given below, as run by ``{command}`` at commit {commit}. Mean plus 3 sigma names the signed part that "
        "sets it where that part gives more than the figure.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 8 12 7 8 8 8 14 12 7 16",
        "",
    ]
    for cells in [SPREAD_COLUMNS] + [spread_cells(spread, sensitivities.get((spread.bench.name, spread.corner)))
                                     for spread in spreads]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}".rstrip())
    return "\n".join(lines) + "\n"
