# ==============================================================================
# circuit.py    Device list and cell description
# ==============================================================================

from dataclasses import dataclass, field


@dataclass
class Device:
    name: str
    kind: str
    pins: dict[str, str]
    params: dict[str, float | int | str] = field(default_factory=dict)


@dataclass
class Cell:
    name: str
    ports: list[tuple[str, str]]
    devices: list[Device]
