# ==============================================================================
# bench_size.py    Benchmark of mikbody size from scratch on cached tables
# ==============================================================================

# Run from the repository root, after the tables are cached (make tables):
#
#     PYTHONPATH=. python3 benches/bench_size.py [--seeds 1,2,3]
#
# Sizes the conveyor into a scratch file and prints wall time, CPU time of the
# run and its workers, points evaluated and peak memory: the peak resident set
# of each process, and the peak of their summed proportional set (Pss), which
# counts the memory-mapped tables once. With --seeds it sizes
# again with each seed in place of the design file's and prints, for each,
# whether a point met every target and its area. A benchmark, not a test: it
# judges nothing.

import argparse
import os
import re
import resource
import sys
import tempfile
import threading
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


def proportional_kilobytes(pid):
    # Pss counts a page shared by n processes as 1/n in each, so the sum over
    # processes is the memory they take together
    try:
        for line in Path(f"/proc/{pid}/smaps_rollup").read_text().splitlines():
            if line.startswith("Pss:"):
                return int(line.split()[1])
    except OSError:
        return 0
    return 0


def children(pid):
    found = []
    for task in Path(f"/proc/{pid}/task").glob("*"):
        try:
            found += [int(word) for word in (task / "children").read_text().split()]
        except OSError:
            pass
    return found


class Sampler(threading.Thread):
    """Peak of the summed Pss of this process and its workers, sampled every 0.2 s."""

    def __init__(self):
        super().__init__(daemon=True)
        self.peak, self.samples, self.done = 0, 0, threading.Event()

    def run(self):
        while not self.done.wait(0.2):
            own = os.getpid()
            total = sum(proportional_kilobytes(pid) for pid in [own] + children(own))
            self.peak, self.samples = max(self.peak, total), self.samples + 1


def main():
    parser = argparse.ArgumentParser(description="Benchmark of mikbody size from scratch on cached tables")
    parser.add_argument("--seeds", help="comma-separated seeds to size with, besides the design file's")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder) / "ddcc.sizes.toml"
        sampler = Sampler()
        sampler.start()
        started, cpu = time.monotonic(), time.process_time()
        result = size.size(design_path=str(DESIGN), out=str(out), jobs=arguments.jobs, sweep=False)
        wall = time.monotonic() - started
        sampler.done.set()
        sampler.join()
        if not sampler.samples:
            raise SystemExit("bench_size: no memory sample was taken")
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
        print(f"bench_size: peak proportional memory (Pss) of the run and its workers together "
              f"{megabytes(sampler.peak):.0f} MB, over {sampler.samples} samples")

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
