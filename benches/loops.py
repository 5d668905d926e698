# ==============================================================================
# loops.py    Loop gain of the X, VG and VGP loops by double injection
# ==============================================================================

# Each loop is broken at one net of the conveyor's netlist: the driving devices
# keep the net, the driven ones move to NET_load, and a voltage source and a
# current source join the two (Middlebrook's double injection). Run from the
# repository root:
#
#     python3 benches/loops.py [--netlist netlist/ddcc.spice] [--crossings] [--out build/loops]

import argparse
import cmath
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mikbody import ddcc, kit, stimulus  # noqa: E402

LIMITS = "signoff/ddcc.limits.toml"
DESIGN = "design/ddcc.toml"
CODES = (1, 16, 31)
NGSPICE_TIMEOUT = 600
FREQUENCIES = "ac dec 40 0.01 1meg"
RAIL_MARGIN = 0.05
GMIN_LADDER = ".option gminsteps=10"


@dataclass(frozen=True)
class Loop:
    net: str
    kinds: tuple[str, ...]
    pins: tuple[int, ...]
    beside: frozenset[str] = frozenset()
    across: tuple[int, ...] = ()


# The terminals that move to the load side are picked by what sits on them,
# so one rule serves the schematic and the extracted netlist, whose devices
# are X0, X1, ... with drain and source in either order. A device moves its
# nodes at the positions in pins that are on the net, and only where one of
# its nodes at the positions in across is on a net of beside.
LOOPS = {
    # R4 and C4, from X back to BB
    "X":   Loop("X", ("res", "cap"), (0, 1), frozenset({"BB"}), (0, 1)),
    # every gate on VG but that of a diode: M1 to M6
    "VG":  Loop("VG", ("mos",), (1,)),
    # gates and wells of M17, M18 and MBP; MFP feeds the VG loop and stays
    # on the driver side with its well
    "VGP": Loop("VGP", ("mos",), (1, 3), frozenset({"X", "Z", "NP"}), (0, 2)),
}

PORTS = {name for name, _ in ddcc.PORTS}

# The bias code sets IB as the benches do; the attempts script swaps in others
IB_EXPRESSION = stimulus.IB


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def join_lines(text):
    return re.sub(r"\n\+", " ", text)


def instance(words):
    """Kind and node positions of a subcircuit instance line, or None for any other line."""
    if not words or words[0][0].upper() != "X":
        return None
    end = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        return None
    model = words[end - 1].lower()
    kind = "mos" if "fet" in model else "res" if "__res" in model else "cap" if "__cap" in model else "other"
    return kind, list(range(1, end - 1))


def moving_pins(loop, words):
    """Positions in words of the terminals that loop moves to the load side."""
    found = instance(words)
    if found is None or found[0] not in loop.kinds:
        return []
    nodes = found[1]
    net = loop.net.upper()

    # a device with drain or source on the net, such as a diode, belongs to the driver
    if found[0] == "mos" and any(position < len(nodes) and words[nodes[position]].upper() == net
                                 for position in (0, 2)):
        return []
    if loop.beside and not any(position < len(nodes) and words[nodes[position]].upper() in loop.beside
                               for position in loop.across):
        return []
    return [nodes[position] for position in loop.pins
            if position < len(nodes) and words[nodes[position]].upper() == net]


def break_loop(text, loop):
    """The netlist with loop's load terminals on NET_load and the injection sources between.

    Returns the text and the moved terminals as (instance, position). Parasitic
    capacitors are no instances, so the wiring capacitance of the broken net stays
    on the driver side. A coupling from the net to a node inside the loop (X to BB
    beside C4, VG to BA and BB) is left unbroken with it.
    """
    lines = join_lines(text).split("\n")
    moved = []
    for index, line in enumerate(lines):
        words = line.split()
        pins = moving_pins(loop, words)
        for pin in pins:
            words[pin] = f"{loop.net}_load"
            moved.append((words[0], pin))
        if pins:
            lines[index] = " ".join(words)
    if not moved:
        raise LoopError(f"no terminal of the {loop.net} loop's load side is on {loop.net}")
    text = "\n".join(lines)

    # the two injection sources inside the subcircuit, before its end
    sources = (f"Vinject {loop.net}_load {loop.net} dc 0 ac 0\n"
               f"Iinject 0 {loop.net} dc 0 ac 0\n")
    end = re.search(r"(?im)^\.ends\b", text)
    if not end:
        raise LoopError("the netlist has no .ends")
    return text[:end.start()] + sources + text[end.start():], moved


def node(net):
    # a port keeps the bench's name of the net, an inner net takes the instance path
    return net.lower() if net.upper() in PORTS else f"xd.{net.lower()}"


