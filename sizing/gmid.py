"""gm/ID tables of nfet_01v8 and pfet_01v8, built by ngspice DC sweeps of the kit's models.

For each corner (tt, ss, ff at its own supply and temperature), each device and each channel
length L, the gate is swept with the drain at VDS and the source and bulk at the rail, and the
table keeps, per volt of |VGS|:

    id_w   = ID / W            (A/um)
    gm_id  = gm / ID           (1/V)
    gm_gds = gm / gds          (intrinsic gain)

W is 5 um (a wide device, away from narrow-width effects). Tables are written to
build/sizing/gmid_<corner>.json and never committed: `make sizes` rebuilds them.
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
LENGTHS = [0.15, 0.25, 0.5, 1.0, 2.0]
WIDTH = 5.0
VDS = 0.6
OUT = Path("build/sizing")


def deck(corner, vdd, temp):
    lines = [f"* gm/ID sweep at {corner}", f".lib {KIT} {corner}", f".temp {temp}",
             f"vg g 0 0", f"vd dn 0 {VDS}", f"vdp dp 0 {vdd - VDS}", f"vdd vdd 0 {vdd}"]
    saves = []
    for index, length in enumerate(LENGTHS):
        lines.append(f"xn{index} dn g 0 0 sky130_fd_pr__nfet_01v8 w={WIDTH} l={length}")
        lines.append(f"xp{index} dp gp vdd vdd sky130_fd_pr__pfet_01v8 w={WIDTH} l={length}")
        for kind in "np":
            for item in ("id", "gm", "gds"):
                saves.append(f"@m.x{kind}{index}.msky130_fd_pr__{kind}fet_01v8[{item}]")
    # the pfet's gate follows vdd - vg, so both devices see the same |VGS| at each point
    lines += ["egp gp 0 vdd g 1", ".options gmin=1e-15",
              ".control", "save " + " ".join(saves), "dc vg 0 " + f"{vdd} 0.01", "wrdata table.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n", saves


def build(corner):
    vdd, temp = CORNERS[corner]
    text, saves = deck(corner, vdd, temp)
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, "sweep.sp").write_text(text)
        Path(folder, ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True)
        if done.returncode or not Path(folder, "table.txt").exists():
            sys.exit(f"gmid: ngspice failed at {corner}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        data = np.loadtxt(Path(folder, "table.txt"))
    vgs = data[:, 0]
    columns = {name: data[:, 2 * index + 1] for index, name in enumerate(saves)}
    table = {"corner": corner, "vdd": vdd, "temp": temp, "vds": VDS, "width_um": WIDTH, "vgs": vgs.tolist(), "devices": {}}
    for kind in "np":
        for index, length in enumerate(LENGTHS):
            key = f"@m.x{kind}{index}.msky130_fd_pr__{kind}fet_01v8"
            ids, gm, gds = (np.abs(columns[f"{key}[{item}]"]) for item in ("id", "gm", "gds"))
            table["devices"][f"{kind}fet L={length}"] = {
                "id_w": (ids / WIDTH).tolist(), "gm_id": (gm / np.maximum(ids, 1e-18)).tolist(),
                "gm_gds": (gm / np.maximum(gds, 1e-18)).tolist()}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"gmid_{corner}.json").write_text(json.dumps(table))
    return table


def load(corner):
    path = OUT / f"gmid_{corner}.json"
    if not path.exists():
        return build(corner)
    return json.loads(path.read_text())


def lookup(table, kind, length, gm_id):
    """ID/W (A/um), |VGS| (V) and gm/gds where the device of this length has the given gm/ID (strong side)."""
    device = table["devices"].get(f"{kind}fet L={float(length)}")
    if device is None:
        raise KeyError(f"no table for {kind}fet at L = {length} um; tables hold L = {LENGTHS}")
    ratio = np.array(device["gm_id"])
    vgs = np.array(table["vgs"])
    usable = (vgs > 0.2) & (np.array(device["id_w"]) > 1e-9)
    peak = int(np.argmax(np.where(usable, ratio, 0)))
    above = np.arange(len(ratio)) >= peak
    # gm/ID falls as VGS rises past its weak-inversion peak: interpolate on that branch
    branch = np.where(above & usable)[0]
    values = ratio[branch][::-1]
    if not values[0] <= gm_id <= values[-1]:
        raise ValueError(f"gm/ID = {gm_id} is outside {values[0]:.1f}..{values[-1]:.1f} for {kind}fet L = {length}")
    pick = lambda column: float(np.interp(gm_id, values, np.array(column)[branch][::-1]))
    return pick(device["id_w"]), pick(vgs), pick(device["gm_gds"])


def at_density(table, kind, length, id_w):
    """gm/ID, |VGS| and gm/gds where the device of this length carries id_w (A/um)."""
    device = table["devices"].get(f"{kind}fet L={float(length)}")
    if device is None:
        raise KeyError(f"no table for {kind}fet at L = {length} um; tables hold L = {LENGTHS}")
    density = np.array(device["id_w"])
    order = np.argsort(density)
    pick = lambda column: float(np.interp(id_w, density[order], np.array(column)[order]))
    return pick(device["gm_id"]), pick(table["vgs"]), pick(device["gm_gds"])


if __name__ == "__main__":
    for name in sys.argv[1:] or CORNERS:
        built = build(name)
        print(f"gmid: {name}: {len(built['devices'])} devices, {len(built['vgs'])} points")
