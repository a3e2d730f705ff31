"""Sizes of every analog device, from the gm/ID and switch tables, with the reason for each.

`make sizes` prints one line a device: cell, instance, W/L in um and why. tests/test_sizes.py
fails where a netlist in cells/ carries another W or L than this prints. The rules:

  GmId(I, gm/ID)   W = I / (ID/W at that gm/ID and L), tt table; the transistor's current I is
                   the budget's (architecture, section 5)
  Ron(R, levels)   W = 1 / (R * g) with g the least conductance per um over the levels it passes
                   at the worst slow corner at 1.62 V (ss, sf, fs at -20 and 85 C), for a
                   budget R = tau / C, rounded up to 0.5 um
  Like(other, k)   W = k * W(other): mirrors, cascodes and the halves of matched pairs
  Fixed(W)         logic and helper devices whose size is set by drive or by the kit's minimum

W is rounded to 0.01 um. The tables come from sizing/gmid.py and sizing/ron.py (built on demand).
"""

import dataclasses
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import ron  # noqa: E402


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
class Device:
    cell: str          # the subcircuit
    name: str          # the instance, or instance:parameter for a parameterised subcircuit
    kind: str          # n or p
    length: float
    rule: object
    reason: str


from plan import PLAN  # noqa: E402  (the project's devices, in sizing/plan.py)


def widths(plan=PLAN):
    """{(cell, name): (W, L)} for every device of the plan."""
    tables = {"tt": gmid.load("tt")}
    switch = ron.load_all()
    found = {}
    pending = list(plan)
    for _ in range(len(plan) + 1):
        later = []
        for device in pending:
            rule = device.rule
            if isinstance(rule, GmId):
                id_w, _, _ = gmid.lookup(tables["tt"], device.kind, device.length, rule.gm_id)
                width = rule.current / id_w
            elif isinstance(rule, Ron):
                width = math.ceil(2 / (rule.ohms * ron.siemens_per_um(switch, rule.kinds, rule.low, rule.high))) / 2
            elif isinstance(rule, Like):
                key = tuple(rule.other.split("/", 1)) if "/" in rule.other else (device.cell, rule.other)
                if key not in found:
                    later.append(device)
                    continue
                width = found[key][0] * rule.factor
            elif isinstance(rule, Fixed):
                width = rule.width
            else:
                raise TypeError(f"{device.cell}/{device.name}: unknown rule {rule!r}")
            found[(device.cell, device.name)] = (round(width, 2), device.length)
        if not later:
            return found
        pending = later
    raise ValueError(f"Like() rules that never resolve: {[(d.cell, d.name) for d in pending]}")


def main():
    found = widths()
    for device in PLAN:
        width, length = found[(device.cell, device.name)]
        print(f"{device.cell:10s} {device.name:12s} {device.kind}fet W/L = {width:7.2f}/{length:<5g} {device.reason}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
