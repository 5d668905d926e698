# ==============================================================================
# bench_size.py    Benchmark of mikbody size from scratch on cached tables
# ==============================================================================

# Run from the repository root, after the tables are cached (make tables):
#
#     PYTHONPATH=. python3 benches/bench_size.py [--seeds 1,2,3]
#
# Sizes the conveyor into a scratch file and prints wall time, CPU time of the
# run and its workers, points evaluated and peak memory. With --seeds it sizes
# again with each seed in place of the design file's and prints, for each,
# whether a point met every target and its area. A benchmark, not a test: it
# judges nothing.

import argparse
import re
import resource
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from mikbody import size  # noqa: E402

DESIGN = ROOT / "design" / "ddcc.toml"


def with_seed(folder, seed):
    # the design file with its search seed replaced
    text = DESIGN.read_text()
    changed, count = re.subn(r"(?m)^seed(\s*)= \d+", rf"seed\g<1>= {seed}", text)
    if count != 1:
        raise SystemExit(f"bench_size: {DESIGN} has {count} seed lines, not one")
    path = Path(folder) / f"design_{seed}.toml"
    path.write_text(changed)
    return path


def megabytes(kilobytes):
    return kilobytes / 1024


def main():
    parser = argparse.ArgumentParser(description="Benchmark of mikbody size from scratch on cached tables")
    parser.add_argument("--seeds", help="comma-separated seeds to size with, besides the design file's")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "ddcc.sizes.toml"
        started, cpu = time.monotonic(), time.process_time()
        result = size.size(design_path=str(DESIGN), out=str(out), jobs=arguments.jobs, sweep=False)
        wall = time.monotonic() - started
        own = time.process_time() - cpu
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        main_peak = megabytes(resource.getrusage(resource.RUSAGE_SELF).ru_maxrss)
        worker_peak = megabytes(children.ru_maxrss)
        print(f"bench_size: {result.evaluations} points, "
              f"{'sizes written' if result.chosen is not None else 'no point meets every target'}")
        print(f"bench_size: wall {wall:.1f} s, CPU {own + children.ru_utime + children.ru_stime:.1f} s "
              f"with {arguments.jobs} workers")
        print(f"bench_size: peak resident memory {main_peak:.0f} MB in the main process and "
              f"{worker_peak:.0f} MB in the largest worker; at most {main_peak + arguments.jobs * worker_peak:.0f} MB "
              f"together, less the memory-mapped tables they share")

        for seed in [int(word) for word in arguments.seeds.split(",")] if arguments.seeds else []:
            started = time.monotonic()
            run = size.size(design_path=str(with_seed(folder, seed)), out=str(Path(folder) / f"{seed}.toml"),
                            jobs=arguments.jobs, sweep=False)
            if run.chosen is None:
                nearest = run.outcome.nearest()
                short = [row.name for index, row in enumerate(run.rows)
                         if row.gating and not row.met(run.outcome.points.values[nearest, index])]
                verdict = "no point meets every target; nearest short of " + ", ".join(short)
            else:
                verdict = f"{int(run.outcome.feasible().sum())} points meet every target, least area " \
                          f"{run.outcome.points.area[run.chosen]:.0f} um2"
            print(f"bench_size: seed {seed}: {verdict}, {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
