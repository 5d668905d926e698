# ==============================================================================
# equations.py    Design equations of the bulk-driven conveyor
# ==============================================================================

import math

BOLTZMANN = 1.380649e-23
CHARGE    = 1.602176634e-19
KELVIN    = 273.15


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# ------------------------------------------------------------------------------
# MIBD input
# ------------------------------------------------------------------------------

def total_capacitance(bulk_capacitances, input_capacitances):
    # C_TOT holds the channel-to-bulk and junction capacitance of every device on
    # the bulk node as well as every C_B, DDCC paper equation (2)
    return sum(bulk_capacitances) + sum(input_capacitances)


def input_transconductance(gmb, weight):
    # gm_i = (C_Bi/C_TOT) gmb, equations (1) and (9), with the weight at any frequency
    return weight * gmb


def hf_weight(c_input, c_total):
    return c_input / c_total


def dc_weight(r_input, resistances, g_junction=0.0):
    # DC weight of one input through its R_L, the junction conductance loading the node
    conductance = sum(1.0 / r for r in resistances) + g_junction
    return (1.0 / r_input) / conductance


def input_weight(frequency, r_load, c_input, inputs, c_bulk, g_junction=0.0):
    # One input of a bulk node with `inputs` equal branches R_L parallel C_B
    s = 2j * math.pi * frequency
    branch = 1.0 / r_load + s * c_input
    return branch / (inputs * branch + g_junction + s * c_bulk)


def bulk_voltage(weights, voltages):
    # equation (3)
    return sum(weight * voltage for weight, voltage in zip(weights, voltages, strict=True))


def noise_scaling(c_total, c_input):
    # equation (4), input-referred noise power of the MIBD input over the plain bulk input
    return (c_total / c_input) ** 2


# ------------------------------------------------------------------------------
# Voltage and current transfer
# ------------------------------------------------------------------------------

def open_loop_gain(gm_input, g_gain_node, gm_driver, g_output):
    # equation (8): the first stage into the gain node, the x stage into X
    return gm_input / g_gain_node * gm_driver / g_output


def voltage_transfer(open_loop):
    # equation (7)
    return open_loop / (1.0 + open_loop)


def x_conductance(g_stage, r_load, weight):
    # X sees the x stage and the DC path R4 into a bulk node that moves by weight x Vx
    return g_stage + (1.0 - weight) / r_load


def side_coefficients(gmb_a, gmb_b, gm_a, gm_b, gmb_replica_a, gmb_replica_b, gm_replica,
                      replica_gain, mirror, g_gain_node):
    """DC transfer of each bulk into the gain node, per volt, over its conductance.

    The replica loop moves VG against the common part of the two bulks, so a
    side's current follows only the difference, and the mirror's loss of a
    per cent on side B is shared by both sides.
    """
    share = replica_gain / (1.0 + replica_gain)
    unbalance = gm_a / gm_replica - mirror * gm_b / gm_replica
    a_side_a = (gmb_a - share * gmb_replica_a * unbalance) / g_gain_node
    a_side_b = (mirror * gmb_b + share * gmb_replica_b * unbalance) / g_gain_node
    return a_side_a, a_side_b


def gain_errors(gm_driver, a_side_a, a_side_b, weight, g_stage, r_load):
    # DC error magnitudes of Y1 (and Y3) and Y2 in percent. a_side is the bulk
    # transconductance of a side into the gain node over its conductance; the
    # feedback runs through side B and the mirror, the Y1 input through side A.
    g_x = x_conductance(g_stage, r_load, weight)
    loop = gm_driver * a_side_b * weight
    gain_y1 = gm_driver * a_side_a * weight / (loop + g_x)
    gain_y2 = -(loop - weight / r_load) / (loop + g_x)
    return 100.0 * abs(1.0 - gain_y1), 100.0 * abs(1.0 + gain_y2)


def current_transfer(gm_copy, gm_driver, loop_gain):
    # equation (10), with the share of Ix that the finite loop gain leaves in the X conductances
    return gm_copy / gm_driver * loop_gain / (1.0 + loop_gain)


def x_resistance(g_output, loop_gain):
    # equation (16): the output conductance of X raised by the loop
    return 1.0 / (g_output * (1.0 + loop_gain))


# ------------------------------------------------------------------------------
# Poles
# ------------------------------------------------------------------------------

def mirror_pole(gm_diode, c_node):
    # equation (11) with m = 0: the diode node of the mirror
    return gm_diode / (2 * math.pi * c_node)


