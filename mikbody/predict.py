# ==============================================================================
# predict.py    Operating point and figures of the conveyor from tables
# ==============================================================================

import cmath
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from mikbody import ddcc, equations as eq, kit as kits, stimulus, tables
from mikbody.sizes import read_sizes

VDD_NODE_INPUT = stimulus.INPUT_V
IREF = stimulus.REFERENCE_NA * 1e-9
CODE = stimulus.CODE
TOP_CODE = stimulus.HIGHEST_CODE
LOAD_CAPACITANCE = stimulus.LOAD_PF * 1e-12
TRIM = 0.02                     # largest finger width off the table grid, as a fraction
PSRR_FREQUENCY = 100.0

# Tolerance of each predicted figure against ngspice
TOLERANCES = {
    "supply_current":      {"relative": 0.05},
    "supply_current_top":  {"relative": 0.05},
    "voltage_gain_error":  {"relative": 0.30},
    "current_gain_error":  {"relative": 0.30},
    "follower_bandwidth":  {"relative": 0.25},
    "follower_peaking":    {"absolute": 0.5},
    "psrr":                {"absolute": 6.0},
    "offset_low":          {"relative": 0.35},
    "offset_high":         {"relative": 0.35},
    "saturation_margin":   {"absolute": 10.0},
    "bulk_shift_a":        {"relative": 0.5, "floor": 0.005},
    "bulk_shift_b":        {"relative": 0.5, "floor": 0.005},
}

# name, bench, figure, at, statistic, unit
FIGURES = [
    ("supply_current",     "op",       "idd_na",           "",        None,   "nA"),
    ("supply_current_top", "op",       "idd_na",           "code=31", None,   "nA"),
    ("voltage_gain_error", "follower", "gain_error_pct",   "",        None,   "%"),
    ("current_gain_error", "mirror",   "gain_error_pct",   "",        None,   "%"),
    ("follower_bandwidth", "ac",       "f3db_hz",          "",        None,   "Hz"),
    ("follower_peaking",   "ac",       "peaking_db",       "",        None,   "dB"),
    ("psrr",               "psrr",     "psrr_db",          "",        None,   "dB"),
    ("offset_low",         "offset",   "vos_mv",           "",        "low",  "mV"),
    ("offset_high",        "offset",   "vos_mv",           "",        "high", "mV"),
    ("saturation_margin",  "op",       "sat_margin_mv",    "",        None,   "mV"),
    ("bulk_shift_a",       "op",       "bulk_shift_a_mv",  "",        None,   "mV"),
    ("bulk_shift_b",       "op",       "bulk_shift_b_mv",  "",        None,   "mV"),
]


class PredictError(ValueError):
    pass


def bias_current(code):
    # as the DAC gives it
    return (stimulus.DAC_OFFSET + code) * IREF / stimulus.DAC_STEPS


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

@dataclass
class Models:
    kit_path: Path
    corner: kits.Corner
    tables: dict
    passives: dict
    mismatch: dict


def grid_width(finger):
    # A finger within 2 % of a table width, as a ratio trim draws it, is looked
    # up at that width; its currents and charges scale with the width.
    for width in tables.WIDTHS:
        if abs(finger / width - 1.0) <= TRIM:
            return width
    return None


@dataclass
class Transistor:
    name: str
    kind: str
    width: float
    length: float
    fingers: int

    @property
    def finger_width(self):
        return self.width / self.fingers

    @property
    def table_width(self):
        return grid_width(self.finger_width) or self.finger_width

    @property
    def scale(self):
        # the table device has two fingers of the table width
        return self.width / (tables.FINGERS * self.table_width)


def transistors(cell):
    found = {}
    for device in cell.devices:
        if device.kind in ("pfet_01v8_lvt", "nfet_01v8_lvt"):
            found[device.name] = Transistor(device.name, tables.kind(device), float(device.params["W"]),
                                            float(device.params["L"]), int(device.params["nf"]))
    return found


def passive_values(cell, passives):
    devices = {device.name: device for device in cell.devices}
    resistor = tables.resistance(passives, float(devices["R1"].params["L"]))
    c_input = tables.capacitance(passives, float(devices["C1"].params["W"]), float(devices["C1"].params["L"]))
    c_miller = tables.capacitance(passives, float(devices["CC"].params["W"]), float(devices["CC"].params["L"]))
    return resistor, c_input, c_miller


