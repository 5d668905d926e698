# ==============================================================================
# dc_path.py    DC paths of the MIBD bulk nodes compared
# ==============================================================================

# Run from the repository root:
#
#     PYTHONPATH=. python3 benches/study/dc_path.py [--out build/study/dc_path]
#
# The sizes file is copied into the run folder first, so the run records the
# core that every attempt was built on.

import argparse
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import variants  # noqa: E402
from mikbody import kit, stimulus  # noqa: E402
from mikbody.ddcc import nfet, pfet  # noqa: E402
from mikbody.sizes import read_sizes  # noqa: E402

CORNERS      = ("tt", "ss_cold", "ff_hot")
CODES        = (1, 16, 31)
TARGET_NA    = 0.3
BANDWIDTH_HZ = 1000.0
PEAKING_DB   = 1.5

# two cores a bench run, three runs at once
OPTIONS      = ["-j", "2"]

# Pseudo-resistor in W, L (um): two pass devices in a well of their own on the
# middle node, a replica of one of them, and a bulk-driven pair that holds the
# replica's source on the middle node. SHORT is the pass pair of the second try.
PASS         = (4.0, 1.0)
SHORT        = (2.0, 0.5)
SOURCE       = (1.0, 6.0)
SENSE        = (1.0, 20.0)
MIRROR       = (4.0, 4.0)

# nodes of R1 to R4: y side, bulk side
RESISTORS = {1: ("Y1", "BA"), 2: ("Y2", "BB"), 3: ("Y3", "BA"), 4: ("X", "BB")}


# ------------------------------------------------------------------------------
# Variants
# ------------------------------------------------------------------------------

def pseudo_resistor(index, node, bulk, passing=PASS):
    # The gate sits one replica VSG below the middle node. The replica carries a
    # fixed share of the VGP current, so a pass device saturates near that
    # current and the pair is 2 UT over it near zero, in both directions.
    middle, gate, replica, mirror = (f"{prefix}{index}" for prefix in ("PM", "PG", "PQ", "PK"))
    return [
        pfet(f"MP{index}A", node, gate, middle, middle, *passing),
        pfet(f"MP{index}B", bulk, gate, middle, middle, *passing),
        pfet(f"MP{index}Q", "VSS", gate, replica, replica, *passing),
        pfet(f"MP{index}S", replica, "VGP", "VDD", "VDD", *SOURCE),
        pfet(f"MP{index}M", mirror, "VG", "VDD", middle, *SENSE),
        pfet(f"MP{index}R", gate, "VG", "VDD", replica, *SENSE),
        nfet(f"MN{index}D", mirror, mirror, "VSS", *MIRROR),
        nfet(f"MN{index}O", gate, mirror, "VSS", *MIRROR),
    ]


def pseudo_cell(passing=PASS, test=False):
    core = variants.cell()
    resistors = {f"R{index}" for index in RESISTORS}
    devices = [device for device in core.devices if device.name not in resistors]
    for index, (node, bulk) in RESISTORS.items():
        devices += pseudo_resistor(index, node, bulk, passing)
    if test:
        # a fifth copy on ports of its own, on the core's VG and VGP
        devices += pseudo_resistor("T", "T1", "T2", passing)
        core.ports = core.ports + [("T1", "inout"), ("T2", "inout")]
    core.devices = devices
    return core


def added_gate_area(passing=PASS):
    areas = [passing, passing, passing, SOURCE, SENSE, SENSE, MIRROR, MIRROR]
    return 4 * sum(width * length for width, length in areas)


# ------------------------------------------------------------------------------
# Pseudo-resistor alone
# ------------------------------------------------------------------------------

def element_deck(header, netlist, centre):
    low, high = centre - 0.1, centre + 0.1
    return f"""* pseudo-resistor across T1 and T2 about {centre:g} V
{header}
{netlist}
{stimulus.lines(supply=stimulus.NOMINAL_SUPPLY, ports=("t1", "t2"))}
VT1   t1    0  {centre:g}
VT2   t2    0  {centre:g}

.control
op
let replica_pa = @m.xd.xmpts.msky130_fd_pr__pfet_01v8_lvt[id]*1e12
print replica_pa
dc VT1 {low:g} {high + 1e-4:g} 0.005
let current = -i(vt1)
let r_mohm = 0.01/(current[21] - current[19])/1e6
let i_m100_pa = current[0]*1e12
let i_m50_pa  = current[10]*1e12
let i_p50_pa  = current[30]*1e12
let i_p100_pa = current[40]*1e12
let gate_v    = v(xd.pgt)[20]
print r_mohm i_m100_pa i_m50_pa i_p50_pa i_p100_pa gate_v
.endc
.end
"""


