# ==============================================================================
# stimulus.py    Nominal stimulus of the conveyor benches
# ==============================================================================

from fractions import Fraction

from mikbody.ddcc import PORTS

CELL = "ddcc"

# signoff gives {vdd} from each corner; decks run outside it take the nominal
# supply, which every corner of signoff/ddcc.limits.toml holds
SUPPLY         = "{vdd}"
NOMINAL_SUPPLY = 0.5

INPUT_V        = 0.25        # Y1, Y2 and Y3
Z_V            = 0.25        # Z held by VZ
LOAD_PF        = 10          # CL on X
LOAD           = f"{LOAD_PF}p"
REFERENCE_NA   = 8           # IREF

# bias DAC: IB = (16 + code) x IREF / 32
CODE           = 16
DAC_OFFSET     = 16
DAC_STEPS      = 32
LOWEST_CODE    = 1
HIGHEST_CODE   = 31

IB             = f"{{({DAC_OFFSET}+code)*{REFERENCE_NA}n/{DAC_STEPS}}}"


def nano(value):
    return f"{float(value):g}n"


def bias_current(code):
    return nano(Fraction(DAC_OFFSET + code) * REFERENCE_NA / DAC_STEPS)


def values():
    """Values that a bench body names as {{name}}."""
    return {
        "vy":         f"{INPUT_V:g}",
        "vz":         f"{Z_V:g}",
        "iref":       nano(REFERENCE_NA),
        "ib_step":    nano(Fraction(REFERENCE_NA, DAC_STEPS)),
        "ib_lowest":  bias_current(LOWEST_CODE),
        "ib_highest": bias_current(HIGHEST_CODE),
    }


def source(name, plus, minus, value):
    return f"{name:<6}{plus:<6}{minus}  {value}"


def lines(code=CODE, supply=SUPPLY, ripple=None, vss="0", ac_input=None, reference_from_supply=False,
          drive_x=False, ib=IB, ports=()):
    """The common SPICE lines of a bench, ending with the instance of the conveyor.

    ripple: "AMPLITUDE FREQUENCY" of a sine on the supply. vss: the net of the
    conveyor's VSS pin, to which IB and IREF return. ac_input: the y input that
    carries the ac source. reference_from_supply: IREFV, a second IREF source
    from VDD, at 0 until a bench moves IREF onto it. drive_x: IX into X, at 0.
    ib: the value of IB. ports: nets of more pins, after those of the core.
    """
    if ac_input not in (None, "y1", "y2", "y3"):
        raise ValueError(f"the ac source goes on y1, y2 or y3, not {ac_input}")
    supply_value = f"sin({supply} {ripple})" if ripple else f"{supply}"
    text = [
        f"* bias code, IB = ({DAC_OFFSET} + code) x IREF / {DAC_STEPS} as the DAC will give it",
        f".param code={code}",
        "",
        source("VDD", "vdd", "0", supply_value),
    ]
    for index in (1, 2, 3):
        value = f"{INPUT_V:g}"
        if ac_input == f"y{index}":
            value = f"dc {value} ac 1"
        text.append(source(f"VY{index}", f"y{index}", "0", value))
    text += [
        source("VZ", "z", "0", f"{Z_V:g}"),
        source("CL", "x", "0", LOAD),
        source("IB", "ib", vss, ib),
        source("IREF", vss, "iref", nano(REFERENCE_NA)),
    ]
    if reference_from_supply:
        text.append(source("IREFV", "vdd", "iref", "0"))
    if drive_x:
        text.append(source("IX", "0", "x", "0"))
    nets = [vss if name == "VSS" else name.lower() for name, _ in PORTS] + list(ports)
    text.append(f"{'XD':<6}{' '.join(nets)} {CELL}")
    return "\n".join(text) + "\n"
