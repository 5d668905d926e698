# ==============================================================================
# mismatch_gain.py    Gain errors under mismatch and their sources
# ==============================================================================

# Run from the repository root, after the views are built:
#
#     PYTHONPATH=. python3 benches/study/mismatch_gain.py [--corner tt] [--samples 40] [--jobs 2]
#
# Each corner and bench runs as its own signoff sim folder under --out, and the
# sensitivity runs go to --out/sensitivity. --report-only writes the report and
# the datasheet table again from those folders.

import argparse
import json
import os
import re
import shlex
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mikbody import compare, kit, mismatch  # noqa: E402

CONFIG = "signoff/ddcc.toml"
LIMITS = "signoff/ddcc.limits.toml"
NETLIST = "netlist/ddcc.spice"
SCRIPT = "benches/study/mismatch_gain.py"
RECORD = "run.json"
BENCHES = ("follower", "mirror")
SIMULATION_TIMEOUT = 3600
NGSPICE_TIMEOUT = 300

# Exit codes: every figure read and within, a run or reading failed, a bound missed
DONE, FAILED, MISSED = 0, 1, 2

GROUPS = [
    ("input halves M1 to M4",   ["M1", "M2", "M3", "M4"]),
    ("replica halves M5, M6",   ["M5", "M6"]),
    ("loads M9, M10",           ["M9", "M10"]),
    ("sinks M15, M16",          ["M15", "M16"]),
    ("sources M17, M18",        ["M17", "M18"]),
    ("resistors R1 to R4",      ["R1", "R2", "R3", "R4"]),
]
OTHERS = "bias loops and reference"


class StudyError(RuntimeError):
    pass


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return f"{head} with local changes" if git("status", "--porcelain", "--untracked-files=no") else head