class Bias:
    """Table lookups of the core's devices at one corner, in magnitudes."""

    def __init__(self, models, devices):
        self.models = models
        self.devices = devices
        self.vdd = models.corner.vdd

    def table(self, device):
        return self.models.tables[device.kind]

    def value(self, quantity, name, vgs, vds, vsb=0.0):
        device = self.devices[name]
        raw = self.table(device).at(quantity, device.table_width, device.length, vgs, max(vds, 0.005), vsb)
        if quantity in ("vth",):
            return raw
        return raw * device.scale

    def current(self, name, vgs, vds, vsb=0.0):
        return self.value("id", name, vgs, vds, vsb)

    def diode(self, name, current, vsb=0.0):
        # gate and drain joined
        return root(lambda v: self.current(name, v, v, vsb) - current, 0.0, 0.6, f"{name} carries {current:.3g} A")

    def diode_clamped(self, name, current):
        # for the search of a loop's balance, far from its solution
        if current >= self.current(name, 0.6, 0.6):
            return 0.6
        if current <= self.current(name, 0.0, 0.005):
            return 0.0
        return self.diode(name, current)

    def gate(self, name, current, vds, vsb=0.0):
        return root(lambda v: self.current(name, v, vds, vsb) - current, 0.0, 0.6, f"{name} carries {current:.3g} A")

    def small_signal(self, name, vgs, vds, vsb=0.0):
        names = ("id", "gm", "gmbs", "gds", "cgg", "cgd", "cgb", "cdd", "cbb", "capbd", "capbs", "ibs", "ibd")
        values = {quantity: self.value(quantity, name, vgs, vds, vsb) for quantity in names}
        values.update(vgs=vgs, vds=vds, vsb=vsb)
        return values

    def junction_conductance(self, name, vgs, vds, vsb, step=0.005):
        # the forward current grows as vsb falls
        lower = self.value("ibs", name, vgs, vds, vsb - step) + self.value("ibd", name, vgs, vds, vsb - step)
        upper = self.value("ibs", name, vgs, vds, vsb + step) + self.value("ibd", name, vgs, vds, vsb + step)
        return (lower - upper) / (2 * step)


def root(function, low, high, what, tolerance=1e-7):
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise PredictError(f"no solution for {what} between {low:g} V and {high:g} V")
    for _ in range(200):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
        if high - low < tolerance:
            break
    return 0.5 * (low + high)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

@dataclass
class OperatingPoint:
    nodes: dict = field(default_factory=dict)
    currents: dict = field(default_factory=dict)
    devices: dict = field(default_factory=dict)
    details: dict = field(default_factory=dict)


def pull_down_gate(bias, vgp, v_ib):
    """NA, where MFP's fixed current less MAD's copy of the excess runs in the diode MNA."""
    vdd = bias.vdd

    def balance(v_na):
        copy = bias.current("MAD", v_ib, v_na) if v_ib is not None else 0.0
        return bias.current("MFP", vdd - vgp, vdd - v_na) - copy - bias.current("MNA", v_na, v_na)

    # a copy larger than the fixed current pulls NA to VSS, far from the loop's balance
    if balance(0.0) <= 0.0:
        return 0.0
    return root(balance, 0.0, vdd, "the pull-down gate NA")


def replica_loop(bias, ib, v_bulk_a, v_bulk_b, vgp):
    """VG from the balance of MAF against MA3, for a replica current of IB plus its excess."""
    vdd = bias.vdd
    floor = bias.current("MA1", 0.0, 0.2)

    def state(vg):
        v_ib = 0.25
        for _ in range(4):
            replica = (bias.current("M5", vdd - vg, vdd - v_ib, v_bulk_a - vdd)
                       + bias.current("M6", vdd - vg, vdd - v_ib, v_bulk_b - vdd))
            excess = replica - ib
            if excess <= floor:
                v_na = pull_down_gate(bias, vgp, None)
                return {"vg": vg, "replica": replica, "excess": excess, "v_ib": None,
                        "balance": -bias.current("MA3", v_na, vg)}
            v_ib = bias.diode_clamped("MA1", excess)
        v_ea = vdd - 0.2
        for _ in range(6):
            copy = bias.current("MA1C", v_ib, v_ea)
            v_ea = max(vdd - bias.diode_clamped("MAE", copy), 0.0)
        pull_up = bias.current("MAF", vdd - v_ea, vdd - vg)
        v_na = pull_down_gate(bias, vgp, v_ib)
        sink = bias.current("MA3", v_na, vg)
        return {"vg": vg, "replica": replica, "excess": excess, "v_ib": v_ib, "v_ea": v_ea, "v_na": v_na,
                "copy": copy, "balance": pull_up - sink}

    vg = root(lambda v: state(v)["balance"], 0.0, vdd, "the VG replica loop")
    result = state(vg)
    if result["v_ib"] is None:
        raise PredictError(f"the VG loop settles with the replica below IB at VG = {vg:.3f} V")
    return result


def source_loop(bias, v_ref):
    """VGP from the balance of MBF against MB3, around the replica MBP."""
    vdd = bias.vdd
    floor = bias.current("MB1", 0.0, 0.2)

    def state(vgp):
        v_np = 0.25
        for _ in range(6):
            sink = bias.current("MNP", v_ref, v_np)
            replica = bias.current("MBP", vdd - vgp, vdd - v_np)
            excess = replica - sink
            if excess <= floor:
                return {"vgp": vgp, "v_np": None, "balance": -bias.current("MB3", v_ref, vgp)}
            v_np = bias.diode_clamped("MB1", excess)
        v_eb = vdd - 0.2
        for _ in range(6):
            copy = bias.current("MB1C", v_np, v_eb)
            v_eb = max(vdd - bias.diode_clamped("MBE", copy), 0.0)
        pull_up = bias.current("MBF", vdd - v_eb, vdd - vgp)
        pull_down = bias.current("MB3", v_ref, vgp)
        return {"vgp": vgp, "v_np": v_np, "v_eb": v_eb, "replica": replica, "sink": sink, "excess": excess,
                "copy": copy, "balance": pull_up - pull_down}

    vgp = root(lambda v: state(v)["balance"], 0.0, vdd, "the VGP replica loop")
    result = state(vgp)
    if result["v_np"] is None:
        raise PredictError(f"the VGP loop settles with MBP below its sink at VGP = {vgp:.3f} V")
    return result


