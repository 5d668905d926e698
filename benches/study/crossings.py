# ==============================================================================
# crossings.py    Benches of the conveyor at the crossings of the plan
# ==============================================================================

# Run by hand from the repository root, after make views:
#
#     PYTHONPATH=. python3 benches/study/crossings.py [--jobs 3] [--report-only]
#
# signoff sim extracts build/gds/ddcc.gds with Magic in each of its runs but
# does not build it. A run refuses to start while make views has work to do.

import argparse
import json
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from mikbody import conditions, crossings, kit  # noqa: E402
from mikbody.compare import SIMULATION_TIMEOUT  # noqa: E402

DESIGN = ROOT / "design" / "ddcc.toml"
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"
CONFIG = ROOT / "signoff" / "ddcc.toml"
SCRIPT = "benches/study/crossings.py"
NAME_LINE = re.compile(r'^name([ \t]*)=([ \t]*)"ddcc"[ \t]*$', re.MULTILINE)
NOT_MEASURED = re.compile(r"^row (\S+), not measured: (.*)$", re.MULTILINE)


class StepError(RuntimeError):
    pass


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return f"{head} with local changes" if git("status", "--porcelain", "--untracked-files=no") else head


def tail(text):
    lines = [line.strip() for line in text.strip().split("\n") if line.strip()]
    return lines[-1] if lines else "no output"


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def corner_lines(corner):
    lines = ["[[corner]]", f'name    = "{corner.name}"', f'process = "{corner.process}"',
             f"vdd     = {corner.vdd:g}", f"temp    = {corner.temp:g}"]
    if corner.res != "nom" or corner.cap != "nom":
        lines += [f'res     = "{corner.res}"', f'cap     = "{corner.cap}"']
    return lines


