# ==============================================================================
# ddcc_model.py    Batch model of the conveyor over points, corners and codes
# ==============================================================================

# Arrays run over point, corner and code on their first three axes. The model
# follows predict.py step for step; tests/test_model.py holds the two together.

import math

import numpy as np

from mikbody import ddcc, equations as eq, kit as kits, lookup, predict, tables
from mikbody.sizes import GROUPS

Z_SWING = (0.15, 0.35)
Y_STEP = 0.05
TRIM_STEP = 0.01
TRIM_SOURCE = "tt"
INVERSION = {"M1": "input", "M5": "replica", "M9": "load", "M15": "xstage", "M17": "source"}
SMALL_SIGNAL = ("id", "gm", "gmbs", "gds", "cgg", "cgd", "cgb", "cdd", "cbb", "capbd", "capbs", "ibs", "ibd")
NODES = ("BA", "BB", "VG", "DB", "GN", "X")
CURVE = np.linspace(0.0, 0.6, 121)


# ------------------------------------------------------------------------------
# Tables of a run
# ------------------------------------------------------------------------------

# The bulk nodes may sit this far from the inputs before a point is refused
BULK_SPAN = 0.05


def vsb_spans(corners, conditions):
    # every device but the input halves has its bulk on its source; the halves'
    # bulks sit near the inputs, below VDD
    inputs = [(conditions.input_v - corner.vdd - BULK_SPAN, conditions.input_v - corner.vdd + BULK_SPAN)
              for corner in corners]
    return {"pfet": [(0.0, 0.0)] + inputs, "nfet": [(0.0, 0.0)], "pgate": [(0.0, 0.0)]}


class Kit:
    """Stacked tables, passives and mismatch of every corner, loaded once a run."""

    def __init__(self, kit_path, corners, folder, conditions):
        self.corners = list(corners)
        spans = vsb_spans(corners, conditions)
        self.stacks = {device: lookup.Stack(folder, kit_path, corners, device, spans[device])
                       for device in tables.KINDS}
        self.passives = [tables.load_passives(folder, kit_path, corner) for corner in corners]
        self.mismatch = {device: kits.mismatch_coefficient(kit_path, tables.DEVICES[device])
                         for device in ("pfet", "nfet")}
        self.vdd = np.array([corner.vdd for corner in corners])[None, :, None]
        self.temp = np.array([corner.temp for corner in corners])[None, :, None]
        # every kind's tables are swept at the same processes and temperatures
        places = {tuple(stack.places) for stack in self.stacks.values()}
        if len(places) != 1:
            raise lookup.LookupError("the tables of the device kinds sit at different corners")
        self.corner_index = np.array(places.pop())[None, :, None]

    def passive(self, key):
        return np.array([values[key] for values in self.passives])[None, :, None]


def column(values):
    # sizes over points onto the point axis; a fixed size is one value for all
    return np.atleast_1d(np.asarray(values, dtype=float))[:, None, None]


def table_width(finger):
    # the table width within the trim of the finger, else the finger itself
    found = np.asarray(finger, dtype=float).copy()
    for width in tables.WIDTHS:
        close = np.abs(finger / width - 1.0) <= predict.TRIM
        found = np.where(close & (found == finger), width, found)
    return found


class Geometry:
    def __init__(self, device, stack):
        width = np.asarray(device.params["W"], dtype=float)
        fingers = np.asarray(device.params["nf"], dtype=float)
        self.kind = device.kind[:4]
        self.stack = stack
        self.length = np.asarray(device.params["L"], dtype=float)
        grid = table_width(width / fingers)
        self.scale = column(width / (tables.FINGERS * grid))
        self.width_index = column(stack.width_index(grid)).astype(np.int64)
        self.length_index = column(stack.length_index(self.length)).astype(np.int64)


