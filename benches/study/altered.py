# ==============================================================================
# altered.py    Sizing and schematic runs of the altered specifications
# ==============================================================================

# Run from the repository root:
#
#     PYTHONPATH=. python3 benches/study/altered.py [--case NAME] [--sizes FILE] [--corner tt]
#
# Each case of design/variants is sized, emitted, netlisted and simulated in
# its own folder under --out, and the cases run go to the report and to the
# datasheet's table.

import argparse
import os
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import variants  # noqa: E402
from mikbody import altered  # noqa: E402
from mikbody.compare import SIMULATION_ERROR  # noqa: E402

VARIANTS = ROOT / "design" / "variants"
DESIGN = ROOT / "design" / "ddcc.toml"
LIMITS = ROOT / "signoff" / "ddcc.limits.toml"
SCRIPT = "benches/study/altered.py"

# mikbody size: sizes written, or no point meets every target
WRITTEN, UNMET = 0, 3


class StepError(RuntimeError):
    pass


def environment():
    # one thread for each ngspice run, the search's workers included
    return dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1")


def step(what, command, log, allowed=(0,)):
    """Runs a command from the root with its output in log; its exit code and output."""
    result = subprocess.run([str(word) for word in command], cwd=ROOT, env=environment(),
                            capture_output=True, text=True)
    Path(log).write_text(f"$ {shlex.join(str(word) for word in command)}\n{result.stdout}{result.stderr}")
    if result.returncode not in allowed:
        raise StepError(f"{what} exited with {result.returncode} ({tail(result.stdout + result.stderr)}; see {log})")
    return result.returncode, result.stdout


def tail(text):
    lines = [line.strip() for line in text.strip().split("\n") if line.strip()]
    return lines[-1] if lines else "no output"


def commit():
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    return f"{head} with local changes" if git("status", "--porcelain", "--untracked-files=no") else head


# ------------------------------------------------------------------------------
# One case
# ------------------------------------------------------------------------------

def inputs(variant, folder):
    """The altered limits, design file and configuration of a case."""
    limits = folder / "ddcc.limits.toml"
    limits.write_text(altered.altered_limits(LIMITS.read_text(), variant.limits, str(LIMITS)))
    design = folder / "design.toml"
    design.write_text(altered.altered_design(DESIGN.read_text(), variant.conditions, str(DESIGN)))
    netlist = folder / "netlist" / "ddcc.spice"
    decks = folder / "benches"
    config = variants.configuration(folder, netlist, limits=limits, decks=decks)

    # the scratch configuration must reach none of the committed files it replaces
    text = config.read_text()
    if f'include = "{limits}"' not in text or f'schematic = "{netlist}"' not in text or \
            text.count('deck = "') != text.count(f'deck = "{decks}/'):
        raise StepError(f"{config} still points at committed files; signoff/ddcc.toml changed its layout")
    return limits, design, config


def size(folder, limits, design, config, jobs, case):
    sizes = folder / "ddcc.sizes.toml"
    command = [sys.executable, "-m", "mikbody", "size", "--limits", limits, "--config", config,
               "--design", design, "--out", sizes, "--jobs", jobs]
    code, _ = step("mikbody size", command, folder / "size.log", (WRITTEN, UNMET))
    if code == UNMET:
        case.reason = f"mikbody size exit {UNMET}, no point meets every target"
        return None
    case.sizes = "written"
    return sizes


def simulate(folder, config, benches, corners, jobs):
    command = ["signoff", "sim", config, *benches, "--schematic", "--out", folder / "run", "-j", jobs]
    if corners:
        command += ["--corner", ",".join(corners)]
    # signoff sim exits 1 on a missed row too, so only its closing line tells a finished run
    _, output = step("signoff sim", command, folder / "sim.log", (0, 1))
    if not tail(output).startswith("Not a sign-off"):
        raise StepError(f"signoff sim did not finish ({tail(output)}; see {folder / 'sim.log'})")
    if SIMULATION_ERROR.search(output):
        raise StepError(f"signoff sim reported an error (see {folder / 'sim.log'})")
    return output


