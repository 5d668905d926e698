# ==============================================================================
# conditions.py    Nominal bench conditions from the design file
# ==============================================================================

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "ddcc.toml"

# key, unit, whole number
KEYS = {
    "input_v":      ("V", False),
    "z_v":          ("V", False),
    "load_pf":      ("pF", False),
    "iref_na":      ("nA", False),
    "code":         ("", True),
    "lowest_code":  ("", True),
    "highest_code": ("", True),
    "dac_offset":   ("", True),
    "dac_steps":    ("", True),
}


class ConditionsError(ValueError):
    pass


@dataclass(frozen=True)
class Conditions:
    input_v: float
    z_v: float
    load_pf: float
    iref_na: float
    code: int
    lowest_code: int
    highest_code: int
    dac_offset: int
    dac_steps: int

    @property
    def load(self):
        return self.load_pf * 1e-12

    @property
    def iref(self):
        return self.iref_na * 1e-9

    def bias_current(self, code):
        # IB as the DAC gives it, in A
        return (self.dac_offset + code) * self.iref / self.dac_steps


def parse(table, source):
    if not isinstance(table, dict):
        raise ConditionsError(f"{source}: [conditions] is missing")
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise ConditionsError(f"{source}: [conditions] has unknown keys {unknown}")
    values = {}
    for key, (unit, whole) in KEYS.items():
        if key not in table:
            raise ConditionsError(f"{source}: [conditions] lacks {key}")
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConditionsError(f"{source}: [conditions] {key} must be a number, not {value!r}")
        if whole and value != int(value):
            raise ConditionsError(f"{source}: [conditions] {key} must be a whole number, not {value!r}")
        values[key] = int(value) if whole else float(value)
    for key in ("load_pf", "iref_na", "dac_steps"):
        if values[key] <= 0:
            raise ConditionsError(f"{source}: [conditions] {key} must be positive")
    if not values["lowest_code"] <= values["code"] <= values["highest_code"]:
        raise ConditionsError(f"{source}: [conditions] code {values['code']} lies outside the lowest "
                              f"and highest codes")
    return Conditions(**values)


def read(path=DESIGN):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ConditionsError(f"design file {path} is missing") from None
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConditionsError(f"design file {path} cannot be read: {error}") from None
    return parse(data.get("conditions"), path)
