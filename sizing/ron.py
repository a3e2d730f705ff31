"""On-resistance tables of nfet_01v8 and pfet_01v8 switches, built by ngspice.

A device of W = 1 um, L = 0.15 um with 10 mV across it, source at the passed level V, gate at
the on level (nfet: V + VDD for a bootstrapped gate, or VDD; pfet: 0), bulk at its rail (and a
pfet with its n-well on its source). For each
slow corner at 1.62 V (ss and the skewed sf and fs, at -20 and 85 C: where switches are weakest)
and level 0.2..1.4 V the table holds the conductance per um of width, so a switch of width W
has Ron = 1 / (W * g). Written to build/sizing/ron_<corner>.json, never committed.
"""

import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"ss_cold": ("ss", 1.62, -20), "ss_hot": ("ss", 1.62, 85), "sf_cold": ("sf", 1.62, -20),
           "sf_hot": ("sf", 1.62, 85), "fs_cold": ("fs", 1.62, -20), "fs_hot": ("fs", 1.62, 85)}
OUT = Path("build/sizing")
KINDS = ("nboot", "nplain", "pplain", "pwell")   # pwell: a pfet whose n-well is on its source


def build(corner):
    process, vdd, temp = CORNERS[corner]
    deck = [f"* switch conductance at {corner}", f".lib {KIT} {process}", f".temp {temp}", "vlev s 0 0.2",
            "vds1 d1 s 0.01", f"vboot gb s {vdd}", f"vg gvdd 0 {vdd}", f"vvdd vdd 0 {vdd}",
            "xnb d1 gb s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            "vds2 d2 s 0.01", "xnp d2 gvdd s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15",
            "vds3 d3 s 0.01", "xpp d3 0 s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            "vds4 d4 s 0.01", "xpb d4 0 s s sky130_fd_pr__pfet_01v8 w=1 l=0.15",
            ".control", "dc vlev 0.2 1.4 0.01",
            "wrdata ron.txt abs(i(vds1))/0.01 abs(i(vds2))/0.01 abs(i(vds3))/0.01 abs(i(vds4))/0.01", ".endc", ".end"]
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


def siemens_per_um(tables, kinds, low, high):
    """The least conductance per um, over the corners' tables and the levels low..high, of the
    kinds in parallel (a transmission gate adds both devices, of equal width)."""
    least = []
    for table in tables:
        level = np.array(table["level"])
        total = sum(np.array(table[kind]) for kind in kinds)
        window = (level >= low - 1e-9) & (level <= high + 1e-9)
        least.append(float(total[window].min()))
    return min(least)


def load_all():
    return [load(name) for name in CORNERS]


if __name__ == "__main__":
    for name in sys.argv[1:] or CORNERS:
        built = build(name)
        print(f"ron: {name}: {len(built['level'])} levels")