def injection(driver, load, voltage, current):
    """Control lines of the two injection runs and the loop gain they give.

    voltage: the source from the driver to the load side, current: the source
    into the driver side, both named as ngspice names them; driver and load are
    the node names of the two sides.
    """
    return f"""alter @{voltage}[acmag] = 1
{FREQUENCIES}
let voltage_ratio = -v({driver})/v({load})
alter @{voltage}[acmag] = 0
alter @{current}[acmag] = 1
{FREQUENCIES}
let load_current = -i({voltage})
let current_ratio = (1 - load_current)/load_current
let loop_gain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
wrdata loop.txt real(loop_gain) imag(loop_gain)
"""


def nets(text):
    """Named nets of the netlist's instances but VSS, which the benches tie to ground."""
    found = set()
    for line in join_lines(text).split("\n"):
        words = line.split()
        kind = instance(words)
        if kind is not None:
            found.update(words[position] for position in kind[1] if re.fullmatch(r"[A-Za-z]\w*", words[position]))
    return sorted(found - {"VSS", "vss"}, key=str.lower)


def deck(header, netlist, code, net, supply):
    driver, load = node(net), f"xd.{net.lower()}_load"
    probes = " ".join(f"v({name})" for name in dict.fromkeys(["vdd"] + [node(name) for name in nets(netlist)]))
    return f"""* loop gain by double injection at {net}, code {code}
{header}
{netlist}
{stimulus.lines(code=code, supply=f"{supply:g}", ib=IB_EXPRESSION)}
.control
op
print {probes}
{injection(driver, load, "v.xd.vinject", "i.xd.iinject")}.endc
.end
"""


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(folder, text, rails=True):
    """Loop gain of one deck; with rails, every printed node must lie between the rails."""
    off = attempt(folder, text, rails)
    if off:
        # ngspice's dynamic gmin stepping can settle the broken circuit where the
        # whole one does not (the VG loop at ss_cold_rc_low and code 31 had X at
        # -0.87 V), so the fixed ladder of SPICE3 is tried once before the run fails
        off = attempt(folder, text.replace("\n.control\n", f"\n{GMIN_LADDER}\n.control\n", 1), rails)
        if off:
            raise LoopError(f"{folder}: the operating point lies outside the rails: {', '.join(off)}")
    return read_loop(Path(folder) / "loop.txt")