def core_shares(jobs, count):
    """Cores of each of count runs and the runs at once, within jobs cores."""
    if count >= jobs:
        return [1] * count, jobs
    return [jobs // count + (index < jobs % count) for index in range(count)], count


# ------------------------------------------------------------------------------
# Monte Carlo runs
# ------------------------------------------------------------------------------

def sim_folder(out, corner, bench):
    return Path(out) / compare.folder_name(corner) / f"ddcc.sim.{bench}"


def simulate(config, bench, corner, samples, seed, cores, folder):
    """One signoff sim of a bench at one corner; its wall time in seconds."""
    command = ["signoff", "sim", config, bench, "--samples", str(samples), "--corner", corner,
               "--seed", str(seed), "--out", str(folder), "-j", str(cores)]
    log = folder.parent / f"sim.{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   start_new_session=True, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except OSError as error:
        raise StudyError(f"{shlex.join(command)} did not start: {error}") from None
    try:
        output, _ = process.communicate(timeout=SIMULATION_TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        process.communicate()
        raise StudyError(f"{shlex.join(command)} took more than {SIMULATION_TIMEOUT} s") from None
    seconds = time.monotonic() - start
    log.write_text(f"$ {shlex.join(command)}\n{output}")

    # signoff sim exits 1 on a missed row too, so only its closing line tells a finished run
    lines = [line.strip() for line in output.strip().split("\n") if line.strip()]
    if process.returncode not in (0, 1) or not lines or not lines[-1].startswith("Not a sign-off"):
        raise StudyError(f"signoff sim {bench} at {corner} did not finish (exit {process.returncode}; see {log})")
    if compare.SIMULATION_ERROR.search(output) or re.search(r"\bruns? failed\b", output):
        raise StudyError(f"signoff sim {bench} at {corner} reported a failed run (see {log})")
    if "Extracted netlists" not in lines[-1]:
        raise StudyError(f"signoff sim {bench} at {corner} did not run the extracted netlist (see {log})")
    return seconds


def simulate_all(config, corners, samples, seed, jobs, out):
    tasks = [(corner, bench) for corner in corners for bench in BENCHES]
    cores, workers = core_shares(jobs, len(tasks))
    with ThreadPoolExecutor(workers) as pool:
        futures = [(corner, bench, share,
                    pool.submit(simulate, config, bench, corner, samples, seed, share, sim_folder(out, corner, bench)))
                   for (corner, bench), share in zip(tasks, cores)]
        times, failures = [], []
        for corner, bench, share, future in futures:
            try:
                times.append({"corner": corner, "bench": bench, "cores": share, "seconds": future.result()})
            except StudyError as error:
                failures.append(str(error))
    if failures:
        raise StudyError("\n".join(failures))
    return times


# ------------------------------------------------------------------------------
# Sensitivity runs
# ------------------------------------------------------------------------------

def bench_body(bench):
    # The committed deck less its title line; signoff gives it the models and the cell
    path = ROOT / "benches" / f"{bench}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error}") from None
    if re.search(r"(?im)^\s*\.(include|lib)\b", text):
        raise StudyError(f"{path} loads its own models, which this deck would load twice")
    body = text.split("\n", 1)[1]
    if not re.search(r"(?im)^\.control\b", body):
        raise StudyError(f"{path} has no .control section")
    # ten digits, as signoff prints them
    return re.sub(r"(?im)^\.control\b", ".control\nset numdgt=10", body, count=1)


def sensitivity_deck(header, corner, netlist, body, bench, label):
    return f"* {bench} bench at {corner.name}, {label}\n{header}.param vdd={corner.vdd:g}\n{netlist}\n{body}"


def sensitivity_folder(out, corner, bench):
    return Path(out) / "sensitivity" / compare.folder_name(corner) / bench


def run_deck(folder, text):
    try:
        status, _ = kit.run_ngspice(folder, "sensitivity", text, NGSPICE_TIMEOUT)
    except kit.KitError as error:
        raise StudyError(str(error)) from None
    if status != 0:
        raise StudyError(f"{folder}: ngspice exited with {status}")


def sensitivity_runs(netlist_path, corner, jobs, out):
    """Runs every device of the netlist at +1 and -1 sigma at one corner; the record of the runs."""
    text = Path(netlist_path).read_text()
    kit_path = kit.kit_path()
    devices = mismatch.devices_of(text, kit_path)
    header = kit.model_header(kit_path, corner)
    decks = []
    for bench in BENCHES:
        body = bench_body(bench)
        folder = sensitivity_folder(out, corner.name, bench)
        decks.append((folder / "nominal", sensitivity_deck(header, corner, text, body, bench, "nominal")))
        for device in devices:
            for steps, word in ((1, "plus"), (-1, "minus")):
                label = f"{device.name} at {steps:+d} sigma"
                shifted = mismatch.shifted_netlist(text, device, steps)
                decks.append((folder / f"{device.name}_{word}", sensitivity_deck(header, corner, shifted, body,
                                                                                  bench, label)))
    start = time.monotonic()
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        futures = [pool.submit(run_deck, folder, deck) for folder, deck in decks]
        failures = []
        for future in futures:
            try:
                future.result()
            except StudyError as error:
                failures.append(str(error))
    if failures:
        raise StudyError("\n".join(failures[:5]))
    return {"corner": corner.name, "runs": len(decks), "cores": max(1, jobs), "seconds": time.monotonic() - start,
            "devices": [device.name for device in devices]}


def read_sensitivity(out, corner, bench, devices):
    folder = sensitivity_folder(out, corner, bench.name)
    log = "sensitivity.log"
    nominal = mismatch.read_figures(folder / "nominal" / log, bench)
    plus = {device: mismatch.read_figures(folder / f"{device}_plus" / log, bench) for device in devices}
    minus = {device: mismatch.read_figures(folder / f"{device}_minus" / log, bench) for device in devices}
    return mismatch.sensitivity_of(bench, corner, nominal, plus, minus)


def groups_of(devices):
    listed = {name for _, members in GROUPS for name in members}
    unknown = sorted(listed - set(devices))
    if unknown:
        raise StudyError(f"the netlist has no {', '.join(unknown)}; the groups of {SCRIPT} need them")
    return GROUPS + [(OTHERS, [device for device in devices if device not in listed])]


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def same_netlist(config, netlist):
    # The sign-off simulates the schematic named in the configuration
    try:
        cells = tomllib.loads((ROOT / config).read_text()).get("cell", [])
        schematic = next(cell["schematic"] for cell in cells if cell.get("name") == "ddcc")
        return (ROOT / schematic).read_text() == (ROOT / netlist).read_text()
    except (OSError, tomllib.TOMLDecodeError, StopIteration, KeyError, TypeError):
        return False


def read_all(out, record):
    spreads, sensitivities, groups = [], {}, None
    for corner in record["corners"]:
        for name in BENCHES:
            bench = mismatch.BENCHES[name]
            limit = mismatch.read_limit(ROOT / LIMITS, bench)
            spreads.append(mismatch.read_spread(sim_folder(out, corner, name), bench, corner, record["samples"],
                                                limit))
    for entry in record["sensitivity_times"]:
        groups = groups_of(entry["devices"])
        for name in BENCHES:
            sensitivities[(name, entry["corner"])] = read_sensitivity(out, entry["corner"], mismatch.BENCHES[name],
                                                                     entry["devices"])
    return spreads, sensitivities, groups or groups_of([])


def write_outputs(spreads, sensitivities, groups, record, report, table):
    for path, text in ((report, mismatch.markdown(spreads, sensitivities, record, groups)),
                       (table, mismatch.rst(spreads, sensitivities, record, Path(table).name))):
        path = ROOT / path
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"mismatch_gain: {path}")