def configuration(folder, corners):
    """A copy of the sign-off configuration under the study's name, with a corner for each crossing."""
    # the top-level name sits above the first table; the cell below is also named ddcc
    text = CONFIG.read_text()
    first = re.search(r"^\[", text, re.MULTILINE)
    head, body = text[:first.start()] if first else text, text[first.start():] if first else ""
    if len(NAME_LINE.findall(head)) != 1:
        raise StepError(f"{CONFIG} has no single top-level line 'name = \"ddcc\"' to rename")
    text = NAME_LINE.sub(lambda match: f'name{match[1]}={match[2]}"{crossings.NAME}"', head) + body
    rule = "# " + "-" * 78
    lines = [text.rstrip("\n"), "", rule, "# Crossings of design/ddcc.toml", rule]
    for corner in corners:
        lines += [""] + corner_lines(corner)
    path = folder / f"{crossings.NAME}.toml"
    path.write_text("\n".join(lines) + "\n")

    expected = tomllib.loads(CONFIG.read_text())
    expected["name"] = crossings.NAME
    expected["corner"] = expected.get("corner", []) + [tomllib.loads("\n".join(corner_lines(corner)))["corner"][0]
                                                       for corner in corners]
    if tomllib.loads(path.read_text()) != expected:
        raise StepError(f"{path} differs from {CONFIG} in more than its name and the crossings")

    result = subprocess.run(["signoff", "validate", os.path.relpath(path, ROOT)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise StepError(f"signoff validate refused {path}: {tail(result.stdout + result.stderr)}")
    return path


def views_current():
    result = subprocess.run(["make", "-q", "views"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StepError("the views are not up to date with the sizes and the package; run make views first")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(config, runs, logs, bench, netlist, crossing):
    """One signoff sim of a bench at a crossing, in a folder of its own; its time in seconds."""
    folder = runs.folder(bench, netlist, crossing)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", os.path.relpath(config, ROOT), bench, "--corner", crossing,
               "--out", os.path.relpath(folder, ROOT), "-j", "1"]
    if netlist == "schematic":
        command.append("--schematic")
    log = logs / f"{bench}.{netlist}.{crossing}.log"
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               env=dict(os.environ, OMP_NUM_THREADS="1"), start_new_session=True)
    try:
        output, _ = process.communicate(timeout=SIMULATION_TIMEOUT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        output, _ = process.communicate()
        log.write_text(f"$ {shlex.join(command)}\n{output}")
        raise StepError(f"{bench} {netlist} {crossing}: more than {SIMULATION_TIMEOUT} s (see {log})") from None
    log.write_text(f"$ {shlex.join(command)}\n{output}")

    # signoff sim exits 1 on a missed row too, so only its closing line tells a finished run
    if process.returncode not in (0, 1) or not tail(output).startswith("Not a sign-off"):
        raise StepError(f"{bench} {netlist} {crossing}: signoff sim did not finish ({tail(output)}; see {log})")
    if broken := NOT_MEASURED.search(output):
        raise StepError(f"{bench} {netlist} {crossing}: {broken[1]} was not measured ({broken[2]}; see {log})")
    return time.monotonic() - start


def finish(futures):
    """Waits for the submitted runs; every failure is collected, then raised together."""
    failures = []
    for future in as_completed(futures):
        item = " ".join(futures[future])
        try:
            print(f"{item}: {future.result():.0f} s", flush=True)
        except (StepError, OSError) as error:
            print(f"{item}: {error}", file=sys.stderr, flush=True)
            failures.append(str(error))
    if failures:
        raise StepError(f"{len(failures)} of {len(futures)} runs failed; the first: {failures[0]}")


def study(arguments, runs, rows, names, corners):
    views_current()
    out = ROOT / arguments.out
    logs = out / "logs"
    record = out / "made.json"
    record.unlink(missing_ok=True)
    shutil.rmtree(logs, ignore_errors=True)
    logs.mkdir(parents=True)
    config = configuration(out, corners)

    # no folder of an earlier study may be read as this one's
    for folder in Path(runs.root).glob(f"{crossings.NAME}.sim.*"):
        shutil.rmtree(folder)

    # The short benches queue behind the schematic PSRR runs and fill the
    # cores that those leave idle; the extracted PSRR runs wait for the pick.
    made, start = commit(), time.monotonic()
    pool = ThreadPoolExecutor(arguments.jobs)
    try:
        def submit(items):
            return {pool.submit(simulate, config, runs, logs, *item): item for item in items}

        schematic = submit([(crossings.PICKED, "schematic", name) for name in names])
        extracted = submit([(bench, "extracted", name) for bench in crossings.BENCHES for name in names])
        finish(schematic)
        picks = crossings.picks_of(crossings.schematic_entries(runs, rows, names))
        print(f"{crossings.PICKED} on the extracted netlist at {', '.join(picks)}", flush=True)
        extracted |= submit([(crossings.PICKED, "extracted", name) for name in picks])
        finish(extracted)
    finally:
        pool.shutdown(cancel_futures=True)

    command = shlex.join(["PYTHONPATH=.", "python3", SCRIPT] + arguments.argv)
    record.write_text(json.dumps({"command": command, "commit": made, "jobs": arguments.jobs,
                                  "seconds": round(time.monotonic() - start)}, indent=2) + "\n")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="run the benches on the extracted netlist at the crossings of design/ddcc.toml; "
                    "needs make views first, since signoff sim extracts build/gds/ddcc.gds but does not build it")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at once, one core each")
    parser.add_argument("--report-only", action="store_true",
                        help="rebuild the table and the report from the run folders without simulating")
    parser.add_argument("--out", default="build/study/crossings", help="configuration, logs and the run's record")
    parser.add_argument("--runs", default="build/signoff", help="where the signoff sim folders go")
    parser.add_argument("--report", default="reports/crossings.md")
    parser.add_argument("--table", default="doc/crossings_table.rst")
    arguments = parser.parse_args(argv)
    arguments.argv = list(argv if argv is not None else sys.argv[1:])
    if arguments.jobs < 1:
        parser.error("--jobs must be 1 or more")

    runs = crossings.Runs(ROOT / arguments.runs)
    try:
        corners = kit.read_crossings(DESIGN)
        names = [corner.name for corner in corners]
        rows, benches = crossings.read_rows(LIMITS, CONFIG)
        design = conditions.read(DESIGN)
        codes = (design.lowest_code, design.code, design.highest_code)
        if not arguments.report_only:
            (ROOT / arguments.out).mkdir(parents=True, exist_ok=True)
            study(arguments, runs, rows, names, corners)

        record = ROOT / arguments.out / "made.json"
        if not record.is_file():
            raise StepError(f"{record} is missing: no study has finished since the last one started")
        made = json.loads(record.read_text())
        found = crossings.read_study(runs, rows, benches, names, codes)
    except (StepError, crossings.CrossingsError, kit.KitError, conditions.ConditionsError,
            OSError, json.JSONDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    for path, text in ((arguments.table, crossings.rst(found, made["command"], made["commit"])),
                       (arguments.report, crossings.markdown(found, made["command"], made["commit"],
                                                             made.get("seconds")))):
        (ROOT / path).parent.mkdir(parents=True, exist_ok=True)
        (ROOT / path).write_text(text)
        print(f"crossings: {path}")
    for entry in found.misses() + found.misses(stretch=True):
        print(f"  {entry.row.name}{' (stretch)' * entry.row.stretch} misses: {entry.text()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