def run_case(variant, out, given, corners, jobs):
    case = altered.Case(variant)
    folder = (Path(out) / variant.name).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    try:
        limits, design, config = inputs(variant, folder)

        # sizes
        if given:
            sizes = folder / "ddcc.sizes.toml"
            shutil.copyfile(given, sizes)
            case.sizes = "given"
        else:
            sizes = size(folder, limits, design, config, jobs, case)
            if sizes is None:
                return case

        # views in the case's folder
        mikbody = [sys.executable, "-m", "mikbody"]
        step("mikbody emit", mikbody + ["emit", "--sizes", sizes, "--design", design,
                                        "--schematic-dir", folder / "xschem", "--layout-dir", folder / "layout",
                                        "--bench-dir", folder / "benches"], folder / "emit.log")
        step("mikbody netlist", mikbody + ["netlist", folder / "xschem" / "ddcc.sch", "--out", folder / "netlist"],
             folder / "netlist.log")

        # schematic runs, judged against the altered rows
        rows = altered.read_rows(limits, config)
        case.unrun = rows.unrun
        case.corners = [corner for corner in rows.corners if not corners or corner in corners]
        benches = list(dict.fromkeys(row.bench for row in rows.rows))
        output = simulate(folder, config, benches, corners, jobs)
        figures = altered.parse_figures(output, benches)
        case.judgements = altered.judge(rows.rows, figures, folder / "run", corners)

        # predicted against simulated, for a changed condition every row
        changed = None if variant.conditions else set(variant.limits)
        case.comparisons = altered.comparisons_of(case.judgements, altered.read_predictions(sizes), changed)
    except (StepError, ValueError, OSError) as error:
        case.failed = True
        case.reason = str(error).split("\n")[0]
        print(f"{variant.name}: {error}", file=sys.stderr)
    return case


def print_case(case):
    print(f"{case.variant.name}: {case.variant.changes()}; sizes {altered.SIZES_TEXT[case.sizes]}")
    print(f"  rows: {case.rows_text()}")
    print(f"  stretch rows missed: {case.stretch_text()}")
    if case.unrun:
        print(f"  rows with no bench: {', '.join(case.unrun)}")
    for comparison in case.comparisons:
        print(f"  {comparison.label:<26} {comparison.corner:<8} predicted {altered.show(comparison.predicted):>8}  "
              f"simulated {altered.show(comparison.simulated):>8}  error {comparison.error_text()}")


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="size and simulate the altered specifications")
    parser.add_argument("--case", action="append", help="this variant only, by its file's name; may repeat")
    parser.add_argument("--sizes", help="use this sizes file in place of the sizing, for one case")
    parser.add_argument("--corner", action="append", help="run and judge this corner only; may repeat")
    parser.add_argument("--jobs", type=int, default=1, help="workers of the sizing and cores of signoff sim")
    parser.add_argument("--out", default="build/study/altered")
    parser.add_argument("--report", default="reports/altered.md")
    parser.add_argument("--table", default="doc/altered_table.rst")
    arguments = parser.parse_args(argv)

    paths = sorted(VARIANTS.glob("*.toml"))
    names = [path.stem for path in paths]
    unknown = sorted(set(arguments.case or []) - set(names))
    if unknown:
        parser.error(f"no variant {', '.join(unknown)}; the variants are {', '.join(names)}")
    chosen = [path for path in paths if not arguments.case or path.stem in arguments.case]
    if arguments.sizes and len(chosen) != 1:
        parser.error("--sizes stands in for the sizing of one case; name it with --case")

    try:
        selected = [altered.read_variant(path) for path in chosen]
    except altered.AlteredError as error:
        print(f"altered: {error}", file=sys.stderr)
        return 1
    # the commit at the start, since a long study can outlast it
    made = commit()
    cases = []
    for variant in selected:
        print(f"{variant.name}: {variant.about}", flush=True)
        case = run_case(variant, arguments.out, arguments.sizes, arguments.corner, arguments.jobs)
        print_case(case)
        cases.append(case)

    command = shlex.join(["PYTHONPATH=.", "python3", SCRIPT] + (argv if argv is not None else sys.argv[1:]))
    for path, text in ((arguments.report, altered.markdown(cases, command, made)),
                       (arguments.table, altered.rst(cases, command, made))):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)
        print(f"altered: {path}")
    return 1 if any(case.failed for case in cases) else 0


if __name__ == "__main__":
    sys.exit(main())
