"""Sizes of every analog device, from the gm/ID and switch tables, with the reason for each.

`make sizes` prints one line a device: cell, instance, W/L in um and why. tests/test_sizes.py
fails where a netlist in cells/ carries another W or L than this prints. The rules:

  GmId(I, gm/ID)   W = I / (ID/W at that gm/ID and L), tt table; the transistor's current I is
                   the budget's (architecture, section 5)
  Ron(R, levels)   W = 1 / (R * g) with g the least conductance per um over the levels it passes
                   at the worst slow corner at 1.62 V (ss, sf, fs at -20 and 85 C), for a
                   budget R = tau / C, rounded up to 0.5 um
  Like(other, k)   W = k * W(other): mirrors, cascodes and the halves of matched pairs
  Density(I, J)    W = I / J, J the role's current per um; the gm/ID table gives the gm/ID,
                   |VGS| and gm/gds of that density, printed with the size
  Cap(C)           a square MIM of capacitance C: side = sqrt(C / 2 fF/um^2) - 0.15 um edge
  Param(p, k)      W = k * p, p a parameter of the subcircuit that each instance sets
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


from rules import Cap, Density, Device, Fixed, GmId, Like, Param, Ron  # noqa: E402


def widths(plan=None):
    """{(cell, name): (W, L)} for every device of the plan (W a parameter's name for Param)."""
    if plan is None:
        from plan import PLAN as plan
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
            elif isinstance(rule, Density):
                width = rule.current / rule.density
            elif isinstance(rule, Cap):
                width = math.sqrt(rule.farads / 2e-15) - 0.15
            elif isinstance(rule, Param):
                found[(device.cell, device.name)] = (f"{rule.factor:g}*{rule.name}" if rule.factor != 1 else rule.name, device.length)
                continue
            else:
                raise TypeError(f"{device.cell}/{device.name}: unknown rule {rule!r}")
            found[(device.cell, device.name)] = (round(width, 2), device.length)
        if not later:
            return found
        pending = later
    raise ValueError(f"Like() rules that never resolve: {[(d.cell, d.name) for d in pending]}")


def note(device, table):
    """What the tables say of a density-sized device."""
    if not isinstance(device.rule, Density):
        return ""
    gm_id, vgs, gain = gmid.at_density(table, device.kind, device.length, device.rule.density)
    return f" [gm/ID {gm_id:.1f}, |VGS| {vgs:.2f} V, gm/gds {gain:.0f} at tt]"


def main():
    found = widths()
    table = gmid.load("tt")
    from plan import PLAN
    for device in PLAN:
        width, length = found[(device.cell, device.name)]
        size = f"{width}/{length:g}" if isinstance(width, str) else f"{width:.2f}/{length:g}" if length else f"{width:.2f}"
        what = {"n": "nfet", "p": "pfet", "": "fet" if length else ""}[device.kind]
        if isinstance(device.rule, Cap) or (isinstance(device.rule, Param) and not length):
            what = "mim"
        print(f"{device.cell:12s} {device.name:10s} {what:4s} {size:>12s}  {device.reason}{note(device, table)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