def operating_point(bias, resistor, ib):
    vdd = bias.vdd
    op = OperatingPoint()
    v_in = VDD_NODE_INPUT
    v_x = v_z = v_in
    v_ref = bias.diode("MN0", IREF)

    # bulk nodes start at the inputs, then take the junction current through R_L
    v_bulk_a = v_bulk_b = v_in
    loop_b = source_loop(bias, v_ref)
    vgp = loop_b["vgp"]
    for _ in range(3):
        loop_a = replica_loop(bias, ib, v_bulk_a, v_bulk_b, vgp)
        vg = loop_a["vg"]

        # x stage and z copy
        i17 = bias.current("M17", vdd - vgp, vdd - v_x)
        i18 = bias.current("M18", vdd - vgp, vdd - v_z)
        v_gn = bias.gate("M15", i17, v_x)

        # input sides and mirror
        def side_b(v_db):
            return (bias.current("M3", vdd - vg, vdd - v_db, v_bulk_b - vdd)
                    + bias.current("M4", vdd - vg, vdd - v_db, v_bulk_b - vdd))
        v_db = root(lambda v: bias.current("M9", v, v) - side_b(v), 0.0, 0.6, "the mirror diode M9")
        i_b = side_b(v_db)
        i_a = (bias.current("M1", vdd - vg, vdd - v_gn, v_bulk_a - vdd)
               + bias.current("M2", vdd - vg, vdd - v_gn, v_bulk_a - vdd))
        i_10 = bias.current("M10", v_db, v_gn)

        # junction current of the three halves on each bulk
        def junction(names, v_bulk, drains):
            total = 0.0
            for name, drain in zip(names, drains):
                total += bias.value("ibs", name, vdd - vg, vdd - drain, v_bulk - vdd)
                total += bias.value("ibd", name, vdd - vg, vdd - drain, v_bulk - vdd)
            return total
        v_ib = loop_a["v_ib"]
        junction_a = junction(("M1", "M2", "M5"), v_bulk_a, (v_gn, v_gn, v_ib))
        junction_b = junction(("M3", "M4", "M6"), v_bulk_b, (v_db, v_db, v_ib))
        v_bulk_a = v_in + eq.bulk_shift(junction_a, [resistor, resistor])
        v_bulk_b = v_in + eq.bulk_shift(junction_b, [resistor, resistor])

    v_na = loop_a["v_na"]
    op.nodes = {"VDD": vdd, "X": v_x, "Z": v_z, "IREF": v_ref, "VG": vg, "IB": v_ib, "EA": loop_a["v_ea"], "NA": v_na,
                "VGP": vgp, "NP": loop_b["v_np"], "EB": loop_b["v_eb"], "GN": v_gn, "DB": v_db,
                "BA": v_bulk_a, "BB": v_bulk_b}
    op.currents = {
        "side_a": i_a, "side_b": i_b, "mirror": i_10, "replica": loop_a["replica"], "excess": loop_a["excess"],
        "MAE": loop_a["copy"], "MAF": bias.current("MAF", vdd - loop_a["v_ea"], vdd - vg),
        "MA3": bias.current("MA3", v_na, vg), "MFP": bias.current("MFP", vdd - vgp, vdd - v_na),
        "MAD": bias.current("MAD", v_ib, v_na), "MNA": bias.current("MNA", v_na, v_na),
        "MBP": loop_b["replica"], "MNP": loop_b["sink"], "MBE": loop_b["copy"],
        "MBF": bias.current("MBF", vdd - loop_b["v_eb"], vdd - vgp),
        "MB3": bias.current("MB3", v_ref, vgp),
        "M17": i17, "M18": i18, "junction_a": junction_a, "junction_b": junction_b,
    }
    supply = ("side_a", "side_b", "replica", "MAE", "MAF", "MFP", "MBP", "MBE", "MBF", "M17", "M18",
              "junction_a", "junction_b")
    op.currents["supply"] = sum(op.currents[name] for name in supply)

    # small-signal values of every device at the point, magnitudes
    terminals = {
        "M1": (vdd - vg, vdd - v_gn, v_bulk_a - vdd), "M2": (vdd - vg, vdd - v_gn, v_bulk_a - vdd),
        "M3": (vdd - vg, vdd - v_db, v_bulk_b - vdd), "M4": (vdd - vg, vdd - v_db, v_bulk_b - vdd),
        "M5": (vdd - vg, vdd - v_ib, v_bulk_a - vdd), "M6": (vdd - vg, vdd - v_ib, v_bulk_b - vdd),
        "M9": (v_db, v_db, 0.0), "M10": (v_db, v_gn, 0.0),
        "M15": (v_gn, v_x, 0.0), "M16": (v_gn, v_z, 0.0),
        "M17": (vdd - vgp, vdd - v_x, 0.0), "M18": (vdd - vgp, vdd - v_z, 0.0),
        "MN0": (v_ref, v_ref, 0.0), "MA1": (v_ib, v_ib, 0.0), "MA1C": (v_ib, loop_a["v_ea"], 0.0),
        "MAE": (vdd - loop_a["v_ea"], vdd - loop_a["v_ea"], 0.0),
        "MAF": (vdd - loop_a["v_ea"], vdd - vg, 0.0), "MA3": (v_na, vg, 0.0),
        "MFP": (vdd - vgp, vdd - v_na, 0.0), "MAD": (v_ib, v_na, 0.0), "MNA": (v_na, v_na, 0.0),
        "MNP": (v_ref, loop_b["v_np"], 0.0), "MBP": (vdd - vgp, vdd - loop_b["v_np"], 0.0),
        "MB1": (loop_b["v_np"], loop_b["v_np"], 0.0), "MB1C": (loop_b["v_np"], loop_b["v_eb"], 0.0),
        "MBE": (vdd - loop_b["v_eb"], vdd - loop_b["v_eb"], 0.0),
        "MBF": (vdd - loop_b["v_eb"], vdd - vgp, 0.0), "MB3": (v_ref, vgp, 0.0),
    }
    missing = sorted(set(bias.devices) - set(terminals))
    if missing:
        raise PredictError(f"no operating point for devices {missing}")
    op.devices = {name: bias.small_signal(name, *point) for name, point in terminals.items()}
    op.details["junction_conductance_a"] = sum(bias.junction_conductance(name, *terminals[name])
                                               for name in ("M1", "M2", "M5"))
    op.details["junction_conductance_b"] = sum(bias.junction_conductance(name, *terminals[name])
                                               for name in ("M3", "M4", "M6"))
    return op


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def smallest(values):
    # name of the least value, the first of equals
    if not values:
        raise PredictError("no values to pick the least of")
    return min(values, key=lambda name: values[name])


