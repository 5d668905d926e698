# ==============================================================================
# startup.py    Start-up of the bias loops from a supply ramp
# ==============================================================================

# Run from the repository root:
#
#     PYTHONPATH=. python3 benches/study/startup.py [--out build/study/startup]
#
# Each run ends with the supply current averaged over its last tenth, which
# must match the operating point at the same code and corner.

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import variants  # noqa: E402
from mikbody import kit, stimulus  # noqa: E402

CODES = (0, 1, 31)

# ramp time, run length; a ramp of 0 starts at 0.5 V with VG and VGP at VDD
CASES = ((10e-6, 20e-3), (10e-3, 40e-3), (0.0, 20e-3))


def deck(header, netlist, code, ramp, stop):
    vdd = f"{stimulus.NOMINAL_SUPPLY:g}"
    supply = f"pwl(0 0 {ramp:g} {vdd})" if ramp else vdd
    start = "" if ramp else f".ic v(xd.vg)={vdd} v(xd.vgp)={vdd}\n"
    return f"""* start-up at code {code}
{header}
{netlist}
{stimulus.lines(code=code, supply=supply)}{start}
.control
tran {stop / 200:g} {stop:g} uic
let idd = -i(vdd)
meas tran idd_end avg idd from={0.9 * stop:g} to={stop:g}
alter vdd dc = {vdd}
op
let idd_op = -i(vdd)
print idd_op
.endc
.end
"""


def run(folder, text):
    folder = Path(folder)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(kit.SPICEINIT)
    output = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=1800).stdout
    values = {}
    for name in ("idd_end", "idd_op"):
        match = re.search(rf"{name}\s*=\s*(\S+)", output)
        if not match:
            raise RuntimeError(f"{folder}: ngspice printed no {name}")
        values[name] = float(match.group(1))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up of the bias loops")
    parser.add_argument("--out", default="build/study/startup")
    arguments = parser.parse_args(argv)
    netlist = variants.spice(variants.cell())
    worst = 0.0
    for corner in variants.corners().values():
        header = kit.model_header(kit.kit_path(), corner)
        for code in CODES:
            for ramp, stop in CASES:
                values = run(Path(arguments.out) / f"{corner.name}_{code}_{ramp:g}",
                             deck(header, netlist, code, ramp, stop))
                error = values["idd_end"] / values["idd_op"] - 1
                worst = max(worst, abs(error))
                start = f"ramp of {ramp:g} s" if ramp else "VG and VGP at VDD"
                print(f"{corner.name:8s} code {code:2d}, {start:18s}: {values['idd_end'] * 1e9:6.2f} nA at the end, "
                      f"{values['idd_op'] * 1e9:6.2f} nA at the operating point")
    print(f"largest difference {worst * 100:.2f} %")
    return 0 if worst < 0.01 else 1


if __name__ == "__main__":
    sys.exit(main())
