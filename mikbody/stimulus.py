# ==============================================================================
# stimulus.py    Nominal stimulus of the conveyor benches
# ==============================================================================

import tomllib
from fractions import Fraction
from pathlib import Path

from mikbody import conditions as nominal, kit
from mikbody.ddcc import PORTS

CELL = "ddcc"
LIMITS = nominal.ROOT / "signoff" / "ddcc.limits.toml"

# The conditions of design/ddcc.toml; a variant passes its own
CONDITIONS     = nominal.read()

# signoff gives {vdd} from each corner; decks run outside it take the nominal
# supply, which every corner of the limits holds
SUPPLY         = "{vdd}"


def nominal_supply(limits=LIMITS):
    supplies = sorted({corner.vdd for corner in kit.read_corners(limits)})
    if len(supplies) != 1:
        raise ValueError(f"{limits}: the corners hold supplies {supplies}, not one nominal supply")
    return supplies[0]


NOMINAL_SUPPLY = nominal_supply()

INPUT_V        = CONDITIONS.input_v
Z_V            = CONDITIONS.z_v
LOAD_PF        = CONDITIONS.load_pf
REFERENCE_NA   = CONDITIONS.iref_na
CODE           = CONDITIONS.code
DAC_OFFSET     = CONDITIONS.dac_offset
DAC_STEPS      = CONDITIONS.dac_steps
LOWEST_CODE    = CONDITIONS.lowest_code
HIGHEST_CODE   = CONDITIONS.highest_code


def nano(value):
    return f"{float(value):g}n"


def fraction(value):
    return Fraction(value).limit_denominator(10 ** 6)


def ib_expression(conditions=None):
    conditions = conditions or CONDITIONS
    return f"{{({conditions.dac_offset}+code)*{nano(conditions.iref_na)}/{conditions.dac_steps}}}"


IB = ib_expression()


def bias_current(code, conditions=None):
    conditions = conditions or CONDITIONS
    return nano(fraction(conditions.dac_offset + code) * fraction(conditions.iref_na) / conditions.dac_steps)


def bias_share(sizes_path):
    """The six halves' current over the replica halves', as the sizing predicted it at tt and code 16.

    The widths alone miss it by 15 % and more where the halves' fingers differ,
    so the bias bench takes the sizing's figure from the sizes file.
    """
    try:
        data = tomllib.loads(Path(sizes_path).read_text())
        share = data["predicted"]["tt"]["bias_share"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{sizes_path}: {error}") from None
    except (KeyError, TypeError):
        raise ValueError(f"{sizes_path} holds no [predicted.tt] bias_share; size again") from None
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not share > 1:
        raise ValueError(f"{sizes_path}: bias_share = {share!r} is not a number above 1")
    return float(share)


def values(conditions=None, share=None):
    """Values that a bench body names as {{name}}; bias_share needs the sizes file's share."""
    conditions = conditions or CONDITIONS
    known = {
        "vy":         f"{conditions.input_v:g}",
        "vz":         f"{conditions.z_v:g}",
        "iref":       nano(conditions.iref_na),
        "ib_step":    nano(fraction(conditions.iref_na) / conditions.dac_steps),
        "ib_lowest":  bias_current(conditions.lowest_code, conditions),
        "ib_highest": bias_current(conditions.highest_code, conditions),
    }
    if share is not None:
        known["bias_share"] = f"{share:.6g}"
    return known


def source(name, plus, minus, value):
    return f"{name:<6}{plus:<6}{minus}  {value}"


def lines(code=None, supply=SUPPLY, ripple=None, vss="0", ac_input=None, reference_from_supply=False,
          drive_x=False, ib=None, ports=(), conditions=None):
    """The common SPICE lines of a bench, ending with the instance of the conveyor.

    ripple: "AMPLITUDE FREQUENCY" of a sine on the supply. vss: the net of the
    conveyor's VSS pin, to which IB and IREF return. ac_input: the y input that
    carries the ac source. reference_from_supply: IREFV, a second IREF source
    from VDD, at 0 until a bench moves IREF onto it. drive_x: IX into X, at 0.
    ib: the value of IB. ports: nets of more pins, after those of the core.
    conditions: the nominal conditions, those of design/ddcc.toml unless given.
    """
    conditions = conditions or CONDITIONS
    code = conditions.code if code is None else code
    ib = ib or ib_expression(conditions)
    if ac_input not in (None, "y1", "y2", "y3"):
        raise ValueError(f"the ac source goes on y1, y2 or y3, not {ac_input}")
    supply_value = f"sin({supply} {ripple})" if ripple else f"{supply}"
    text = [
        "* A shunt of 1 Tohm from every node and 500 Newton iterations a point keep",
        "* ngspice off most false operating points (X below VSS, VG at VDD, internal",
        "* body nodes at tens of MV) that mismatch samples fell into after 50",
        "* iterations failed; the follower, mirror and offset benches run a point",
        "* again with other options where X still leaves the rails.",
        ".option rshunt=1e12 itl1=500 itl2=500",
        "",
        f"* bias code, IB = ({conditions.dac_offset} + code) x IREF / {conditions.dac_steps} as the DAC will give it",
        f".param code={code}",
        "",
        source("VDD", "vdd", "0", supply_value),
    ]
    for index in (1, 2, 3):
        value = f"{conditions.input_v:g}"
        if ac_input == f"y{index}":
            value = f"dc {value} ac 1"
        text.append(source(f"VY{index}", f"y{index}", "0", value))
    text += [
        source("VZ", "z", "0", f"{conditions.z_v:g}"),
        source("CL", "x", "0", f"{conditions.load_pf:g}p"),
        source("IB", "ib", vss, ib),
        source("IREF", vss, "iref", nano(conditions.iref_na)),
    ]
    if reference_from_supply:
        text.append(source("IREFV", "vdd", "iref", "0"))
    if drive_x:
        text.append(source("IX", "0", "x", "0"))
    nets = [vss if name == "VSS" else name.lower() for name, _ in PORTS] + list(ports)
    text.append(f"{'XD':<6}{' '.join(nets)} {CELL}")
    return "\n".join(text) + "\n"