def print_summary(spreads, sensitivities):
    print(f"{'corner':<8} {'error':<20} {'nominal':>8} {'mean':>8} {'sigma':>8} {'worst':>8} {'bound':>8} "
          f"{'limit':>6}  status  spread set by")
    for spread in spreads:
        sensitivity = sensitivities.get((spread.bench.name, spread.corner))
        named = mismatch.names_text(sensitivity, spread.bench.figure) if sensitivity else "not run"
        print(f"{spread.corner:<8} {spread.bench.title:<20} {spread.nominal[spread.bench.figure]:>8.3f} "
              f"{spread.mean:>8.3f} {spread.sigma:>8.3f} {spread.worst[0]:>8.3f} {spread.bound[0]:>8.3f} "
              f"{spread.limit.value:>6g}  {spread.status:<6}  {named}")


def disagreements(spreads, sensitivities):
    found = []
    for spread in spreads:
        sensitivity = sensitivities.get((spread.bench.name, spread.corner))
        for part in spread.bench.parts if sensitivity else ():
            ratio, agreed = mismatch.agreement(spread.part_sigma(part.name), sensitivity.sigma(part.name))
            if not agreed:
                found.append(f"{spread.bench.name} {part.name} at {spread.corner}: the sum of squares is {ratio:.2f} "
                             "times the Monte Carlo sigma")
    return found


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="voltage and current gain errors under mismatch, and the devices that set their spread",
        epilog=f"exit {DONE}: every mean + 3 sigma within its limit; {MISSED}: one or more past it; "
               f"{FAILED}: a run or a reading failed, or the sum of squares left the Monte Carlo sigma")
    parser.add_argument("--corner", action="append", help="this corner only; may repeat (default: every corner)")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--seed", type=int, default=0, help="signoff sim's draw of samples")
    parser.add_argument("--jobs", type=int, default=1, help="cores in all")
    parser.add_argument("--netlist", default=NETLIST, help="schematic netlist of the sensitivity runs")
    parser.add_argument("--out", default="build/study/mismatch")
    parser.add_argument("--report", default="reports/mismatch_gain.md")
    parser.add_argument("--table", default="doc/mismatch_gain_table.rst")
    parser.add_argument("--report-only", action="store_true", help="read the runs in --out again, run nothing")
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out

    try:
        if arguments.report_only:
            record = mismatch.read_record(out / RECORD)
        else:
            if arguments.samples < 2 or arguments.jobs < 1:
                parser.error("--samples takes 2 or more and --jobs 1 or more")
            corners = kit.read_corners(ROOT / LIMITS)
            names = [corner.name for corner in corners]
            unknown = sorted(set(arguments.corner or []) - set(names))
            if unknown:
                parser.error(f"no corner {', '.join(unknown)}; the limits name {', '.join(names)}")
            chosen = [corner for corner in corners if not arguments.corner or corner.name in arguments.corner]
            given = argv if argv is not None else sys.argv[1:]
            record = {
                "command": shlex.join(["PYTHONPATH=.", "python3", SCRIPT] + given),
                "commit": commit(),
                "config": CONFIG,
                "netlist": arguments.netlist,
                "same_netlist": same_netlist(CONFIG, arguments.netlist),
                "samples": arguments.samples,
                "seed": arguments.seed,
                "corners": [corner.name for corner in chosen],
                "times": [],
                "sensitivity_times": [],
            }
            if not record["same_netlist"]:
                print(f"mismatch_gain: the schematic of {CONFIG} differs from {arguments.netlist}", file=sys.stderr)
            (out / RECORD).unlink(missing_ok=True)
            record["times"] = simulate_all(CONFIG, record["corners"], arguments.samples, arguments.seed,
                                           arguments.jobs, out)
            for corner in chosen:
                record["sensitivity_times"].append(sensitivity_runs(ROOT / arguments.netlist, corner,
                                                                    arguments.jobs, out))
            out.mkdir(parents=True, exist_ok=True)
            (out / RECORD).write_text(json.dumps(record, indent=2) + "\n")

        spreads, sensitivities, groups = read_all(out, record)
    except (StudyError, mismatch.MismatchError, kit.KitError, OSError) as error:
        print(f"mismatch_gain: {error}", file=sys.stderr)
        return FAILED

    print_summary(spreads, sensitivities)
    write_outputs(spreads, sensitivities, groups, record, arguments.report, arguments.table)
    found = disagreements(spreads, sensitivities)
    for line in found:
        print(f"mismatch_gain: {line}", file=sys.stderr)
    if found:
        return FAILED
    return DONE if all(spread.met for spread in spreads) else MISSED


if __name__ == "__main__":
    sys.exit(main())