class Bias:
    """Table lookups of the core's devices over a batch, in magnitudes."""

    def __init__(self, kit, cell):
        self.kit = kit
        self.vdd = kit.vdd
        self.devices = {device.name: Geometry(device, kit.stacks[tables.kind(device)]) for device in cell.devices
                        if device.kind in ("pfet_01v8_lvt", "nfet_01v8_lvt")}
        self.curves = {}

    def place(self, name, vgs, vds, vsb=0.0):
        device = self.devices[name]
        return lookup.Place(device.stack, self.kit.corner_index, device.width_index, device.length_index,
                            vgs, vds, vsb), device.scale

    def value(self, quantity, name, vgs, vds, vsb=0.0):
        place, scale = self.place(name, vgs, vds, vsb)
        return place.value(quantity) * scale

    def current(self, name, vgs, vds, vsb=0.0):
        return self.value("id", name, vgs, vds, vsb)

    def curve(self, name):
        # logarithm of the diode current over CURVE, per point and corner
        if name not in self.curves:
            device = self.devices[name]
            place = lookup.Place(device.stack, self.kit.corner_index[..., None], device.width_index[..., None],
                                 device.length_index[..., None], CURVE, CURVE, 0.0)
            with np.errstate(divide="ignore", invalid="ignore"):
                logs = np.log(place.value("id") * device.scale[..., None])
            self.curves[name] = np.maximum.accumulate(logs, axis=-1)
        return self.curves[name]

    def diode(self, name, current):
        """Gate and drain joined: the voltage that carries the current, NaN outside the curve.

        The curve is sampled every 5 mV, which holds every grid voltage of the
        tables, so between samples the table's own interpolation is near linear.
        """
        logs = self.curve(name)
        with np.errstate(divide="ignore", invalid="ignore"):
            target = np.log(np.where(current > 0, current, np.nan))[..., None]
        shape = np.broadcast_shapes(logs.shape[:-1], target.shape[:-1])
        logs = np.broadcast_to(logs, shape + logs.shape[-1:])
        target = np.broadcast_to(target, shape + (1,))
        count = np.sum(logs < target, axis=-1, keepdims=True)
        upper = np.clip(count, 1, len(CURVE) - 1)
        low, high = (np.take_along_axis(logs, index, axis=-1) for index in (upper - 1, upper))
        with np.errstate(divide="ignore", invalid="ignore"):
            fraction = np.where(high > low, (target - low) / (high - low), 0.0)
        voltage = CURVE[upper - 1] + fraction * (CURVE[1] - CURVE[0])
        inside = (count > 0) & (count < len(CURVE))
        return np.where(inside, voltage, np.nan)[..., 0]

    def diode_clamped(self, name, current):
        # for the search of a loop's balance, far from its solution
        logs = self.curve(name)
        top, bottom = np.exp(logs[..., -1]), np.exp(logs[..., 0])
        return np.where(current >= top, 0.6, np.where(current <= bottom, 0.0, self.diode(name, current)))

    def gate(self, name, current, vds, vsb=0.0):
        return log_root(lambda v: self.current(name, v, vds, vsb), current, 0.0, 0.6)

    def small_signal(self, name, vgs, vds, vsb=0.0):
        place, scale = self.place(name, vgs, vds, vsb)
        values = {quantity: place.value(quantity) * scale for quantity in SMALL_SIGNAL}
        values.update(vgs=vgs, vds=vds, vsb=vsb)
        return values

    def junction_conductance(self, name, vgs, vds, vsb, step=0.005):
        lower = self.value("ibs", name, vgs, vds, vsb - step) + self.value("ibd", name, vgs, vds, vsb - step)
        upper = self.value("ibs", name, vgs, vds, vsb + step) + self.value("ibd", name, vgs, vds, vsb + step)
        return (lower - upper) / (2 * step)


def log_root(current_at, wanted, low, high):
    # the current is near exponential in the voltage, so its logarithm is near linear
    logarithm = np.log(np.where(wanted > 0, wanted, np.nan))

    def function(v):
        found = current_at(v)
        return np.log(np.where(found > 0, found, 1e-300)) - logarithm

    return lookup.root(function, low, high)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def pull_down_gate(bias, vgp, v_ib, copying, passes=3):
    """NA, where MFP's fixed current less MAD's copy of the excess runs in the diode MNA.

    MFP and MAD hardly feel NA while saturated, so NA follows from the diode
    curve of MNA in a few passes; a copy larger than the fixed current pulls NA
    to VSS, as in predict.pull_down_gate.
    """
    vdd = bias.vdd
    v_na = np.zeros(np.broadcast_shapes(np.shape(vgp), np.shape(v_ib)))
    for _ in range(passes):
        copy = np.where(copying, bias.current("MAD", v_ib, v_na), 0.0)
        v_na = bias.diode_clamped("MNA", bias.current("MFP", vdd - vgp, vdd - v_na) - copy)
    return v_na


def replica_state(bias, ib, v_bulk_a, v_bulk_b, vgp, vg):
    vdd = bias.vdd
    floor = bias.current("MA1", 0.0, 0.2)
    v_ib = np.full(np.broadcast_shapes(np.shape(vg), np.shape(ib)), 0.25)
    below = np.zeros(v_ib.shape, dtype=bool)
    for _ in range(3):
        replica = (bias.current("M5", vdd - vg, vdd - v_ib, v_bulk_a - vdd)
                   + bias.current("M6", vdd - vg, vdd - v_ib, v_bulk_b - vdd))
        excess = replica - ib
        # once the replica falls to IB the scalar model stops there
        below = below | (excess <= floor)
        v_ib = np.where(below, v_ib, bias.diode_clamped("MA1", np.where(below, floor * 2, excess)))
    v_ea = vdd - 0.2
    for _ in range(3):
        copy = bias.current("MA1C", v_ib, v_ea)
        v_ea = np.maximum(vdd - bias.diode_clamped("MAE", copy), 0.0)
    pull_up = bias.current("MAF", vdd - v_ea, vdd - vg)
    v_na = pull_down_gate(bias, vgp, v_ib, ~below)
    sink = bias.current("MA3", v_na, vg)
    balance = np.where(below, -lookup.CLIFF, lookup.signed_log_ratio(pull_up, sink))
    return {"vg": vg, "replica": replica, "excess": excess, "v_ib": np.where(below, np.nan, v_ib),
            "v_ea": v_ea, "v_na": v_na, "copy": copy, "balance": balance}


def replica_loop(bias, ib, v_bulk_a, v_bulk_b, vgp, previous=None):
    """VG from the balance of MAF against MA3, for a replica current of IB plus its excess.

    A solution for nearly the same bulk voltages, when given, brackets the new one.
    """
    balance = lambda v: replica_state(bias, ib, v_bulk_a, v_bulk_b, vgp, v)["balance"]
    if previous is None:
        vg = lookup.scanned_root(balance, 0.0, bias.vdd)
    else:
        vg = lookup.near_root(balance, previous, 0.005, 0.0, bias.vdd)
    return replica_state(bias, ib, v_bulk_a, v_bulk_b, vgp, vg)


