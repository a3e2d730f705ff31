"""On-resistance tables of nfet_01v8 and pfet_01v8 switches, built by ngspice.

A device of W = 1 um, L = 0.15 um with 10 mV across it, source at the passed level V, gate at
the on level (nfet: V + VDD for a bootstrapped gate, or VDD; pfet: 0), bulk at its rail. For each
corner (tt, ss, ff at its supply and temperature) and level 0.2..1.4 V the table holds the
conductance per um of width, so a switch of width W has Ron = 1 / (W * g).
Written to build/sizing/ron_<corner>.json, never committed.
"""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": (1.8, 27), "ss": (1.62, -20), "ff": (1.98, 85)}
OUT = Path("build/sizing")
KINDS = ("nboot", "nplain", "pplain")


def build(corner):
    vdd, temp = CORNERS[corner]
    deck = [f"* switch conductance at {corner}", f".lib {KIT} {corner}", f".temp {temp}", "vlev s 0 0.2",
            "vds1 d1 s 0.01", f"vboot gb s {vdd}", f"vg gvdd 0 {vdd}", f"vvdd vdd 0 {vdd}",
            "xnb d1 gb s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            "vds2 d2 s 0.01", "xnp d2 gvdd s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            "vds3 d3 s 0.01", "xpp d3 0 s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            ".control", "dc vlev 0.2 1.4 0.01",
            "wrdata ron.txt abs(i(vds1))/0.01 abs(i(vds2))/0.01 abs(i(vds3))/0.01", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "ron.sp").write_text("\n".join(deck) + "\n")
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        done = subprocess.run(["ngspice", "-b", "ron.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode or not Path(folder, "ron.txt").exists():
            sys.exit(f"ron: ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        data = np.loadtxt(Path(folder, "ron.txt"))
    table = {"corner": corner, "vdd": vdd, "temp": temp, "level": data[:, 0].tolist()}
    for index, kind in enumerate(KINDS):
        table[kind] = data[:, 2 * index + 1].tolist()
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"ron_{corner}.json").write_text(json.dumps(table))
    return table


def load(corner):
    path = OUT / f"ron_{corner}.json"
    return json.loads(path.read_text()) if path.exists() else build(corner)


def siemens_per_um(table, kinds, low, high):
    """The least conductance per um over the levels low..high of the kinds in parallel (a TG adds both)."""
    level = np.array(table["level"])
    total = sum(np.array(table[kind]) for kind in kinds)
    window = (level >= low - 1e-9) & (level <= high + 1e-9)
    return float(total[window].min())


if __name__ == "__main__":
    for name in sys.argv[1:] or CORNERS:
        built = build(name)
        print(f"ron: {name}: {len(built['level'])} levels")