def largest(values):
    # name of the greatest value, the first of equals
    if not values:
        raise PredictError("no values to pick the greatest of")
    return max(values, key=lambda name: values[name])


def saturation_nodes(op):
    # the devices whose current is a copy or a signal, as the op bench lists them
    nodes, vdd = op.nodes, op.nodes["VDD"]
    return {
        "vsd_in_a": vdd - nodes["GN"], "vsd_in_b": vdd - nodes["DB"], "vsd_rep": vdd - nodes["IB"],
        "vds_load": nodes["DB"], "vds_gain": nodes["GN"], "vds_x": nodes["X"], "vsd_xsrc": vdd - nodes["X"],
        "vds_z": nodes["Z"], "vsd_zsrc": vdd - nodes["Z"], "vds_ref": nodes["IREF"], "vds_ib": nodes["IB"],
        "vds_ea": nodes["EA"], "vds_na": nodes["NA"], "vsd_na": vdd - nodes["NA"],
        "vds_np": nodes["NP"], "vsd_np": vdd - nodes["NP"],
        "vds_eb": nodes["EB"], "vds_vgp": nodes["VGP"],
    }


def excess_gain(op):
    # current into VG per ampere of excess: MAF's copy up, and MA3's copy of MAD down
    currents = op.currents
    return (currents["MAF"] + currents["MAD"] * currents["MA3"] / currents["MNA"]) / currents["excess"]


def bias_loops(op):
    """DC gain, unity-gain frequency and phase margin of the VG and VGP loops.

    Each loop is broken at the gates it drives: the replica's gm into its
    diode, the diode's copies into the excess mirrors, and the mirrors' pull
    into the gate line, one pole at every node on the way.
    """
    d, currents = op.devices, op.currents

    def total(names, quantity):
        return sum(d[name][quantity] for name in names)

    def pole(gm, capacitance):
        return gm / (2 * math.pi * capacitance)

    # VG: M5 and M6 into MA1, then MAE and MAF up, and MNA and MA3 down
    excess = currents["excess"]
    p_ib = pole(d["MA1"]["gm"], total(("MA1", "MA1C", "MAD"), "cgg") + total(("M5", "M6", "MA1"), "cdd")
                + total(("M5", "M6", "MA1"), "capbd"))
    p_ea = pole(d["MAE"]["gm"], total(("MAE", "MAF"), "cgg") + total(("MAE", "MA1C"), "cdd")
                + total(("MAE", "MA1C"), "capbd"))
    p_na = pole(d["MNA"]["gm"], total(("MNA", "MA3"), "cgg") + total(("MNA", "MAD", "MFP"), "cdd")
                + total(("MNA", "MAD", "MFP"), "capbd"))
    halves = ("M1", "M2", "M3", "M4", "M5", "M6")
    g_vg = d["MAF"]["gds"] + d["MA3"]["gds"]
    c_vg = total(halves, "cgg") + total(("MAF", "MA3"), "cdd") + total(("MAF", "MA3"), "capbd")
    up = currents["MAF"] / excess
    down = currents["MAD"] * currents["MA3"] / currents["MNA"] / excess
    gm_replica = d["M5"]["gm"] + d["M6"]["gm"]

    def vg_gain(frequency):
        s = 1j * frequency
        return (gm_replica / (g_vg + 2j * math.pi * frequency * c_vg) / (1 + s / p_ib)
                * (up / (1 + s / p_ea) + down / (1 + s / p_na)))

    # VGP: MBP into MB1, then MBE and MBF up
    excess_b = currents["MBP"] - currents["MNP"]
    p_np = pole(d["MB1"]["gm"], total(("MB1", "MB1C"), "cgg") + total(("MBP", "MNP", "MB1"), "cdd")
                + total(("MBP", "MNP", "MB1"), "capbd"))
    p_eb = pole(d["MBE"]["gm"], total(("MBE", "MBF"), "cgg") + total(("MBE", "MB1C"), "cdd")
                + total(("MBE", "MB1C"), "capbd"))
    g_vgp = d["MBF"]["gds"] + d["MB3"]["gds"]
    c_vgp = total(("M17", "M18", "MBP", "MFP"), "cgg") + total(("MBF", "MB3"), "cdd") \
        + total(("MBF", "MB3"), "capbd")

    def vgp_gain(frequency):
        s = 1j * frequency
        return (d["MBP"]["gm"] * currents["MBF"] / excess_b / (g_vgp + 2j * math.pi * frequency * c_vgp)
                / (1 + s / p_np) / (1 + s / p_eb))

    figures = {}
    for name, gain in (("vg", vg_gain), ("vgp", vgp_gain)):
        dc = abs(gain(1e-3))
        figures[f"{name}_loop_db"] = 20 * math.log10(dc)
        if dc <= 1.0:
            figures[f"{name}_unity_hz"], figures[f"{name}_phase_deg"] = 0.0, 180.0
            continue
        low, high = 1e-3, 1e9
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if abs(gain(middle)) > 1.0 else (low, middle)
        figures[f"{name}_unity_hz"] = middle
        lag = -math.degrees(cmath.phase(gain(middle)))
        figures[f"{name}_phase_deg"] = 180.0 - (lag if lag >= 0 else lag + 360.0)
    return figures