def source_state(bias, v_ref, vgp):
    vdd = bias.vdd
    floor = bias.current("MB1", 0.0, 0.2)
    v_np = np.full(np.shape(vgp), 0.25)
    below = np.zeros(v_np.shape, dtype=bool)
    for _ in range(4):
        sink = bias.current("MNP", v_ref, v_np)
        replica = bias.current("MBP", vdd - vgp, vdd - v_np)
        excess = replica - sink
        below = below | (excess <= floor)
        v_np = np.where(below, v_np, bias.diode_clamped("MB1", np.where(below, floor * 2, excess)))
    v_eb = vdd - 0.2
    for _ in range(3):
        copy = bias.current("MB1C", v_np, v_eb)
        v_eb = np.maximum(vdd - bias.diode_clamped("MBE", copy), 0.0)
    pull_up = bias.current("MBF", vdd - v_eb, vdd - vgp)
    pull_down = bias.current("MB3", v_ref, vgp)
    return {"vgp": vgp, "v_np": np.where(below, np.nan, v_np), "v_eb": v_eb, "replica": replica, "sink": sink,
            "excess": excess, "copy": copy,
            "balance": np.where(below, -lookup.CLIFF, lookup.signed_log_ratio(pull_up, pull_down))}


def source_loop(bias, v_ref):
    vgp = lookup.scanned_root(lambda v: source_state(bias, v_ref, v)["balance"], 0.0, bias.vdd)
    return source_state(bias, v_ref, vgp)


class OperatingPoint:
    def __init__(self):
        self.nodes, self.currents, self.devices, self.details = {}, {}, {}, {}


def operating_point(bias, resistor, ib, conditions):
    """Every node, current and small-signal value at the bias currents ib (code axis)."""
    vdd = bias.vdd
    op = OperatingPoint()
    v_in = conditions.input_v
    v_x = v_z = v_in
    v_ref = bias.diode("MN0", conditions.iref * np.ones_like(vdd * 1.0))

    loop_b = source_loop(bias, v_ref)
    vgp = loop_b["vgp"]
    v_bulk_a = v_bulk_b = np.full(np.broadcast_shapes(np.shape(vgp), np.shape(ib)), v_in)
    loop_a = None
    for _ in range(3):
        loop_a = replica_loop(bias, ib, v_bulk_a, v_bulk_b, vgp, None if loop_a is None else loop_a["vg"])
        vg = loop_a["vg"]

        i17 = bias.current("M17", vdd - vgp, vdd - v_x)
        i18 = bias.current("M18", vdd - vgp, vdd - v_z)
        v_gn = bias.gate("M15", i17, v_x)

        def side_b(v_db):
            return (bias.current("M3", vdd - vg, vdd - v_db, v_bulk_b - vdd)
                    + bias.current("M4", vdd - vg, vdd - v_db, v_bulk_b - vdd))

        def mirror_balance(v):
            found, wanted = bias.current("M9", v, v), side_b(v)
            return np.log(np.where(found > 0, found, 1e-300)) - np.log(np.where(wanted > 0, wanted, 1e-300))

        v_db = lookup.root(mirror_balance, 0.0, 0.6)
        i_b = side_b(v_db)
        i_a = (bias.current("M1", vdd - vg, vdd - v_gn, v_bulk_a - vdd)
               + bias.current("M2", vdd - vg, vdd - v_gn, v_bulk_a - vdd))
        i_10 = bias.current("M10", v_db, v_gn)

        def junction(names, v_bulk, drains):
            total = 0.0
            for name, drain in zip(names, drains):
                total = total + bias.value("ibs", name, vdd - vg, vdd - drain, v_bulk - vdd)
                total = total + bias.value("ibd", name, vdd - vg, vdd - drain, v_bulk - vdd)
            return total

        v_ib = loop_a["v_ib"]
        junction_a = junction(("M1", "M2", "M5"), v_bulk_a, (v_gn, v_gn, v_ib))
        junction_b = junction(("M3", "M4", "M6"), v_bulk_b, (v_db, v_db, v_ib))
        v_bulk_a = v_in + eq.bulk_shift(junction_a, [resistor, resistor])
        v_bulk_b = v_in + eq.bulk_shift(junction_b, [resistor, resistor])

    v_na = loop_a["v_na"]
    v_np, v_eb = loop_b["v_np"], loop_b["v_eb"]
    op.nodes = {"VDD": vdd, "X": v_x, "Z": v_z, "IREF": v_ref, "VG": vg, "IB": v_ib, "EA": loop_a["v_ea"],
                "NA": v_na, "VGP": vgp, "NP": v_np, "EB": v_eb, "GN": v_gn, "DB": v_db,
                "BA": v_bulk_a, "BB": v_bulk_b}
    op.currents = {
        "side_a": i_a, "side_b": i_b, "mirror": i_10, "replica": loop_a["replica"], "excess": loop_a["excess"],
        "MAE": loop_a["copy"], "MAF": bias.current("MAF", vdd - loop_a["v_ea"], vdd - vg),
        "MA3": bias.current("MA3", v_na, vg), "MFP": bias.current("MFP", vdd - vgp, vdd - v_na),
        "MAD": bias.current("MAD", v_ib, v_na), "MNA": bias.current("MNA", v_na, v_na),
        "MBP": loop_b["replica"], "MNP": loop_b["sink"], "MBE": loop_b["copy"],
        "MBF": bias.current("MBF", vdd - v_eb, vdd - vgp), "MB3": bias.current("MB3", v_ref, vgp),
        "M17": i17, "M18": i18, "junction_a": junction_a, "junction_b": junction_b,
    }
    supply = ("side_a", "side_b", "replica", "MAE", "MAF", "MFP", "MBP", "MBE", "MBF", "M17", "M18",
              "junction_a", "junction_b")
    op.currents["supply"] = sum(op.currents[name] for name in supply)
    shape = np.broadcast_shapes(*(np.shape(value) for value in list(op.nodes.values()) + list(op.currents.values())))
    op.nodes = {name: np.broadcast_to(value, shape) for name, value in op.nodes.items()}
    op.currents = {name: np.broadcast_to(value, shape) for name, value in op.currents.items()}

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
        "MNP": (v_ref, v_np, 0.0), "MBP": (vdd - vgp, vdd - v_np, 0.0),
        "MB1": (v_np, v_np, 0.0), "MB1C": (v_np, v_eb, 0.0),
        "MBE": (vdd - v_eb, vdd - v_eb, 0.0),
        "MBF": (vdd - v_eb, vdd - vgp, 0.0), "MB3": (v_ref, vgp, 0.0),
    }
    missing = sorted(set(bias.devices) - set(terminals))
    if missing:
        raise predict.PredictError(f"no operating point for devices {missing}")
    op.devices = {name: {key: np.broadcast_to(value, shape) for key, value in
                         bias.small_signal(name, *point).items()} for name, point in terminals.items()}
    op.details["junction_conductance_a"] = sum(bias.junction_conductance(name, *terminals[name])
                                               for name in ("M1", "M2", "M5"))
    op.details["junction_conductance_b"] = sum(bias.junction_conductance(name, *terminals[name])
                                               for name in ("M3", "M4", "M6"))
    return op