def miller_pole(g_gain_node, c_gain_node, c_miller, stage_gain):
    # equation (12): the gain node with C_C multiplied by the x stage gain
    return g_gain_node / (2 * math.pi * (c_gain_node + (1.0 + stage_gain) * c_miller))


def output_pole(gm_driver, c_x, c_miller, c_gain_node):
    # equation (13), with the gain node and C_C split by the Miller capacitor
    series = c_x * c_miller + c_x * c_gain_node + c_miller * c_gain_node
    return gm_driver * c_miller / (2 * math.pi * series)


def follower_bandwidth(gm_input, c_miller):
    # equation (14): the unity-gain frequency of the loop
    return gm_input / (2 * math.pi * c_miller)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

NODES = ("BA", "BB", "VG", "DB", "GN", "X")


def loop_response(frequency, loop, drive):
    """Vx of the core's small-signal model at one frequency for one drive.

    The model holds the two bulk nodes, the gate line VG with its replica loop,
    the mirror diode DB, the gain node GN and X. loop holds, all magnitudes:
    gmb_a, gmb_b, gm_a, gm_b (bulk and gate transconductance of each side),
    gmb_replica_a, gmb_replica_b, gm_replica (M5 and M6), excess_gain (current
    into VG per ampere of replica excess), g_vg, c_vg (VG to ground, without the
    gate-bulk part), c_gate_bulk (gate-bulk capacitance of the three halves of
    one bulk), c_bulk (the rest of a bulk node), g_junction, r_load, c_input,
    gm9, g_db, c_db, gm10, g_gn, c_gn, gm15, g_stage, c_x and c_miller.
    drive is "y1", "y2", "gn" (1 A into the gain node) or "x" (1 A into X).
    """
    if drive not in ("y1", "y2", "gn", "x"):
        raise ValueError(f"unknown drive {drive!r}")
    s = 2j * math.pi * frequency
    index = {node: position for position, node in enumerate(NODES)}
    matrix = [[0j] * len(NODES) for _ in NODES]
    source = [0j] * len(NODES)

    def admittance(node, other, value):
        # between two nodes, or to ground when other is None
        matrix[index[node]][index[node]] += value
        if other is not None:
            matrix[index[node]][index[other]] -= value
            matrix[index[other]][index[other]] += value
            matrix[index[other]][index[node]] -= value

    def transconductance(into, control, value):
        # value x V(control) flows into node `into`
        matrix[index[into]][index[control]] -= value

    branch = 1.0 / loop["r_load"] + s * loop["c_input"]

    # bulk nodes: two R_L parallel C_B each, the gate-bulk coupling to VG
    for bulk in ("BA", "BB"):
        admittance(bulk, None, branch + loop["g_junction"] + s * loop["c_bulk"])
        admittance(bulk, "VG", s * loop["c_gate_bulk"])
    admittance("BA", None, branch)
    admittance("BB", "X", branch)
    if drive == "y1":
        source[index["BA"]] += branch
    if drive == "y2":
        source[index["BB"]] += branch

    # VG: the replica current falls with a rising gate or bulk, its excess pulls VG up
    for control, value in (("BA", loop["gmb_replica_a"]), ("BB", loop["gmb_replica_b"]),
                           ("VG", loop["gm_replica"])):
        transconductance("VG", control, -loop["excess_gain"] * value)
    admittance("VG", None, loop["g_vg"] + s * loop["c_vg"])

    # sides into DB and GN, mirror from DB
    for node, bulk, gmb, gm in (("GN", "BA", loop["gmb_a"], loop["gm_a"]), ("DB", "BB", loop["gmb_b"], loop["gm_b"])):
        transconductance(node, bulk, -gmb)
        transconductance(node, "VG", -gm)
    admittance("DB", None, loop["gm9"] + loop["g_db"] + s * loop["c_db"])
    transconductance("GN", "DB", -loop["gm10"])
    admittance("GN", None, loop["g_gn"] + s * loop["c_gn"])
    admittance("GN", "X", s * loop["c_miller"])

    # x stage
    transconductance("X", "GN", -loop["gm15"])
    admittance("X", None, loop["g_stage"] + s * loop["c_x"])
    if drive == "gn":
        source[index["GN"]] += 1.0
    if drive == "x":
        source[index["X"]] += 1.0

    return solve(matrix, source)[index["X"]]


