# ==============================================================================
# ddcc.py    Device list of the conveyor core
# ==============================================================================

import numpy as np

from mikbody.circuit import Cell, Device

PORTS = [
    ("VDD", "inout"), ("VSS", "inout"),
    ("Y1", "in"), ("Y2", "in"), ("Y3", "in"),
    ("X", "inout"), ("Z", "out"),
    ("IREF", "in"), ("IB", "in"),
]

DIFFUSION_EDGE = 0.29


def count(fingers):
    # the batch model passes arrays of sizes, one element a point
    return fingers if isinstance(fingers, np.ndarray) else int(fingers)


def pfet(name, drain, gate, source, bulk, width, length, fingers=1):
    return Device(name, "pfet_01v8_lvt", {"D": drain, "G": gate, "S": source, "B": bulk},
                  {"W": width, "L": length, "nf": count(fingers)})


def nfet(name, drain, gate, source, width, length, fingers=1):
    return Device(name, "nfet_01v8_lvt", {"D": drain, "G": gate, "S": source, "B": "VSS"},
                  {"W": width, "L": length, "nf": count(fingers)})


def inner_sources(device):
    # The layout puts VDD on the inner strips of an even finger count, which halves
    # the forward-biased source-bulk junction of a bulk-driven device.
    width, fingers = device.params["W"], device.params["nf"]
    finger = width / fingers
    inner, outer = fingers // 2, fingers // 2 + 1
    device.params.update({
        "as": inner * finger * DIFFUSION_EDGE, "ps": 2 * inner * (finger + DIFFUSION_EDGE),
        "ad": outer * finger * DIFFUSION_EDGE, "pd": 2 * outer * (finger + DIFFUSION_EDGE),
    })
    return device


WELLS = ("gate", "supply")


