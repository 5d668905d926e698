# ==============================================================================
# ports_attempts.py    Recorded attempts at the Z compliance of the copy
# ==============================================================================

# Run from the repository root:
#
#     PYTHONPATH=. python3 benches/study/ports_attempts.py [--out build/study/ports]
#
# Each attempt is the committed core with its x stage and source changed, in
# the per-finger widths of the sizes file, simulated on its schematic.

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import variants  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
UNTRIMMED = [("xstage.w_z", 8.0), ("source.w_z", 8.0)]

# name, what changed, size changes
ATTEMPTS = [
    ("landed", "M15 and M16 24/4 in 6 fingers, no trim (commit be9b1b6)",
     [("xstage.w", 4.0), ("xstage.w_z", 4.0), ("xstage.l", 4.0), ("xstage.nf", 6), ("source.w_z", 8.0)]),
    ("1", "M15 and M16 48/8 in 6 fingers",
     [("xstage.nf", 6), *UNTRIMMED]),
    ("2", "M15 and M16 72/12 in 6 fingers",
     [("xstage.w", 12.0), ("xstage.w_z", 12.0), ("xstage.l", 12.0), ("xstage.nf", 6), ("source.w_z", 8.0)]),
    ("3", "M15 and M16 48/8, M17 and M18 144/8 in 9 fingers",
     [("xstage.nf", 6), ("source.w", 16.0), ("source.w_z", 16.0), ("source.l", 8.0), ("xstage.w_z", 8.0)]),
    ("4", "M15 48/8 in 6 fingers, M16 and M18 0.75 % wider",
     [("xstage.nf", 6)]),
    ("5", "M15 32/8 in 8 fingers of 4 um, M16 and M18 0.75 % wider",
     [("xstage.w", 4.0), ("xstage.w_z", 4.03), ("xstage.nf", 8)]),
    ("6", "M15 24/8 in 3 fingers, M16 and M18 0.75 % wider (kept)",
     []),
]

# bench, options, figures kept
BENCHES = [
    ("ports", [], ("z_low_pct", "z_high_pct", "ix_low_na")),
    ("op", [], ("mirror_balance_mv",)),
    ("ac", ["--at", "code=31"], ("peaking_db",)),
    ("psrr", ["--corner", "ss_cold"], ("psrr_db",)),
]


def run(job):
    name, changes, bench, options, folder = job
    netlist = variants.spice(variants.cell(changes))
    return name, bench, variants.bench(Path(folder) / name / bench, netlist, [bench], options)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the recorded Z compliance attempts")
    parser.add_argument("--out", default="build/study/ports")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)

    jobs = [(name, changes, bench, options, arguments.out)
            for name, _, changes in ATTEMPTS for bench, options, _ in BENCHES]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(run, jobs))

    figures = {}
    for name, bench, values in results:
        for (_, point), numbers in values.items():
            figures.setdefault(name, {})[(bench, point.split()[0])] = numbers

    # one line a corner: Z at 0.15 V and 0.35 V, Ix range, GN - DB, peaking at code 31, PSRR
    for name, description, _ in ATTEMPTS:
        print(f"{name}: {description}")
        print(f"  {'corner':<9}{'z_low_%':>9}{'z_high_%':>9}{'ix_low_nA':>11}{'gn-db_mV':>10}"
              f"{'peak31_dB':>11}{'psrr_dB':>9}")
        for corner in CORNERS:
            ports = figures[name][("ports", corner)]
            psrr = figures[name].get(("psrr", corner), {}).get("psrr_db")
            print(f"  {corner:<9}{ports['z_low_pct']:9.2f}{ports['z_high_pct']:9.2f}{ports['ix_low_na']:11.0f}"
                  f"{figures[name][('op', corner)]['mirror_balance_mv']:10.1f}"
                  f"{figures[name][('ac', corner)]['peaking_db']:11.2f}"
                  f"{psrr if psrr is not None else float('nan'):9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