def loop_parameters(op, resistor, c_input, c_miller):
    d = op.devices

    def total(names, quantity):
        return sum(d[name][quantity] for name in names)

    # gate-bulk capacitance is reported as dQg/dVb, negative
    halves = ("M1", "M2", "M3", "M4", "M5", "M6")
    gate_bulk = -total(("M1", "M2", "M5"), "cgb")
    c_bulk = total(("M1", "M2", "M5"), "cbb") - gate_bulk + total(("M1", "M2", "M5"), "capbs") \
        + total(("M1", "M2", "M5"), "capbd")
    c_vg = total(halves, "cgg") + total(halves, "cgb") + d["MAF"]["cdd"] + d["MA3"]["cdd"] \
        + d["MAF"]["capbd"] + d["MA3"]["capbd"]
    c_gn = total(("M15", "M16"), "cgg") + total(("M1", "M2", "M10"), "cdd") + total(("M1", "M2", "M10"), "capbd")
    c_db = total(("M9", "M10"), "cgg") + total(("M3", "M4", "M9"), "cdd") + total(("M3", "M4", "M9"), "capbd")
    c_x = LOAD_CAPACITANCE + total(("M15", "M17"), "cdd") + total(("M15", "M17"), "capbd")
    return {
        "gmb_a": total(("M1", "M2"), "gmbs"), "gmb_b": total(("M3", "M4"), "gmbs"),
        "gm_a": total(("M1", "M2"), "gm"), "gm_b": total(("M3", "M4"), "gm"),
        "gmb_replica_a": d["M5"]["gmbs"], "gmb_replica_b": d["M6"]["gmbs"], "gm_replica": total(("M5", "M6"), "gm"),
        "excess_gain": excess_gain(op),
        "g_vg": d["MAF"]["gds"] + d["MA3"]["gds"], "c_vg": c_vg,
        "c_gate_bulk": gate_bulk, "c_bulk": c_bulk,
        "g_junction": 0.5 * (op.details["junction_conductance_a"] + op.details["junction_conductance_b"]),
        "r_load": resistor, "c_input": c_input,
        "gm9": d["M9"]["gm"], "g_db": total(("M3", "M4", "M9"), "gds"), "c_db": c_db, "gm10": d["M10"]["gm"],
        "g_gn": total(("M1", "M2", "M10"), "gds"), "c_gn": c_gn,
        "gm15": d["M15"]["gm"], "gm16": d["M16"]["gm"], "g_stage": total(("M15", "M17"), "gds"), "c_x": c_x,
        "c_miller": c_miller - d["M15"]["cgd"],
    }