def core(sizes, wells="gate"):
    """The core's devices.

    wells="supply" gives the bias of the cores before commit c678d78: the
    wells of the sources and of the loops' PMOS on VDD, edge sources, and MFP
    in one finger.
    """
    if wells not in WELLS:
        raise ValueError(f"wells are tied to the gate or the supply, not {wells!r}")
    inp, load, xst = sizes["input"], sizes["load"], sizes["xstage"]
    src, nbias, sink = sizes["source"], sizes["nbias"], sizes["sink"]
    loop, excess, rep = sizes["loop"], sizes["excess"], sizes["replica"]
    devices = []

    # input halves, side A (Y1, Y3) on bulk BA, side B (Y2, X) on bulk BB; the
    # replica halves carry IB at the density that sets VG, the inputs a multiple
    for name, drain, bulk, group in [("M1", "GN", "BA", inp), ("M2", "GN", "BA", inp),
                                     ("M3", "DB", "BB", inp), ("M4", "DB", "BB", inp),
                                     ("M5", "IB", "BA", rep), ("M6", "IB", "BB", rep)]:
        devices.append(inner_sources(pfet(name, drain, "VG", "VDD", bulk, group["nf"] * group["w"], group["l"],
                                          group["nf"])))

    # mirror load and gain node
    devices.append(nfet("M9", "DB", "DB", "VSS", load["nf"] * load["w"], load["l"], load["nf"]))
    devices.append(nfet("M10", "GN", "DB", "VSS", load["nf"] * load["w"], load["l"], load["nf"]))

    # x stage and z copy; the z side is w_z wide, which centres the current
    # gain over the Z swing against the drain-voltage dependence of M16
    devices.append(nfet("M15", "X", "GN", "VSS", xst["nf"] * xst["w"], xst["l"], xst["nf"]))
    devices.append(nfet("M16", "Z", "GN", "VSS", xst["nf"] * xst["w_z"], xst["l"], xst["nf"]))
    # The sources and every PMOS of the bias loops sit in wells tied to their
    # gate node, which narrows the spread of VSG over the crossings (section 4.1
    # of the datasheet)
    def well(net):
        return net if wells == "gate" else "VDD"

    # Their sources sit on the inner strips, as the input halves' do: a source
    # strip at the edge of a well on VGP leaks several hundred pA into VGP at
    # sf_hot, more than MB3 sinks
    def gate_well(device):
        return inner_sources(device) if wells == "gate" else device

    devices.append(gate_well(pfet("M17", "X", "VGP", "VDD", well("VGP"), src["nf"] * src["w"], src["l"],
                                  src["nf"])))
    devices.append(gate_well(pfet("M18", "Z", "VGP", "VDD", well("VGP"), src["nf"] * src["w_z"], src["l"],
                                  src["nf"])))

    # MIBD network: top plate on the bulk node
    resistor, capacitor = sizes["mibd"]["resistor_l"], sizes["mibd"]["capacitor"]
    for index, (node, bulk) in enumerate([("Y1", "BA"), ("Y2", "BB"), ("Y3", "BA"), ("X", "BB")], 1):
        devices.append(Device(f"R{index}", "res_xhigh_po_0p35", {"P": node, "M": bulk, "B": "VSS"},
                              {"L": resistor}))
        devices.append(Device(f"C{index}", "cap_mim_m3_1", {"c0": bulk, "c1": node},
                              {"W": capacitor, "L": capacitor}))

    # Miller capacitor, top plate on the gain node
    side = sizes["compensation"]["capacitor"]
    devices.append(Device("CC", "cap_mim_m3_1", {"c0": "GN", "c1": "X"}, {"W": side, "L": side}))

    # reference from IREF
    devices.append(nfet("MN0", "IREF", "IREF", "VSS", 4 * nbias["w"], nbias["l"], 4))

    # replica loop for VG: the excess of M5 and M6 over IB pulls VG up through
    # MAE and MAF, and pulls it down through MA3 by a fixed current less the excess
    devices.append(nfet("MA1", "IB", "IB", "VSS", 2 * loop["w"], loop["l"], 2))
    devices.append(nfet("MA1C", "EA", "IB", "VSS", loop["w"], loop["l"]))
    devices.append(pfet("MAE", "EA", "EA", "VDD", well("EA"), excess["w"], excess["l"]))
    devices.append(pfet("MAF", "VG", "EA", "VDD", well("EA"), excess["nf"] * excess["w"], excess["l"], excess["nf"]))
    if wells == "gate":
        devices.append(inner_sources(pfet("MFP", "NA", "VGP", "VDD", well("VGP"), 2 * sizes["fixed"]["w"],
                                          sizes["fixed"]["l"], 2)))
    else:
        devices.append(pfet("MFP", "NA", "VGP", "VDD", "VDD", sizes["fixed"]["w"], sizes["fixed"]["l"]))
    devices.append(nfet("MAD", "NA", "IB", "VSS", loop["w"], loop["l"]))
    devices.append(nfet("MNA", "NA", "NA", "VSS", sink["nf"] * sink["w"], sink["l"], sink["nf"]))
    devices.append(nfet("MA3", "VG", "NA", "VSS", sink["nf"] * sink["w"], sink["l"], sink["nf"]))

    # replica loop for VGP
    devices.append(nfet("MNP", "NP", "IREF", "VSS", 2 * nbias["w"], nbias["l"], 2))
    devices.append(gate_well(pfet("MBP", "NP", "VGP", "VDD", well("VGP"), 2 * src["w"], src["l"], 2)))
    devices.append(nfet("MB1", "NP", "NP", "VSS", 2 * loop["w"], loop["l"], 2))
    devices.append(nfet("MB1C", "EB", "NP", "VSS", loop["w"], loop["l"]))
    devices.append(pfet("MBE", "EB", "EB", "VDD", well("EB"), sizes["excess_b"]["w"], sizes["excess_b"]["l"]))
    devices.append(pfet("MBF", "VGP", "EB", "VDD", well("EB"), sizes["excess_b"]["w"], sizes["excess_b"]["l"]))
    devices.append(nfet("MB3", "VGP", "IREF", "VSS", sizes["sink_b"]["w"], sizes["sink_b"]["l"]))

    return Cell("ddcc", PORTS, devices)