def saturation_margins(op, temp):
    # least VDS - 4 UT of the devices that the op bench lists
    values = predict.saturation_nodes(op)
    margins = np.stack([np.broadcast_to(value, op.nodes["VG"].shape) for value in values.values()])
    return np.min(margins, axis=0) - 4 * eq.thermal_voltage(temp)


# ------------------------------------------------------------------------------
# Small-signal model
# ------------------------------------------------------------------------------

def loop_parameters(op, resistor, c_input, c_miller, load):
    d = op.devices

    def total(names, quantity):
        return sum(d[name][quantity] for name in names)

    halves = ("M1", "M2", "M3", "M4", "M5", "M6")
    gate_bulk = -total(("M1", "M2", "M5"), "cgb")
    c_bulk = total(("M1", "M2", "M5"), "cbb") - gate_bulk + total(("M1", "M2", "M5"), "capbs") \
        + total(("M1", "M2", "M5"), "capbd")
    c_vg = total(halves, "cgg") + total(halves, "cgb") + d["MAF"]["cdd"] + d["MA3"]["cdd"] \
        + d["MAF"]["capbd"] + d["MA3"]["capbd"]
    c_gn = total(("M15", "M16"), "cgg") + total(("M1", "M2", "M10"), "cdd") + total(("M1", "M2", "M10"), "capbd")
    c_db = total(("M9", "M10"), "cgg") + total(("M3", "M4", "M9"), "cdd") + total(("M3", "M4", "M9"), "capbd")
    c_x = load + total(("M15", "M17"), "cdd") + total(("M15", "M17"), "capbd")
    return {
        "gmb_a": total(("M1", "M2"), "gmbs"), "gmb_b": total(("M3", "M4"), "gmbs"),
        "gm_a": total(("M1", "M2"), "gm"), "gm_b": total(("M3", "M4"), "gm"),
        "gmb_replica_a": d["M5"]["gmbs"], "gmb_replica_b": d["M6"]["gmbs"], "gm_replica": total(("M5", "M6"), "gm"),
        "excess_gain": predict.excess_gain(op),
        "g_vg": d["MAF"]["gds"] + d["MA3"]["gds"], "c_vg": c_vg,
        "c_gate_bulk": gate_bulk, "c_bulk": c_bulk,
        "g_junction": 0.5 * (op.details["junction_conductance_a"] + op.details["junction_conductance_b"]),
        "r_load": resistor, "c_input": c_input,
        "gm9": d["M9"]["gm"], "g_db": total(("M3", "M4", "M9"), "gds"), "c_db": c_db, "gm10": d["M10"]["gm"],
        "g_gn": total(("M1", "M2", "M10"), "gds"), "c_gn": c_gn,
        "gm15": d["M15"]["gm"], "gm16": d["M16"]["gm"], "g_stage": total(("M15", "M17"), "gds"), "c_x": c_x,
        "c_miller": c_miller - d["M15"]["cgd"],
    }