def supply_ripple(op, loop, frequency=PSRR_FREQUENCY):
    """Vx per volt of supply ripple at one frequency, with its parts."""
    d = op.devices

    # VG loop around the replica halves M5 and M6
    replica = {key: d["M5"][key] + d["M6"][key] for key in ("gm", "gmbs", "gds", "cgg")}
    gain_excess = excess_gain(op)
    g_up = d["MAF"]["gds"]
    g_vg = g_up + d["MA3"]["gds"]
    c_vg = sum(d[name]["cgg"] for name in ("M1", "M2", "M3", "M4", "M5", "M6")) + d["MAF"]["cdd"] + d["MA3"]["cdd"]
    gain_vg = eq.replica_loop_gain(frequency, gain_excess * replica["gm"] / g_vg, g_vg / (2 * math.pi * c_vg))
    follow_vg = g_up / g_vg
    disturbance = replica["gm"] * (1 - follow_vg) + replica["gmbs"] + replica["gds"]
    residual = eq.replica_residual(disturbance, gain_vg)
    ripple_a = eq.copy_ripple(d["M1"]["gm"] + d["M2"]["gm"], d["M1"]["gds"] + d["M2"]["gds"], replica["gm"],
                              replica["gds"], d["M1"]["gmbs"] + d["M2"]["gmbs"], replica["gmbs"], residual)
    ripple_b = eq.copy_ripple(d["M3"]["gm"] + d["M4"]["gm"], d["M3"]["gds"] + d["M4"]["gds"], replica["gm"],
                              replica["gds"], d["M3"]["gmbs"] + d["M4"]["gmbs"], replica["gmbs"], residual)
    mirror = loop["gm10"] / (loop["gm9"] + loop["g_db"] + 2j * math.pi * frequency * loop["c_db"])
    into_gain_node = ripple_a - mirror * ripple_b
    pair_part = into_gain_node * eq.loop_response(frequency, loop, "gn")

    # VGP loop around MBP, copied by M17 into X
    excess_gain_b = op.currents["MBF"] / (op.currents["MBP"] - op.currents["MNP"])
    g_up_b = d["MBF"]["gds"]
    g_vgp = g_up_b + d["MB3"]["gds"]
    c_vgp = sum(d[name]["cgg"] for name in ("M17", "M18", "MBP")) + d["MBF"]["cdd"] + d["MB3"]["cdd"]
    gain_vgp = eq.replica_loop_gain(frequency, excess_gain_b * d["MBP"]["gm"] / g_vgp, g_vgp / (2 * math.pi * c_vgp))
    disturbance_b = d["MBP"]["gm"] * (1 - g_up_b / g_vgp) + d["MBP"]["gds"]
    residual_b = eq.replica_residual(disturbance_b, gain_vgp)
    ripple_x = eq.copy_ripple(d["M17"]["gm"], d["M17"]["gds"], d["MBP"]["gm"], d["MBP"]["gds"], 0.0, 0.0, residual_b)
    source_part = ripple_x * eq.loop_response(frequency, loop, "x")

    return pair_part + source_part, {
        "pair_part": abs(pair_part), "source_part": abs(source_part),
        "vg_loop_gain_dc": gain_excess * replica["gm"] / g_vg, "vg_loop_gain": abs(gain_vg),
        "vgp_loop_gain_dc": excess_gain_b * d["MBP"]["gm"] / g_vgp, "vgp_loop_gain": abs(gain_vgp),
        "vg_capacitance": c_vg,
    }


def offset_figures(op, loop, mismatch, devices):
    d = op.devices
    weight = eq.dc_weight(loop["r_load"], [loop["r_load"]] * 2, loop["g_junction"])
    gmb_side = loop["gmb_b"]
    half = devices["M1"]
    sigma_half = eq.pelgrom_sigma(mismatch["pfet"], half.width, half.length)
    sigma_side = sigma_half / math.sqrt(2)
    input_pair = (eq.pair_sigma(sigma_side, sigma_side), (d["M1"]["gm"] + d["M3"]["gm"]) / (d["M1"]["gmbs"] + d["M3"]["gmbs"]))
    load = devices["M9"]
    sigma_load = eq.pelgrom_sigma(mismatch["nfet"], load.width, load.length)
    load_pair = (eq.pair_sigma(sigma_load, sigma_load), d["M9"]["gm"])
    sigma = eq.offset_sigma([input_pair], [load_pair], gmb_side, weight)

    # systematic part: the mirror output against side A, and the bulk shifts
    mirror = loop["gm10"] / (loop["gm9"] + loop["g_db"])
    mean = eq.systematic_offset(op.currents["side_a"], op.currents["mirror"], gmb_side, mirror, weight)
    mean += ((op.nodes["BA"] - VDD_NODE_INPUT) - (op.nodes["BB"] - VDD_NODE_INPUT)) / weight
    return mean, sigma


def dc_transfer(loop, resistor):
    # gain errors, X conductance and loop gain of the follower at DC
    weight = eq.dc_weight(resistor, [resistor, resistor], loop["g_junction"])
    mirror = loop["gm10"] / (loop["gm9"] + loop["g_db"])
    replica_gain = loop["excess_gain"] * loop["gm_replica"] / loop["g_vg"]
    a_side_a, a_side_b = eq.side_coefficients(
        loop["gmb_a"], loop["gmb_b"], loop["gm_a"], loop["gm_b"], loop["gmb_replica_a"], loop["gmb_replica_b"],
        loop["gm_replica"], replica_gain, mirror, loop["g_gn"])
    error_y1, error_y2 = eq.gain_errors(loop["gm15"], a_side_a, a_side_b, weight, loop["g_stage"], resistor)
    g_x = eq.x_conductance(loop["g_stage"], resistor, weight)
    return {"weight": weight, "replica_gain": replica_gain, "error_y1": error_y1, "error_y2": error_y2,
            "g_x": g_x, "loop_gain": loop["gm15"] * a_side_b * weight / g_x}


