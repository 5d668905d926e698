# ==============================================================================
# sizes.py    Reader of the committed sizes file
# ==============================================================================

import tomllib
from pathlib import Path

GROUPS = {
    "input":        ("w", "l", "nf"),
    "replica":      ("w", "l", "nf"),
    "load":         ("w", "l", "nf"),
    "xstage":       ("w", "w_z", "l", "nf"),
    "source":       ("w", "w_z", "l", "nf"),
    "nbias":        ("w", "l"),
    "sink":         ("w", "l", "nf"),
    "sink_b":       ("w", "l"),
    "fixed":        ("w", "l"),
    "loop":         ("w", "l"),
    "excess":       ("w", "l", "nf"),
    "excess_b":     ("w", "l"),
    "mibd":         ("resistor_l", "capacitor"),
    "compensation": ("capacitor",),
}


# what mikbody size records beside the sizes; files sized before the search
# record was written carry out_of_reach in its place
RECORDS = ("inputs", "search", "binding", "out_of_reach", "predicted")


class SizesError(ValueError):
    pass


def read_sizes(path: str | Path) -> dict:
    path = Path(path)
    try:
        sizes = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizesError(f"{path}: {error}") from None

    # no group that the device list does not read
    unknown = sorted(name for name, value in sizes.items()
                     if isinstance(value, dict) and name not in GROUPS and name not in RECORDS)
    if unknown:
        raise SizesError(f"{path}: unknown groups {unknown}")

    # every group and key, each a positive number
    for group, keys in GROUPS.items():
        if group not in sizes:
            raise SizesError(f"{path}: group [{group}] is missing")
        for key in keys:
            value = sizes[group].get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise SizesError(f"{path}: [{group}] {key} must be a positive number, not {value!r}")
        unknown = set(sizes[group]) - set(keys)
        if unknown:
            raise SizesError(f"{path}: [{group}] has unknown keys {sorted(unknown)}")
        if "nf" in keys and sizes[group]["nf"] != int(sizes[group]["nf"]):
            raise SizesError(f"{path}: [{group}] nf must be a whole number")
    return {name: value for name, value in sizes.items() if name not in RECORDS}