def solve(matrix, source):
    # Gaussian elimination with partial pivoting, small dense systems
    size = len(source)
    rows = [list(row) + [value] for row, value in zip(matrix, source)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) == 0:
            raise ValueError("the small-signal model is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for position in range(column, size + 1):
                rows[row][position] -= factor * rows[column][position]
    result = [0j] * size
    for row in range(size - 1, -1, -1):
        total = rows[row][size] - sum(rows[row][position] * result[position] for position in range(row + 1, size))
        result[row] = total / rows[row][row]
    return result


def closed_loop_figures(loop, low=1.0, high=1e6, points_per_decade=200):
    # -3 dB frequency and peaking of Vx/Vy1, as the ac bench takes them
    count = int(round(math.log10(high / low) * points_per_decade)) + 1
    frequencies = [low * 10 ** (index / points_per_decade) for index in range(count)]
    gains = [20 * math.log10(abs(loop_response(frequency, loop, "y1"))) for frequency in frequencies]
    reference = gains[0]
    f3db = None
    for index in range(1, count):
        if gains[index] <= reference - 3.0103:
            previous, current = gains[index - 1], gains[index]
            fraction = (previous - (reference - 3.0103)) / (previous - current)
            f3db = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** fraction
            break
    if f3db is None:
        raise ValueError(f"the follower gain stays within 3 dB up to {high:g} Hz")
    return f3db, max(gains) - reference


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

def replica_loop_gain(frequency, gain_dc, pole_hz):
    # single-pole loop that holds a replica current against its sink
    return gain_dc / (1.0 + 1j * frequency / pole_hz)


def replica_residual(disturbance, loop_gain):
    # what a replica loop leaves of a disturbance of its own current
    return disturbance / (1.0 + loop_gain)


def copy_ripple(gm_copy, gds_copy, gm_replica, gds_replica, gmb_copy, gmb_replica, residual):
    """Current ripple of a copy per volt of supply ripple.

    The loop moves the shared gate so that the replica keeps only `residual` of
    its disturbance, and the copy takes the same gate move through its own gm.
    """
    gate_move = (residual - gds_replica - gmb_replica) / gm_replica
    return gm_copy * gate_move + gds_copy + gmb_copy


def psrr_db(ripple_ratio):
    # 20 log10 of the supply ripple over the ripple at X
    return -20.0 * math.log10(abs(ripple_ratio))


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

def bulk_shift(junction_current, resistances):
    # The forward-biased junction current leaves the bulk node through every R_L in parallel
    return junction_current / sum(1.0 / r for r in resistances)


def saturation_margin(vds, temp_c, multiple=4.0):
    return vds - multiple * thermal_voltage(temp_c)


def systematic_offset(i_side_a, i_mirror, gmb_side_b, mirror, weight):
    # The mirror output differs from side A at the same gate, so side B's bulk moves
    # until the mirror copies side A; X moves by that bulk step over its weight
    return -(i_side_a - i_mirror) / (gmb_side_b * mirror) / weight


# ------------------------------------------------------------------------------
# Offset and noise
# ------------------------------------------------------------------------------

def pelgrom_sigma(coefficient, width, length):
    # threshold sigma of one device, coefficient in V um
    return coefficient / math.sqrt(width * length)


def pair_sigma(sigma_one, sigma_other):
    return math.hypot(sigma_one, sigma_other)


def offset_sigma(input_pairs, load_pairs, gmb_side, weight):
    """Offset sigma at X from every matched pair.

    input_pairs: (sigma of the threshold difference, gm/gmb) of bulk-driven pairs,
    load_pairs: (sigma of the threshold difference, gm) of the mirror pairs.
    """
    terms = [sigma * ratio / weight for sigma, ratio in input_pairs]
    terms += [sigma * gm / gmb_side / weight for sigma, gm in load_pairs]
    return math.sqrt(sum(term ** 2 for term in terms))


def shot_noise(current):
    # weak inversion: 2 q I
    return 2 * CHARGE * current


def thermal_noise_density(currents, gmb_side, weight):
    """Input-referred thermal noise of one input in V^2/Hz, equation (15) in weak inversion.

    Every current of the pair and the mirror adds 2 q I at the gain node. The
    bulk transconductance of a side refers it to the bulk, the input weight to
    the input, which is (C_TOT/C_B)^2 of equation (4) at high frequency.
    """
    current_noise = sum(shot_noise(current) for current in currents)
    return current_noise / gmb_side ** 2 / weight ** 2