def corner_figures(models, cell, points=None):
    # points, when given, receives the operating point of each code
    devices = transistors(cell)
    bias = Bias(models, devices)
    resistor, c_input, c_miller = passive_values(cell, models.passives)
    op = operating_point(bias, resistor, bias_current(CODE))
    top = operating_point(bias, resistor, bias_current(TOP_CODE))
    if points is not None:
        points.update({CODE: op, TOP_CODE: top})
    loop = loop_parameters(op, resistor, c_input, c_miller)
    temp = models.corner.temp

    # DC transfer
    transfer = dc_transfer(loop, resistor)
    weight, replica_gain, g_x, loop_gain = (transfer[key] for key in ("weight", "replica_gain", "g_x", "loop_gain"))
    error_y1, error_y2 = transfer["error_y1"], transfer["error_y2"]
    errors = {"y1": error_y1, "y2": error_y2, "y3": error_y1}
    current_gain = eq.current_transfer(loop["gm16"], loop["gm15"], loop_gain)

    # closed loop, poles and supply rejection
    f3db, peaking = eq.closed_loop_figures(loop)
    ripple, ripple_parts = supply_ripple(op, loop)
    mean, sigma = offset_figures(op, loop, models.mismatch, devices)

    # MIBD network at high frequency and noise
    c_total = eq.total_capacitance([loop["c_bulk"]], [c_input, c_input])
    # input halves of both sides, then M9 and M10
    noise_density = eq.thermal_noise_density(
        [op.currents["side_a"], op.currents["side_b"], op.currents["side_b"], op.currents["mirror"]],
        loop["gmb_b"], weight)

    margins = {name: eq.saturation_margin(value, temp) for name, value in saturation_nodes(op).items()}
    worst_node = smallest(margins)
    figures = {
        "supply_current": op.currents["supply"] * 1e9,
        "supply_current_top": top.currents["supply"] * 1e9,
        "voltage_gain_error": errors[largest(errors)],
        "current_gain_error": 100 * abs(1 - current_gain),
        "follower_bandwidth": f3db,
        "follower_peaking": peaking,
        "psrr": eq.psrr_db(ripple),
        "offset_low": (mean - 3 * sigma) * 1e3,
        "offset_high": (mean + 3 * sigma) * 1e3,
        "saturation_margin": margins[worst_node] * 1e3,
        "bulk_shift_a": (op.nodes["BA"] - VDD_NODE_INPUT) * 1e3,
        "bulk_shift_b": (op.nodes["BB"] - VDD_NODE_INPUT) * 1e3,
    }
    gm_input = eq.input_transconductance(loop["gmb_a"], eq.hf_weight(c_input, c_total))
    extras = {
        "gain_error_y1_pct": error_y1, "gain_error_y2_pct": error_y2, "loop_gain_dc": loop_gain,
        "x_resistance_ohm": eq.x_resistance(g_x, loop_gain),
        "dc_weight": weight, "hf_weight": eq.hf_weight(c_input, c_total), "c_total_f": c_total,
        "bandwidth_eq14_hz": eq.follower_bandwidth(gm_input, loop["c_miller"]),
        "mirror_pole_hz": eq.mirror_pole(loop["gm9"], loop["c_db"]),
        "replica_loop_gain_dc": replica_gain,
        "miller_pole_hz": eq.miller_pole(loop["g_gn"], loop["c_gn"], loop["c_miller"], loop["gm15"] / g_x),
        "output_pole_hz": eq.output_pole(loop["gm15"], loop["c_x"], loop["c_miller"], loop["c_gn"]),
        "offset_mean_mv": mean * 1e3, "offset_sigma_mv": sigma * 1e3,
        "thermal_noise_uvrms": math.sqrt(noise_density * 999.0) * 1e6,
        "noise_scaling_hf": eq.noise_scaling(c_total, c_input),
        "saturation_node": worst_node, "resistor_ohm": resistor, "c_input_f": c_input, "c_miller_f": c_miller,
        "ripple_pair_v_per_v": ripple_parts["pair_part"], "ripple_source_v_per_v": ripple_parts["source_part"],
        "vg_loop_gain_dc": ripple_parts["vg_loop_gain_dc"], "vgp_loop_gain_dc": ripple_parts["vgp_loop_gain_dc"],
    }
    return figures, extras, op


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def load_models(kit_path, corner, folder):
    loaded = {}
    for device in tables.KINDS:
        path = tables.table_path(folder, kit_path, corner, device, tables.GRIDS[device])
        loaded[device] = tables.load(path)
    mismatch = {device: kits.mismatch_coefficient(kit_path, tables.DEVICES[device]) for device in ("pfet", "nfet")}
    return Models(kit_path, corner, loaded, tables.load_passives(folder, kit_path, corner), mismatch)


def predict(sizes_path="design/ddcc.sizes.toml", limits_path="signoff/ddcc.limits.toml",
            folder="build/tables", kit_name=None):
    kit_path = kits.kit_path(kit_name)
    corners = kits.read_corners(limits_path)
    cell = ddcc.core(read_sizes(sizes_path))
    results = {}
    for corner in corners:
        models = load_models(kit_path, corner, folder)
        try:
            figures, extras, _ = corner_figures(models, cell)
        except tables.TableError as error:
            raise PredictError(f"corner {corner.name}: {error}") from None
        for name, value in list(figures.items()) + [(key, value) for key, value in extras.items()
                                                     if isinstance(value, float)]:
            if not math.isfinite(value):
                raise PredictError(f"corner {corner.name}: {name} is not finite")
        results[corner.name] = (figures, extras)
    return results


def records(results, sizes_path):
    figures = []
    for name, bench, figure, at, statistic, unit in FIGURES:
        for corner, (values, _) in results.items():
            entry = {"name": name, "bench": bench, "figure": figure, "at": at, "corner": corner,
                     "unit": unit, "predicted": round(values[name], 6), "tolerance": TOLERANCES[name]}
            if statistic:
                entry["statistic"] = statistic
            figures.append(entry)
    return {"origin": "mikbody predict", "sizes": str(sizes_path), "figures": figures}


def format_results(results):
    corners = list(results)
    lines = [f"{'figure':<26}" + "".join(f"{corner:>12}" for corner in corners)]
    for name, _, _, _, _, unit in FIGURES:
        lines.append(f"{name + ' (' + unit + ')':<26}" + "".join(f"{results[c][0][name]:>12.4g}" for c in corners))
    extras = [key for key in results[corners[0]][1]]
    for key in extras:
        cells = []
        for corner in corners:
            value = results[corner][1][key]
            cells.append(f"{value:>12.4g}" if isinstance(value, float) else f"{value:>12}")
        lines.append(f"{key:<26}" + "".join(cells))
    return "\n".join(lines)