class Network:
    """The six-node model of equations.loop_response as G + sC, diagonalised once.

    Vx(s) = sum_i p_i q_i(s) / (lambda_i + s) with C^-1 G = V diag(lambda) V^-1,
    p the X row of V and q(s) = V^-1 C^-1 b(s), so a sweep costs no solve.
    """

    def __init__(self, loop):
        shape = np.shape(loop["gm15"])
        size = len(NODES)
        g = np.zeros(shape + (size, size))
        c = np.zeros(shape + (size, size))
        at = {node: index for index, node in enumerate(NODES)}

        def admittance(node, other, conductance=0.0, capacitance=0.0):
            for matrix, value in ((g, conductance), (c, capacitance)):
                matrix[..., at[node], at[node]] += value
                if other is not None:
                    matrix[..., at[node], at[other]] -= value
                    matrix[..., at[other], at[other]] += value
                    matrix[..., at[other], at[node]] -= value

        def transconductance(into, control, value):
            g[..., at[into], at[control]] -= value

        conductance, capacitance = 1.0 / loop["r_load"], loop["c_input"]
        for bulk in ("BA", "BB"):
            admittance(bulk, None, conductance + loop["g_junction"], capacitance + loop["c_bulk"])
            admittance(bulk, "VG", 0.0, loop["c_gate_bulk"])
        admittance("BA", None, conductance, capacitance)
        admittance("BB", "X", conductance, capacitance)
        for control, value in (("BA", loop["gmb_replica_a"]), ("BB", loop["gmb_replica_b"]),
                               ("VG", loop["gm_replica"])):
            transconductance("VG", control, -loop["excess_gain"] * value)
        admittance("VG", None, loop["g_vg"], loop["c_vg"])
        for node, bulk, gmb, gm in (("GN", "BA", loop["gmb_a"], loop["gm_a"]),
                                    ("DB", "BB", loop["gmb_b"], loop["gm_b"])):
            transconductance(node, bulk, -gmb)
            transconductance(node, "VG", -gm)
        admittance("DB", None, loop["gm9"] + loop["g_db"], loop["c_db"])
        transconductance("GN", "DB", -loop["gm10"])
        admittance("GN", None, loop["g_gn"], loop["c_gn"])
        admittance("GN", "X", 0.0, loop["c_miller"])
        transconductance("X", "GN", -loop["gm15"])
        admittance("X", None, loop["g_stage"], loop["c_x"])

        self.conductance, self.capacitance = conductance, capacitance
        self.valid = np.all(np.isfinite(g), axis=(-1, -2)) & np.all(np.isfinite(c), axis=(-1, -2))
        g = np.where(self.valid[..., None, None], g, np.eye(size))
        c = np.where(self.valid[..., None, None], c, np.eye(size))
        self.c_inverse = np.linalg.inv(c)
        self.eigenvalues, vectors = np.linalg.eig(self.c_inverse @ g)
        self.left = np.linalg.inv(vectors)
        self.x_row = vectors[..., at["X"], :]
        self.at = at

    def weights(self, vector):
        # q for a source vector b, as V^-1 C^-1 b
        return np.einsum("...ij,...j->...i", self.left, np.einsum("...ij,...j->...i", self.c_inverse, vector))

    def response(self, frequencies, drive, chunk=2048):
        """Vx at each frequency, on a last axis, for drive y1, gn or x."""
        s = 2j * np.pi * np.asarray(frequencies)
        size = len(NODES)
        unit = np.zeros(size)
        if drive == "y1":
            unit[self.at["BA"]] = 1.0
            q0 = self.weights(unit) * np.asarray(self.conductance)[..., None]
            q1 = self.weights(unit) * np.asarray(self.capacitance)[..., None]
        elif drive in ("gn", "x"):
            unit[self.at["GN" if drive == "gn" else "X"]] = 1.0
            q0 = self.weights(unit) * np.ones(np.shape(self.valid))[..., None]
            q1 = np.zeros_like(q0)
        else:
            raise ValueError(f"unknown drive {drive!r}")
        shape = np.shape(self.valid)
        size_all = int(np.prod(shape))
        p = np.broadcast_to(self.x_row, shape + (size,)).reshape(size_all, size)
        a = (p * np.broadcast_to(q0, shape + (size,)).reshape(size_all, size))
        b = (p * np.broadcast_to(q1, shape + (size,)).reshape(size_all, size))
        poles = np.broadcast_to(self.eigenvalues, shape + (size,)).reshape(size_all, size)
        result = np.empty((size_all, len(s)), dtype=complex)
        # in slices of the elements, to keep the sweep's memory small
        for start in range(0, size_all, chunk):
            part = slice(start, start + chunk)
            total = np.zeros((min(chunk, size_all - start), len(s)), dtype=complex)
            for index in range(size):
                total += (a[part, index, None] + b[part, index, None] * s) / (poles[part, index, None] + s)
            result[part] = total
        result = result.reshape(shape + (len(s),))
        return np.where(self.valid[..., None], result, np.nan)


