"""The rules that size a device (see sizing/size.py)."""

import dataclasses


@dataclasses.dataclass
class GmId:
    current: float
    gm_id: float


@dataclasses.dataclass
class Ron:
    ohms: float
    kinds: tuple
    low: float
    high: float


@dataclasses.dataclass
class Like:
    other: str
    factor: float


@dataclasses.dataclass
class Fixed:
    width: float


@dataclasses.dataclass
class Density:
    current: float      # A
    density: float      # A/um, the role's current per um of width


@dataclasses.dataclass
class Cap:
    farads: float
    side: bool = False  # the entry is the drawn side (um) of a square MIM rather than w of a MIM


@dataclasses.dataclass
class Param:
    name: str           # W is this parameter of each instance (sized where the instance is)
    factor: float = 1


@dataclasses.dataclass
class Device:
    cell: str          # the subcircuit
    name: str          # the instance, or instance:parameter for a parameterised subcircuit
    kind: str          # n or p
    length: float
    rule: object
    reason: str
