# Digit-dependent charge onto the stage 1 summing nodes

import os
import sys

import gdstk

from summing import loads

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def levels(d, vdd):
    """Level of every digit-dependent net while PA is high, for digit d (DH + DL - 1)."""
    dh, dl = d == 1, d >= 0
    z, m = dl and not dh, not dl and not dh
    fa, zz, pp, mm = not z, z, dh, m
    logic = {
        "DH": dh, "DL": dl, "dln": not dl,
        "chp": dh, "chn": not dh, "clp": dl, "cln": not dl,
        "xctl_zd": z, "xctl_zdn": not z, "xctl_md": m,
        "fa": fa, "fab": not fa, "zz": zz, "zzb": not zz,
        "pp": pp, "ppb": not pp, "mm": mm, "mmb": not mm,
        "xctl_fcl": not zz, "xctl_zcl": not (fa or pp or mm),
        "xctl_pcl": not (zz or mm), "xctl_mcl": not (zz or pp),
    }

    # Resolved comparators: xa falls for "above", the latch holds n = not OP, p = OP
    for name, above in (("xch", dh), ("xcl", dl)):
        logic.update({f"{name}_xa": not above, f"{name}_xb": above,
                      f"{name}_ya": above, f"{name}_yb": not above,
                      f"{name}_n": not above, f"{name}_p": above})
    volts = {net: vdd * high for net, high in logic.items()}

    # Bootstraps: on, the gate and top plate ride about 0.9 VDD above the level (near VCM)
    vcm = vdd / 2
    for name, on in (("xfap", fa), ("xfan", fa), ("xfbp", zz), ("xfbn", zz), ("xva", zz)):
        boosted = vcm + 0.9 * vdd
        volts.update({f"{name}_g": boosted if on else 0.0, f"{name}_t": boosted if on else vdd,
                      f"{name}_b": vcm if on else 0.0, f"{name}_z": vcm if on else vdd})
    return volts


class MissingNet(Exception):
    pass


def coupling(netlist):
    """C(net, xp) - C(net, xn) for every net, in farads, by lower-case name."""
    found = loads(netlist)
    difference = {}
    for node, sign in (("xp", 1.0), ("xn", -1.0)):
        for net, value in found[node].items():
            difference[net.lower()] = difference.get(net.lower(), 0.0) + sign * value * 1e-15
    return difference


def nets(netlist):
    """Every net named in the netlist's subcircuit ports and element terminals, in lower case."""
    names = set()
    with open(netlist) as text:
        lines = text.read().replace("\n+", " ").split("\n")
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if fields[0].lower() == ".subckt":
            names.update(fields[2:])
        elif kind == "x":
            names.update(fields[1:-1])
        elif kind == "m":
            names.update(fields[1:5])
        elif kind.isalpha():
            names.update(fields[1:3])
    return {name.lower() for name in names}


def charges(netlist, vdd):
    """Signed charge onto xp minus xn at each stage-1 transition, in aC, with its terms."""
    names = nets(netlist)
    missing = [net for net in ["xp", "xn", *levels(0, vdd)] if net.lower() not in names]
    if missing:
        raise MissingNet(f"nets missing from {netlist}: {' '.join(missing)}")
    difference = coupling(netlist)

    result = {}
    for label, low, high in (("m1_0", -1, 0), ("0_p1", 0, 1)):
        before, after = levels(low, vdd), levels(high, vdd)
        terms = []
        for net in before:
            c = difference.get(net.lower(), 0.0)
            terms.append((c * (after[net] - before[net]) * 1e18, net, c))
        result[label] = (sum(term[0] for term in terms), terms)
    return result


def main():
    # After a run of the residue deck, its folder holds the netlist it simulated
    netlist = os.path.join(ROOT, "build/extracted/stage1.spice")
    if os.environ.get("SIGNOFF_DIR"):
        netlist = os.path.join(os.environ["SIGNOFF_DIR"], "cells.spice")
    if len(sys.argv) > 1:
        netlist = sys.argv[1]
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    print(f"coupling: reading {netlist}", flush=True)

    # Refuse a digit net the extraction lacks, which would otherwise count as no coupling
    try:
        result = charges(netlist, vdd)
    except (MissingNet, OSError) as error:
        print(f"Error: coupling: {error}", flush=True)
        sys.exit(1)

    worst = 0.0
    for label, (charge, terms) in result.items():
        for term, net, c in sorted(terms, key=lambda t: -abs(t[0]))[:5]:
            print(f"coupling: {label} {net}: C(xp) - C(xn) = {c * 1e18:.1f} aF, {term:.1f} aC")
        print(f"charge_{label}_ac = {charge:.2f}")
        worst = max(worst, abs(charge))
    print(f"charge_ac = {worst:.2f}")

    layout = gdstk.read_gds(os.path.join(ROOT, "build/gds/stage1.gds"))
    (x0, y0), (x1, y1) = [c for c in layout.top_level() if c.name == "stage1"][0].bounding_box()
    print(f"area_um2 = {(x1 - x0) * (y1 - y0):.0f}")


if __name__ == "__main__":
    main()