def closed_loop_figures(network, low=1.0, high=1e6, points_per_decade=200):
    # -3 dB frequency and peaking of Vx/Vy1, as equations.closed_loop_figures
    count = int(round(math.log10(high / low) * points_per_decade)) + 1
    frequencies = np.array([low * 10 ** (index / points_per_decade) for index in range(count)])
    gains = 20 * np.log10(np.abs(network.response(frequencies, "y1")))
    reference = gains[..., 0]
    below = gains <= (reference - 3.0103)[..., None]
    below[..., 0] = False
    found = below.any(axis=-1)
    index = np.where(found, np.argmax(below, axis=-1), 1)
    previous = np.take_along_axis(gains, (index - 1)[..., None], axis=-1)[..., 0]
    current = np.take_along_axis(gains, index[..., None], axis=-1)[..., 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = (previous - (reference - 3.0103)) / (previous - current)
    f3db = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** fraction
    return np.where(found, f3db, np.nan), np.max(gains, axis=-1) - reference


def excess_gain(op):
    currents = op.currents
    return (currents["MAF"] + currents["MAD"] * currents["MA3"] / currents["MNA"]) / currents["excess"]


def bias_loops(op):
    """DC gain, unity-gain frequency and phase margin of the VG and VGP loops, as predict.bias_loops."""
    d, currents = op.devices, op.currents

    def total(names, quantity):
        return sum(d[name][quantity] for name in names)

    def pole(gm, capacitance):
        return gm / (2 * np.pi * capacitance)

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
        return (gm_replica / (g_vg + 2j * np.pi * frequency * c_vg) / (1 + s / p_ib)
                * (up / (1 + s / p_ea) + down / (1 + s / p_na)))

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
        return (d["MBP"]["gm"] * currents["MBF"] / excess_b / (g_vgp + 2j * np.pi * frequency * c_vgp)
                / (1 + s / p_np) / (1 + s / p_eb))

    figures = {}
    for name, gain in (("vg", vg_gain), ("vgp", vgp_gain)):
        dc = np.abs(gain(1e-3 * np.ones_like(excess)))
        figures[f"{name}_loop_db"] = 20 * np.log10(dc)
        low, high = np.full(np.shape(dc), 1e-3), np.full(np.shape(dc), 1e9)
        for _ in range(100):
            middle = np.sqrt(low * high)
            above = np.abs(gain(middle)) > 1.0
            low, high = np.where(above, middle, low), np.where(above, high, middle)
        middle = np.sqrt(low * high)
        lag = -np.degrees(np.angle(gain(middle)))
        phase = 180.0 - np.where(lag >= 0, lag, lag + 360.0)
        crossing = dc > 1.0
        figures[f"{name}_unity_hz"] = np.where(crossing, middle, 0.0)
        figures[f"{name}_phase_deg"] = np.where(crossing, phase, 180.0)
        figures[f"{name}_phase_deg"] = np.where(np.isfinite(dc), figures[f"{name}_phase_deg"], np.nan)
    return figures


def supply_ripple(op, loop, network, frequency=predict.PSRR_FREQUENCY):
    """Vx per volt of supply ripple at one frequency, as predict.supply_ripple."""
    d = op.devices
    replica = {key: d["M5"][key] + d["M6"][key] for key in ("gm", "gmbs", "gds", "cgg")}
    gain_excess = excess_gain(op)
    g_up = d["MAF"]["gds"]
    g_vg = g_up + d["MA3"]["gds"]
    c_vg = sum(d[name]["cgg"] for name in ("M1", "M2", "M3", "M4", "M5", "M6")) + d["MAF"]["cdd"] + d["MA3"]["cdd"]
    gain_vg = eq.replica_loop_gain(frequency, gain_excess * replica["gm"] / g_vg, g_vg / (2 * np.pi * c_vg))
    follow_vg = g_up / g_vg
    disturbance = replica["gm"] * (1 - follow_vg) + replica["gmbs"] + replica["gds"]
    residual = eq.replica_residual(disturbance, gain_vg)
    ripple_a = eq.copy_ripple(d["M1"]["gm"] + d["M2"]["gm"], d["M1"]["gds"] + d["M2"]["gds"], replica["gm"],
                              replica["gds"], d["M1"]["gmbs"] + d["M2"]["gmbs"], replica["gmbs"], residual)
    ripple_b = eq.copy_ripple(d["M3"]["gm"] + d["M4"]["gm"], d["M3"]["gds"] + d["M4"]["gds"], replica["gm"],
                              replica["gds"], d["M3"]["gmbs"] + d["M4"]["gmbs"], replica["gmbs"], residual)
    mirror = loop["gm10"] / (loop["gm9"] + loop["g_db"] + 2j * np.pi * frequency * loop["c_db"])
    into_gain_node = ripple_a - mirror * ripple_b
    pair_part = into_gain_node * network.response([frequency], "gn")[..., 0]

    excess_gain_b = op.currents["MBF"] / (op.currents["MBP"] - op.currents["MNP"])
    g_up_b = d["MBF"]["gds"]
    g_vgp = g_up_b + d["MB3"]["gds"]
    c_vgp = sum(d[name]["cgg"] for name in ("M17", "M18", "MBP")) + d["MBF"]["cdd"] + d["MB3"]["cdd"]
    gain_vgp = eq.replica_loop_gain(frequency, excess_gain_b * d["MBP"]["gm"] / g_vgp, g_vgp / (2 * np.pi * c_vgp))
    disturbance_b = d["MBP"]["gm"] * (1 - g_up_b / g_vgp) + d["MBP"]["gds"]
    residual_b = eq.replica_residual(disturbance_b, gain_vgp)
    ripple_x = eq.copy_ripple(d["M17"]["gm"], d["M17"]["gds"], d["MBP"]["gm"], d["MBP"]["gds"], 0.0, 0.0, residual_b)
    source_part = ripple_x * network.response([frequency], "x")[..., 0]
    return pair_part + source_part


def dc_transfer(loop, resistor):
    weight = eq.dc_weight(resistor, [resistor, resistor], loop["g_junction"])
    mirror = loop["gm10"] / (loop["gm9"] + loop["g_db"])
    replica_gain = loop["excess_gain"] * loop["gm_replica"] / loop["g_vg"]
    a_side_a, a_side_b = eq.side_coefficients(
        loop["gmb_a"], loop["gmb_b"], loop["gm_a"], loop["gm_b"], loop["gmb_replica_a"], loop["gmb_replica_b"],
        loop["gm_replica"], replica_gain, mirror, loop["g_gn"])
    error_y1, error_y2 = eq.gain_errors(loop["gm15"], a_side_a, a_side_b, weight, loop["g_stage"], resistor)
    g_x = eq.x_conductance(loop["g_stage"], resistor, weight)
    return {"weight": weight, "error_y1": error_y1, "error_y2": error_y2, "g_x": g_x,
            "loop_gain": loop["gm15"] * a_side_b * weight / g_x}


def offset_figures(op, loop, mismatch, cell):
    d = op.devices
    devices = {device.name: device for device in cell.devices}
    weight = eq.dc_weight(loop["r_load"], [loop["r_load"]] * 2, loop["g_junction"])
    gmb_side = loop["gmb_b"]

    def pelgrom(coefficient, name):
        device = devices[name]
        return coefficient / np.sqrt(column(device.params["W"]) * column(device.params["L"]))

    sigma_side = pelgrom(mismatch["pfet"], "M1") / math.sqrt(2)
    input_ratio = (d["M1"]["gm"] + d["M3"]["gm"]) / (d["M1"]["gmbs"] + d["M3"]["gmbs"])
    sigma_load = pelgrom(mismatch["nfet"], "M9")
    terms = [np.hypot(sigma_side, sigma_side) * input_ratio / weight,
             np.hypot(sigma_load, sigma_load) * d["M9"]["gm"] / gmb_side / weight]
    sigma = np.sqrt(sum(term ** 2 for term in terms))
    mirror = loop["gm10"] / (loop["gm9"] + loop["g_db"])
    mean = eq.systematic_offset(op.currents["side_a"], op.currents["mirror"], gmb_side, mirror, weight)
    mean = mean + (op.nodes["BA"] - op.nodes["BB"]) / weight
    return mean, sigma


def current_gain_spread(op, mismatch, cell):
    """Three sigma of Iz/Ix in percent, from the threshold mismatch of M15 against M16."""
    m15 = next(device for device in cell.devices if device.name == "M15")
    sigma = mismatch["nfet"] * math.sqrt(2) / np.sqrt(column(m15.params["W"]) * column(m15.params["L"]))
    return 300 * sigma * op.devices["M15"]["gm"] / op.devices["M15"]["id"]


# ------------------------------------------------------------------------------
# Figures of a batch
# ------------------------------------------------------------------------------

def area(cell):
    # gate, plate and resistor body area of the device list
    total = 0.0
    for device in cell.devices:
        params = device.params
        if device.kind.startswith("res_"):
            total = total + np.asarray(params["L"], dtype=float) * 0.35
        else:
            total = total + np.asarray(params["W"], dtype=float) * np.asarray(params["L"], dtype=float)
    return total


def scale_device(op, name, ratio):
    op.devices[name] = {key: (value * ratio if key in SMALL_SIGNAL else value)
                        for key, value in op.devices[name].items()}


class Model:
    """Figures of the conveyor for a batch of sizes at every corner and code."""

    def __init__(self, kit, conditions, codes):
        self.kit = kit
        self.conditions = conditions
        self.codes = sorted(set(codes) | {conditions.code, conditions.highest_code})
        names = [corner.name for corner in kit.corners]
        self.trim_corner = names.index(TRIM_SOURCE) if TRIM_SOURCE in names else 0

    def evaluate(self, sizes):
        """Figures, each an array over point and corner, and the trimmed Z-side widths.

        sizes: group -> key -> array over points, w_z left out. A point whose
        operating point has no solution has NaN figures.
        """
        kit, conditions = self.kit, self.conditions
        sizes = {group: dict(values) for group, values in sizes.items()}
        for group, values in sizes.items():
            for key, value in values.items():
                value = np.asarray(value, dtype=float)
                if not np.all(np.isfinite(value) & (value > 0)):
                    raise ValueError(f"size {group}.{key} must be a positive number at every point")
                if key == "nf" and not np.all(value == np.round(value)):
                    raise ValueError(f"size {group}.{key} must be a whole count at every point")
        for group in ("xstage", "source"):
            sizes[group]["w_z"] = sizes[group]["w"]
        cell = ddcc.core(sizes)
        bias = Bias(kit, cell)
        devices = {device.name: device for device in cell.devices}
        resistor = kit.passive("resistor_head_ohm") + kit.passive("resistor_ohm_per_um") * column(
            devices["R1"].params["L"])

        def capacitance(name):
            side_w, side_l = column(devices[name].params["W"]), column(devices[name].params["L"])
            return (kit.passive("capacitor_f_per_um2") * side_w * side_l
                    + kit.passive("capacitor_f_per_um") * 2 * (side_w + side_l))

        c_input, c_miller = capacitance("C1"), capacitance("CC")
        with np.errstate(all="ignore"):
            codes = np.array(self.codes)[None, None, :]
            op = operating_point(bias, resistor, conditions.bias_current(codes), conditions)
            nominal = self.codes.index(conditions.code)
            top = self.codes.index(conditions.highest_code)

            # Z side drawn wider by the ratio that centres the current gain over the Z swing
            untrimmed = loop_parameters(op, resistor, c_input, c_miller, conditions.load)
            loop_gain = dc_transfer(untrimmed, resistor)["loop_gain"]
            at = (slice(None), slice(self.trim_corner, self.trim_corner + 1), slice(nominal, nominal + 1))
            v_gn, gm15 = op.nodes["GN"][at], op.devices["M15"]["gm"][at]
            ends = []
            for vz in Z_SWING:
                place = lookup.Place(bias.devices["M16"].stack, self.trim_corner, bias.devices["M16"].width_index,
                                     bias.devices["M16"].length_index, v_gn, vz, 0.0)
                gm16 = place.value("gm") * bias.devices["M16"].scale
                ends.append(eq.current_transfer(gm16, gm15, loop_gain[at]))
            ratio = (2.0 / (ends[0] + ends[1]))[:, 0, 0]
            trimmed = {}
            for group in ("xstage", "source"):
                width = np.asarray(sizes[group]["w"], dtype=float)
                trimmed[group] = np.round(np.round(width * ratio / TRIM_STEP) * TRIM_STEP, 6)
            # the trim stays on the table width of the finger, or the point fails
            scales = {}
            for name, group in (("M16", "xstage"), ("M18", "source")):
                width = np.asarray(sizes[group]["w"], dtype=float)
                same = table_width(trimmed[group]) == table_width(width)
                scales[name] = column(np.where(same, trimmed[group] / width, np.nan))
            for name in ("M16", "M18"):
                scale_device(op, name, scales[name])
            drawn = {group: dict(values) for group, values in sizes.items()}
            for group in ("xstage", "source"):
                drawn[group]["w_z"] = trimmed[group]
            op.currents["supply"] = op.currents["supply"] + op.currents["M18"] * (scales["M18"] - 1.0)
            op.currents["M18"] = op.currents["M18"] * scales["M18"]

            loop = loop_parameters(op, resistor, c_input, c_miller, conditions.load)
            network = Network(loop)
            f3db, peaking = closed_loop_figures(network)
            loops = bias_loops(op)
            margins = saturation_margins(op, kit.temp) * 1e3
            transfer = dc_transfer(loop, resistor)
            ripple = supply_ripple(op, loop, network)
            mean, sigma = offset_figures(op, loop, kit.mismatch, cell)
            noise = eq.thermal_noise_density(
                [op.currents["side_a"], op.currents["side_b"], op.currents["side_b"], op.currents["mirror"]],
                loop["gmb_b"], transfer["weight"])

            z_errors = []
            for vz in Z_SWING:
                gm16 = bias.value("gm", "M16", op.nodes["GN"], vz) * scales["M16"]
                z_errors.append(100 * np.abs(1 - eq.current_transfer(gm16, loop["gm15"], transfer["loop_gain"])))

            def at_code(values, code):
                return values[:, :, code]

            offset_low = (mean - 3 * sigma) * 1e3
            offset_high = (mean + 3 * sigma) * 1e3
            n = nominal
            figures = {
                "supply_current": at_code(op.currents["supply"], n) * 1e9,
                "supply_current_top": at_code(op.currents["supply"], top) * 1e9,
                "voltage_gain_error": at_code(np.maximum(transfer["error_y1"], transfer["error_y2"]), n),
                "current_gain_error": at_code(100 * np.abs(1 - eq.current_transfer(
                    loop["gm16"], loop["gm15"], transfer["loop_gain"])), n),
                "follower_bandwidth": at_code(f3db, n),
                "follower_peaking": at_code(peaking, n),
                "psrr": at_code(-20 * np.log10(np.abs(ripple)), n),
                "offset_low": at_code(offset_low, n),
                "offset_high": at_code(offset_high, n),
                "saturation_margin": at_code(margins, n),
                "bulk_shift_a": at_code(op.nodes["BA"] - conditions.input_v, n) * 1e3,
                "bulk_shift_b": at_code(op.nodes["BB"] - conditions.input_v, n) * 1e3,
            }
            chosen = [self.codes.index(code) for code in self.codes]
            figures.update({
                "supply_with_reference": figures["supply_current"] + conditions.iref_na,
                "bias_share": at_code((op.currents["side_a"] + op.currents["side_b"] + op.currents["replica"])
                                      / op.currents["replica"], n),
                "follower_peaking_codes": np.max(peaking[:, :, chosen], axis=2),
                "offset": np.maximum(np.abs(figures["offset_low"]), np.abs(figures["offset_high"])),
                "z_compliance": at_code(np.maximum(z_errors[0], z_errors[1]), n),
                "y_input_current": np.broadcast_to(2 * Y_STEP / (2 * resistor[:, :, 0]) * 1e9,
                                                   figures["supply_current"].shape),
                "mirror_balance": at_code(np.abs(op.nodes["GN"] - op.nodes["DB"]), n) * 1e3,
                "vg_loop_db": np.min(loops["vg_loop_db"], axis=2),
                "vgp_loop_db": np.min(loops["vgp_loop_db"], axis=2),
                "loop_phase_deg": np.min(np.minimum(loops["vg_phase_deg"], loops["vgp_phase_deg"]), axis=2),
                "x_source": at_code(op.currents["M17"], n) * 1e9,
                "current_gain_spread": at_code(current_gain_spread(op, kit.mismatch, cell), n)
                + figures["current_gain_error"],
                "bulk_shift": np.maximum(np.abs(figures["bulk_shift_a"]), np.abs(figures["bulk_shift_b"])),
                "area": np.broadcast_to(np.atleast_1d(area(ddcc.core(drawn)))[:, None],
                                        figures["supply_current"].shape),
                "loop_gain_dc": at_code(transfer["loop_gain"], n),
                **{f"gm_id_{name}": at_code(op.devices[name]["gm"] / op.devices[name]["id"], n)
                   for name in INVERSION},
                "gmb_id_M1": at_code(op.devices["M1"]["gmbs"] / op.devices["M1"]["id"], n),
                "thermal_noise_uvrms": at_code(np.sqrt(noise * 999.0), n) * 1e6,
            })
            figures["saturation_margin"] = np.min(margins, axis=2)
        return figures, trimmed