def element_figures(folder, passing=PASS):
    netlist = variants.spice(pseudo_cell(passing, test=True))
    jobs = {}
    for name, corner in variants.corners().items():
        header = kit.model_header(kit.kit_path(), corner)
        for centre in (0.13, 0.25, 0.37):
            jobs[(name, centre)] = (Path(folder) / f"{name}_{centre:g}", "element",
                                    element_deck(header, netlist, centre), 600)
    with ThreadPoolExecutor(max_workers=3) as pool:
        outputs = {key: pool.submit(kit.run_ngspice, *job) for key, job in jobs.items()}
        results = {}
        for key, future in outputs.items():
            _, text = future.result()
            values = dict(re.findall(r"^(\w+) = (\S+)", text, re.M))
            results[key] = {name: float(value) for name, value in values.items()}
    return results


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def figures(folder, netlist):
    folder = Path(folder)
    runs = [("op", ["op"], ["--at", "code=16"]), ("dc", ["follower"], []),
            ("ac", ["ac"], ["--at", "code=1,16,31"])]
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = [pool.submit(variants.bench, folder / name, netlist, benches, OPTIONS + options)
                   for name, benches, options in runs]
        found = {}
        for future in futures:
            found.update(future.result())
    table = {}
    for (bench, point), values in found.items():
        corner, row = by_corner(point, bench, values)
        table.setdefault(corner, {}).update(row)
    return table


def by_corner(point, bench, values):
    # an ac point is keyed by its code; a missing figure is nan, which fails ac_passes
    corner, _, code = point.partition(" code=")
    if bench != "ac":
        return corner, values
    code = int(float(code))
    return corner, {f"f3db_{code}": values.get("f3db_hz", math.nan),
                    f"peak_{code}": values.get("peaking_db", math.nan)}


def ac_passes(table):
    return all(table[corner]["f3db_16"] >= BANDWIDTH_HZ
               and all(table[corner][f"peak_{code}"] <= PEAKING_DB for code in CODES)
               for corner in CORNERS)


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

COLUMNS = [("iy_na", "iy_max_na", "{:7.3f}"), ("iz_na", "iz_max_na", "{:7.3f}"),
           ("gain_%", "gain_error_pct", "{:7.3f}"), ("shift_a", "bulk_shift_a_mv", "{:8.3f}"),
           ("shift_b", "bulk_shift_b_mv", "{:8.3f}"), ("idd_na", "idd_na", "{:7.2f}"),
           ("f3db_1", "f3db_1", "{:7.0f}"), ("f3db_16", "f3db_16", "{:8.0f}"),
           ("f3db_31", "f3db_31", "{:8.0f}"), ("peak_1", "peak_1", "{:7.2f}"),
           ("peak_16", "peak_16", "{:8.2f}"), ("peak_31", "peak_31", "{:8.2f}")]


def summary(name, description, table, added):
    lines = [f"{name}: {description}",
             "  " + f"{'corner':<8}" + "".join(f"{title:>9}" for title, _, _ in COLUMNS)]
    for corner in CORNERS:
        row = table.get(corner, {})
        cells = []
        for _, key, form in COLUMNS:
            value = row.get(key)
            cells.append(f"{form.format(value):>9}" if value is not None else f"{'-':>9}")
        lines.append("  " + f"{corner:<8}" + "".join(cells))
    lines.append(f"  added: {added}")
    return "\n".join(lines)


def element_summary(results, passing):
    lines = [f"pseudo-resistor, pass {passing[0]:g}/{passing[1]:g}, alone on T1 and T2 beside the core at code 16",
             f"  {'corner':<8}{'centre':>7}{'r_mohm':>9}{'i-100':>8}{'i-50':>8}{'i+50':>8}{'i+100':>8}"
             f"{'gate_v':>8}{'i_rep':>8}"]
    for (corner, centre), values in results.items():
        lines.append(f"  {corner:<8}{centre:>7.2f}{values.get('r_mohm', math.nan):>9.0f}"
                     f"{values.get('i_m100_pa', math.nan):>8.1f}{values.get('i_m50_pa', math.nan):>8.1f}"
                     f"{values.get('i_p50_pa', math.nan):>8.1f}{values.get('i_p100_pa', math.nan):>8.1f}"
                     f"{values.get('gate_v', math.nan):>8.3f}{values.get('replica_pa', math.nan):>8.1f}")
    lines.append("  currents in pA at T1 minus T2 of -100, -50, +50 and +100 mV, and in the replica at 0 mV")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Attempts
