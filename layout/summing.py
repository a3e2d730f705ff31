# Wiring load on the stage 1 summing nodes

import os
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OWN = {"xp": ("ap", "bp"), "xn": ("an", "bn")}


def loads(netlist):
    """Every extracted capacitor on xp or xn, summed by the net at its other end, in fF."""
    found = {node: defaultdict(float) for node in OWN}
    with open(netlist) as text:
        for line in text:
            fields = line.split()
            if len(fields) < 4 or not fields[0].upper().startswith("C"):
                continue
            a, b = fields[1], fields[2]
            for node in OWN:
                if node in (a.lower(), b.lower()):
                    found[node][b if a.lower() == node else a] += float(fields[3]) * 1e15
    return found


def main():
    netlist = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        ROOT, "build", "signoff", "stage1", "netlists", "stage1.spice")
    print(f"summing: reading {os.path.relpath(netlist, ROOT)}", flush=True)
    found = loads(netlist)

    # Print the nets above 0.05 fF, largest first, then the totals
    for node, others in found.items():
        for net, value in sorted(others.items(), key=lambda item: -item[1]):
            if value >= 0.05:
                mark = " (own plate)" if net in OWN[node] else ""
                print(f"summing: {node} to {net}: {value:.2f} fF{mark}")
        wiring = sum(value for net, value in others.items() if net not in OWN[node])
        plates = [others.get(net, 0.0) for net in OWN[node]]
        print(f"{node}_wiring_ff = {wiring:.1f}")
        print(f"{node}_plate_difference_ff = {round(plates[1] - plates[0], 2) + 0.0:.2f}")


if __name__ == "__main__":
    main()