def write_json(results, sizes_path, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(records(results, sizes_path), indent=1) + "\n")
    return path


# ------------------------------------------------------------------------------
# Figures of the sizing, one point at a time
# ------------------------------------------------------------------------------

# The batch model of ddcc_model.py gives the same figures for many points at
# once; these scalar ones are its reference in tests/test_model.py.

Z_SWING = (0.15, 0.35)
Y_STEP = 0.05
TRIM_STEP = 0.01


def drawn_area(sizes):
    # gate, plate and resistor body area of the device list
    total = 0.0
    for device in ddcc.core(sizes).devices:
        params = device.params
        total += params["L"] * 0.35 if device.kind.startswith("res_") else params["W"] * params["L"]
    return total


def trim_z_side(models, sizes):
    """Sizes with the Z side drawn wider by the ratio that centres the current gain over the Z swing."""
    trimmed = {group: dict(values) for group, values in sizes.items()}
    for group in ("xstage", "source"):
        trimmed[group]["w_z"] = trimmed[group]["w"]
    cell = ddcc.core(trimmed)
    bias = Bias(models, transistors(cell))
    resistor, c_input, c_miller = passive_values(cell, models.passives)
    op = operating_point(bias, resistor, bias_current(CODE))
    loop_gain = dc_transfer(loop_parameters(op, resistor, c_input, c_miller), resistor)["loop_gain"]
    v_gn, gm15 = op.nodes["GN"], op.devices["M15"]["gm"]
    ends = [eq.current_transfer(bias.value("gm", "M16", v_gn, vds), gm15, loop_gain) for vds in Z_SWING]
    ratio = 2.0 / sum(ends)
    for group in ("xstage", "source"):
        width = trimmed[group]["w"]
        trimmed[group]["w_z"] = round(round(width * ratio / TRIM_STEP) * TRIM_STEP, 6)
    return trimmed


def sizing_figures(models, sizes, codes):
    """Every figure the sizing judges at one corner, for sizes already trimmed."""
    cell = ddcc.core(sizes)
    points = {}
    figures, extras, op = corner_figures(models, cell, points)
    bias = Bias(models, transistors(cell))
    resistor, c_input, c_miller = passive_values(cell, models.passives)

    # every code: peaking, the saturation margin and the bias loops
    peaking, margins, loops = {}, {}, {}
    for code in sorted(set(codes) | {CODE, TOP_CODE}):
        point = points.get(code) or operating_point(bias, resistor, bias_current(code))
        loop = loop_parameters(point, resistor, c_input, c_miller)
        _, peaking[code] = eq.closed_loop_figures(loop)
        loops[code] = bias_loops(point)
        margins[code] = min(eq.saturation_margin(value, models.corner.temp)
                            for value in saturation_nodes(point).values()) * 1e3

    # current gain with Z at both ends of its swing
    v_gn, gm15 = op.nodes["GN"], op.devices["M15"]["gm"]
    z_errors = [100 * abs(1 - eq.current_transfer(bias.value("gm", "M16", v_gn, vz), gm15,
                                                  extras["loop_gain_dc"])) for vz in Z_SWING]

    # R4 and R2 carry X - Y2 across two R_L, and X moves against Y2, so a
    # step of Y2 puts twice the step across them
    result = dict(figures)
    result.update({
        "supply_with_reference": figures["supply_current"] + IREF * 1e9,
        "bias_share": (op.currents["side_a"] + op.currents["side_b"] + op.currents["replica"]) / op.currents["replica"],
        "follower_peaking_codes": max(peaking.values()),
        "saturation_margin": min(margins.values()),
        "offset": max(abs(figures["offset_low"]), abs(figures["offset_high"])),
        "z_compliance": max(z_errors),
        "y_input_current": 2 * Y_STEP / (2 * resistor) * 1e9,
        "mirror_balance": abs(op.nodes["GN"] - op.nodes["DB"]) * 1e3,
        "vg_loop_db": min(values["vg_loop_db"] for values in loops.values()),
        "vgp_loop_db": min(values["vgp_loop_db"] for values in loops.values()),
        "loop_phase_deg": min(min(values["vg_phase_deg"], values["vgp_phase_deg"]) for values in loops.values()),
        "x_source": op.currents["M17"] * 1e9,
        "current_gain_spread": figures["current_gain_error"] + 300 * eq.pelgrom_sigma(
            models.mismatch["nfet"], bias.devices["M15"].width, bias.devices["M15"].length) * math.sqrt(2)
        * op.devices["M15"]["gm"] / op.devices["M15"]["id"],
        "bulk_shift": max(abs(figures["bulk_shift_a"]), abs(figures["bulk_shift_b"])),
        "area": drawn_area(sizes),
        "loop_gain_dc": extras["loop_gain_dc"],
        **{f"gm_id_{name}": op.devices[name]["gm"] / op.devices[name]["id"]
           for name in ("M1", "M5", "M9", "M15", "M17")},
        "gmb_id_M1": op.devices["M1"]["gmbs"] / op.devices["M1"]["id"],
        "thermal_noise_uvrms": extras["thermal_noise_uvrms"],
    })
    return result