# ------------------------------------------------------------------------------

def long_poly(folder, present):
    # shortest length, in steps of 1000 um from 12 times, that brings every y input under the target
    length = 12 * present
    while length <= 60 * present:
        netlist = variants.spice(variants.cell([("mibd.resistor_l", length)]))
        found = variants.bench(Path(folder) / f"search_{length:.0f}", netlist, ["follower"], OPTIONS)
        worst = max(values["iy_max_na"] for values in found.values())
        print(f"  search: R1 to R4 {length:.0f} um, largest iy {worst:.3f} nA", flush=True)
        if worst <= TARGET_NA:
            return length
        length += 1000.0
    return None


def larger_capacitor(folder, length, present):
    # smallest side, in steps of 2 um, that restores the code-16 bandwidth without peaking
    side = present + 2.0
    while side <= 80.0:
        netlist = variants.spice(variants.cell([("mibd.resistor_l", length), ("mibd.capacitor", side)]))
        found = variants.bench(Path(folder) / f"search_{side:.0f}", netlist, ["ac"],
                               OPTIONS + ["--at", "code=1,16,31"])
        table = {}
        for (bench, point), values in found.items():
            corner, row = by_corner(point, bench, values)
            table.setdefault(corner, {}).update(row)
        bandwidth = min(table[corner]["f3db_16"] for corner in CORNERS)
        peaking = max(table[corner][f"peak_{code}"] for corner in CORNERS for code in CODES)
        print(f"  search: C1 to C4 {side:.0f} um, least f3db at code 16 {bandwidth:.0f} Hz, "
              f"largest peaking {peaking:.2f} dB", flush=True)
        if ac_passes(table):
            return side
        side += 2.0
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC paths of the MIBD bulk nodes")
    parser.add_argument("--out", default="build/study/dc_path")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    # frozen sizes
    sizes = out / "ddcc.sizes.toml"
    shutil.copyfile(variants.SIZES, sizes)
    variants.SIZES = sizes
    mibd = read_sizes(sizes)["mibd"]
    present_length, present_side = float(mibd["resistor_l"]), float(mibd["capacitor"])

    # reference
    table = figures(out / "reference", variants.spice(variants.cell()))
    print(summary("reference", f"present core, R1 to R4 {present_length:.0f} um, "
                               f"C1 to C4 {present_side:.0f} um", table, "none"), flush=True)

    # pseudo-resistor, and the same with a shorter pass pair
    for name, passing in (("1", PASS), ("1b", SHORT)):
        print(element_summary(element_figures(out / f"element_{name}", passing), passing), flush=True)
        table = figures(out / f"pseudo_{name}", variants.spice(pseudo_cell(passing)))
        print(summary(f"attempt {name}", f"R1 to R4 replaced by pseudo-resistors, pass {passing[0]:g}/{passing[1]:g}, "
                            f"source {SOURCE[0]:g}/{SOURCE[1]:g}, sense {SENSE[0]:g}/{SENSE[1]:g}, "
                            f"mirror {MIRROR[0]:g}/{MIRROR[1]:g}, C1 to C4 {present_side:.0f} um", table,
                      f"32 devices, {added_gate_area(passing):.0f} um2 gate, 8 wells; "
                      f"poly {-4 * present_length:.0f} um, MIM 0 um2"), flush=True)

    # long poly
    length = long_poly(out / "long", present_length)
    if length is None:
        print("attempt 2: no length up to 60 times brings iy under the target")
        return 1
    table = figures(out / "long", variants.spice(variants.cell([("mibd.resistor_l", length)])))
    print(summary("attempt 2", f"R1 to R4 {length:.0f} um, C1 to C4 {present_side:.0f} um", table,
                  f"poly {4 * (length - present_length):.0f} um, MIM 0 um2"), flush=True)

    # long poly, larger capacitor
    side = larger_capacitor(out / "larger", length, present_side)
    if side is None:
        print("attempt 3: no side up to 80 um restores the bandwidth")
        return 1
    table = figures(out / "larger", variants.spice(variants.cell([("mibd.resistor_l", length),
                                                                   ("mibd.capacitor", side)])))
    print(summary("attempt 3", f"R1 to R4 {length:.0f} um, C1 to C4 {side:.0f} um", table,
                  f"poly {4 * (length - present_length):.0f} um, "
                  f"MIM {4 * (side ** 2 - present_side ** 2):.0f} um2"), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
