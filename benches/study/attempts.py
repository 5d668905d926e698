# ==============================================================================
# attempts.py    The recorded attempts at the bias over the codes
# ==============================================================================

# Run from the repository root after `python3 -m mikbody tables` is not needed:
#
#     PYTHONPATH=. python3 benches/study/attempts.py [--out build/study/attempts]
#
# Each attempt is simulated on its schematic with signoff sim and the loop
# script; the landed core is read from its commit.

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import loops  # noqa: E402
import variants  # noqa: E402
from mikbody import kit  # noqa: E402

LANDED = "eb6df91"
NARROW = "{(16+code)*8n/32}"

# name, how it was built, netlist, IB of the loop runs, bias bench share
ATTEMPTS = [
    ("landed", "the core of commit eb6df91 under the new mapping: halves 50/20, MA4 and MB4, MA3 from IREF",
     lambda: subprocess.run(["git", "show", f"{LANDED}:netlist/ddcc.spice"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout, NARROW, 3.0),
    ("1", "all halves 24/20, clamps removed, MA3 4/20 x 2 from IREF, excess mirror 8/6 and 32/6, "
          "landed M17 and MB3",
     lambda: variants.spice(variants.cell([("input.w", 12.0), ("replica.w", 12.0), ("excess.w", 8.0),
                                           ("excess.nf", 4), ("source.l", 2.0), ("source.nf", 10),
                                           ("sink_b.w", 2.0)], single_pull_down=True, sink=(4.0, 20.0, 2))),
     NARROW, 3.0),
    ("2", "all halves 16/20, MA3 2/20 from IREF, excess mirror 1/6 and 2/6",
     lambda: variants.spice(variants.cell([("input.w", 8.0), ("excess.w", 1.0)], single_pull_down=True)),
     NARROW, 3.0),
    ("3", "inputs 24/20 and replica 16/20, MA3 driven from NA, excess mirror 2/6 and 4/6 (kept)",
     lambda: variants.spice(variants.cell()), NARROW, 4.0),
]


def loop_figures(netlist, expression, folder):
    loops.IB_EXPRESSION = expression
    jobs = {}
    for corner in variants.corners().values():
        header = kit.model_header(kit.kit_path(), corner)
        for name, loop in loops.LOOPS.items():
            broken, _ = loops.break_loop(netlist, loop)
            for code in (1, 16, 31):
                jobs[(name, code, corner.name)] = (Path(folder) / f"{name}_{code}_{corner.name}",
                                                   loops.deck(header, broken, code, loop.net, corner.vdd))
    with ThreadPoolExecutor(max_workers=4) as pool:
        futures = {key: pool.submit(loops.run, *job) for key, job in jobs.items()}
        return {key: loops.figures(future.result()) for key, future in futures.items()}


def worst(values, key):
    return min(values.items(), key=lambda item: item[1][key] if item[1][key] is not None else -1e9)


def summary(name, netlist, expression, share, folder):
    figures = variants.bench(Path(folder) / "op", netlist, ["op"], ["--at", "code=1,16,31"])
    figures.update(variants.bench(Path(folder) / "bias", netlist, ["bias"], bias_share=share))
    loop = loop_figures(netlist, expression, Path(folder) / "loops")
    margins = {point: values["sat_margin_mv"] for (bench, point), values in figures.items() if bench == "op"}
    tracking = {point: values["tracking_pct"] for (bench, point), values in figures.items() if bench == "bias"}
    supply = {point: values["idd_na"] for (bench, point), values in figures.items()
              if bench == "op" and point.endswith("code=16.0")}
    lines = [f"attempt {name}"]
    for kind in ("X", "VG", "VGP"):
        points = {key: value for key, value in loop.items() if key[0] == kind}
        gain_at, gain = worst(points, "dc_db")
        phase_at, phase = worst(points, "pm_deg")
        lines.append(f"  {kind} loop: least gain {gain['dc_db']:.1f} dB at code {gain_at[1]}, {gain_at[2]}; "
                     f"least phase margin {phase['pm_deg'] if phase['pm_deg'] is not None else float('nan'):.0f} "
                     f"deg at code {phase_at[1]}, {phase_at[2]}")
    margin_at = min(margins, key=margins.get)
    tracking_at = min(tracking, key=tracking.get)
    lines.append(f"  least saturation margin {margins[margin_at]:.1f} mV at {margin_at}")
    lines.append(f"  least tracking {tracking[tracking_at]:.1f} % at {tracking_at}")
    lines.append(f"  supply at code 16 up to {max(supply.values()):.1f} nA")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the recorded bias attempts")
    parser.add_argument("--out", default="build/study/attempts")
    arguments = parser.parse_args(argv)
    for name, description, netlist, expression, share in ATTEMPTS:
        print(f"{name}: {description}")
        print(summary(name, netlist(), expression, share, Path(arguments.out) / name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