def attempt(folder, text, rails):
    """Runs the deck; returns the nodes that lie outside the rails."""
    try:
        status, output = kit.run_ngspice(folder, "loop", text, NGSPICE_TIMEOUT)
    except kit.KitError as error:
        raise LoopError(str(error)) from None
    errors = [line for line in output.splitlines() if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
    if status != 0 or errors:
        raise LoopError(f"{folder}: ngspice failed (status {status}) {' '.join(errors[:3])}")
    if not rails:
        return []
    voltages = {name: float(value) for name, value in
                re.findall(r"(?m)^v\((\S+)\)\s*=\s*([-+0-9.eE]+)\s*$", output)}
    if "vdd" not in voltages or len(voltages) < 2:
        raise LoopError(f"{folder}: the run printed no operating point")
    return [f"{name} at {value:.3g} V" for name, value in voltages.items()
            if not -RAIL_MARGIN <= value <= voltages["vdd"] + RAIL_MARGIN]


def read_loop(path):
    # wrdata writes frequency, real, frequency, imaginary on each line
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing: the run wrote no loop gain")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path}, line {number}: {line.strip()!r} is not four numbers") from None
        if len(values) != 4 or not all(math.isfinite(value) for value in values):
            raise LoopError(f"{path}, line {number}: {line.strip()!r} is not four finite numbers")
        points.append((values[0], complex(values[1], values[3])))
    if len(points) < 2:
        raise LoopError(f"{path}: fewer than two frequencies")
    return points


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(points):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees."""
    dc = points[0][1]
    if dc.real <= 0:
        return {"dc_db": 20 * math.log10(abs(dc)) if dc != 0 else -math.inf, "ugf_hz": None, "pm_deg": None,
                "sense": "positive"}
    result = {"dc_db": 20 * math.log10(abs(dc)), "ugf_hz": None, "pm_deg": None, "sense": "negative"}
    for (f_low, low), (f_high, high) in zip(points, points[1:]):
        if abs(low) >= 1.0 > abs(high):
            # log-linear between the two points
            fraction = math.log(abs(low)) / (math.log(abs(low)) - math.log(abs(high)))
            frequency = math.exp(math.log(f_low) + fraction * (math.log(f_high) - math.log(f_low)))
            phase_low = cmath.phase(low)
            step = (cmath.phase(high) - phase_low + math.pi) % (2 * math.pi) - math.pi
            phase = phase_low + fraction * step
            result["ugf_hz"] = frequency
            result["pm_deg"] = 180.0 - accumulated_lag(points, f_low, phase, dc)
            return result
    return result


def accumulated_lag(points, stop, phase_at_crossing, dc):
    # phase lag from DC to the crossing, followed point by point so that a lag
    # past 180 degrees is not folded back
    lag, previous = 0.0, cmath.phase(dc)
    for frequency, value in points[1:]:
        if frequency > stop:
            break
        step = cmath.phase(value) - previous
        step = (step + math.pi) % (2 * math.pi) - math.pi
        lag -= step
        previous = cmath.phase(value)
    step = phase_at_crossing - previous
    step = (step + math.pi) % (2 * math.pi) - math.pi
    lag -= step
    return math.degrees(lag)


def shortfalls(results, min_gain_db, min_phase_deg):
    """Text of each loop point below either limit; a loop that cannot be judged is one."""
    found = []
    for (loop, code, corner), value in sorted(results.items()):
        where = f"{loop} loop at code {code}, {corner}"
        if value["sense"] == "positive":
            found.append(f"{where}: positive feedback at DC")
        elif value["ugf_hz"] is None:
            found.append(f"{where}: {value['dc_db']:.1f} dB and no unity-gain crossing in the sweep")
        else:
            if value["dc_db"] < min_gain_db:
                found.append(f"{where}: {value['dc_db']:.1f} dB of DC gain, below {min_gain_db:g} dB")
            if value["pm_deg"] < min_phase_deg:
                found.append(f"{where}: {value['pm_deg']:.1f} degrees of phase margin, below {min_phase_deg:g}")
    return found


def table(results, corners, codes=CODES):
    lines = ["| loop | corner | " + " | ".join(f"code {code}" for code in codes) + " |",
             "|---|---|" + "---|" * len(codes)]
    for loop in LOOPS:
        for corner in corners:
            cells = []
            for code in codes:
                value = results[(loop, code, corner)]
                if value["sense"] == "positive":
                    cells.append(f"{value['dc_db']:.1f} dB, positive feedback")
                elif value["ugf_hz"] is None:
                    cells.append(f"{value['dc_db']:.1f} dB, no crossing")
                else:
                    cells.append(f"{value['dc_db']:.1f} dB, {value['ugf_hz']:.3g} Hz, {value['pm_deg']:.0f} deg")
            lines.append(f"| {loop} | {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def read_points(limits, design=None):
    """The corners of the limits, then the crossings of design if given."""
    points = kit.read_corners(limits)
    if design is not None:
        points += kit.read_crossings(design)
    names = [point.name for point in points]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LoopError(f"the corners and crossings both name {', '.join(repeated)}")
    return points


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="loop gain of the conveyor's loops by double injection")
    parser.add_argument("--netlist", default="netlist/ddcc.spice",
                        help="schematic or extracted netlist of the conveyor")
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--crossings", action="store_true", help="run at the crossings of --design as well")
    parser.add_argument("--design", default=DESIGN)
    parser.add_argument("--out", default="build/loops")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--codes", default=",".join(str(code) for code in CODES), help="bias codes, with commas")
    parser.add_argument("--min-gain-db", type=float, help="fail below this DC loop gain")
    parser.add_argument("--min-phase-deg", type=float, help="fail below this phase margin")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        codes = [int(code) for code in arguments.codes.split(",")]
        netlist = Path(arguments.netlist).read_text()
        corners = read_points(arguments.limits, arguments.design if arguments.crossings else None)
        kit_path = kit.kit_path()
        broken = {name: break_loop(netlist, loop)[0] for name, loop in LOOPS.items()}
        jobs = {}
        for corner in corners:
            header = kit.model_header(kit_path, corner)
            for name, loop in LOOPS.items():
                for code in codes:
                    folder = Path(arguments.out) / f"{name}_{code}_{corner.name}"
                    jobs[(name, code, corner.name)] = (folder,
                                                       deck(header, broken[name], code, loop.net, corner.vdd))
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = {key: pool.submit(run, *job) for key, job in jobs.items()}
            results = {key: figures(future.result()) for key, future in futures.items()}
    except (OSError, ValueError) as error:
        print(f"loops: {error}", file=sys.stderr)
        return 1

    text = table(results, [corner.name for corner in corners], codes)
    Path(arguments.out).mkdir(parents=True, exist_ok=True)
    (Path(arguments.out) / "loops.md").write_text(text)
    print(text, end="")
    print(f"loops: {len(jobs)} runs of {arguments.netlist} in {time.monotonic() - started:.0f} s")
    if arguments.min_gain_db is not None or arguments.min_phase_deg is not None:
        found = shortfalls(results, arguments.min_gain_db if arguments.min_gain_db is not None else -math.inf,
                           arguments.min_phase_deg if arguments.min_phase_deg is not None else -math.inf)
        for line in found:
            print(f"loops: {line}", file=sys.stderr)
        if found:
            return 1
        print(f"loops: every loop holds {arguments.min_gain_db} dB and {arguments.min_phase_deg} degrees")
    return 0


if __name__ == "__main__":
    sys.exit(main())
