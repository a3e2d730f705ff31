#!/usr/bin/env python3
"""Ron of every megaron-pipe switch kind against the level it passes, over process, supply and
temperature; writes the table to docs/switches.md.

    python3 tools/switch_sweep.py [--jobs 2] [--out docs/switches.md] [--quick]

Each corner is one ngspice run of the kit's own models (combined library, section tt/ss/ff/sf/fs)
holding one instance of each switch kind at every level 0.30..1.40 V. A switch is measured the
way it works: the bootstrapped gates are clocked (off 10 ns to charge the boost capacitor, then
on), and Ron = 1 mV / I with one side at the level and the other 1 mV above it, read 30 ns after
turn-on. The sizes below are those of cells/stage1.spice, stage2.spice and stage_lsb.spice.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
SUPPLIES = [1.62, 1.98]
TEMPS = [-20, 85]
LEVELS = [round(0.30 + 0.05 * i, 2) for i in range(23)]          # 0.30 .. 1.40 V

# kind: (what, how it is built, load C in pF it charges, level range it serves, budget ns)
# 'bsw2'/'bsw': bootstrapped TG (cells/switches.spice); 'n'/'p': one device, gate at VDD/VSS.
KINDS = {
    "s1_samp": ("stage 1 sampling TG (bsw2, one of two)", ("bsw2", dict(wn=4, wp=4, cw=7)), 0.5, (0.45, 1.25), 0.3),
    "s1_loop": ("stage 1 feedback and VCM TG (bsw)", ("bsw", dict(wn=3, wp=3, cw=6)), 0.5, (0.45, 1.25), 0.8),
    "s1_vrn":  ("stage 1 VREFN nfet", ("n", dict(w=2)), 0.5, (0.51, 0.69), 0.8),
    "s1_vrp":  ("stage 1 VREFP pfet", ("p", dict(w=4)), 0.5, (1.11, 1.29), 0.8),
    "s1_sum":  ("stage 1 summing nfet to VCMX", ("n", dict(w=3)), 1.0, (0.30, 0.40), 0.3),
    "s2_samp": ("stage 2 sampling TG (bsw2)", ("bsw2", dict(wn=2, wp=2, cw=5)), 0.25, (0.45, 1.25), 0.3),
    "s2_loop": ("stage 2 feedback and VCM TG (bsw)", ("bsw", dict(wn=1.5, wp=1.5, cw=4.5)), 0.25, (0.45, 1.25), 0.8),
    "s3_samp": ("stage_lsb sampling TG (bsw2)", ("bsw2", dict(wn=1, wp=1, cw=4)), 0.125, (0.45, 1.25), 0.3),
    "s3_loop": ("stage_lsb feedback and VCM TG (bsw)", ("bsw", dict(wn=1, wp=1, cw=4)), 0.125, (0.45, 1.25), 0.8),
    "oshort":  ("OTA output short to VCM (bsw2)", ("bsw2", dict(wn=1, wp=1, cw=4)), 0.1, (0.45, 1.25), 0.8),
    "tg_plain": ("plain TG 10/0.15 + 20/0.15, gates at the rails (reference)", ("tg", dict(wn=10, wp=20)), 0.5, (0.45, 1.25), 0.3),
}


def device(name, kind, d, g, s, b, w, l=0.15):
    fet = "sky130_fd_pr__nfet_01v8" if kind == "n" else "sky130_fd_pr__pfet_01v8"
    return (f"{name} {d} {g} {s} {b} {fet} w={w} l={l} ad={0.29*w:.4g} as={0.29*w:.4g} "
            f"pd={2*(w+0.29):.4g} ps={2*(w+0.29):.4g}")


def deck(process, vdd, temp, kinds):
    lines = [f"* switch sweep {process} {vdd} V {temp} C",
             f".lib {LIB} {process}", f".temp {temp}", ".options method=gear",
             f".include {ROOT}/cells/switches.spice",
             f"vdd vdd 0 {vdd}",
             f"ven en 0 pulse(0 {vdd} 10n 0.2n 0.2n 60n 100n)",
             f"venb enb 0 pulse({vdd} 0 10n 0.2n 0.2n 60n 100n)"]
    meas = []
    for k in kinds:
        build, size = KINDS[k][1]
        for i, lv in enumerate(LEVELS):
            a, y, tag = f"a_{k}_{i}", f"y_{k}_{i}", f"{k}_{i}"
            lines.append(f"va_{tag} {a} 0 {lv}")
            lines.append(f"vy_{tag} {y} 0 {lv + 0.001}")
            if build == "bsw":
                lines.append(f"x_{tag} {a} {y} en enb vdd 0 bsw wn={size['wn']} wp={size['wp']} cw={size['cw']}")
            elif build == "bsw2":
                lines.append(f"vz_{tag} z_{tag} 0 {lv + 0.001}")
                lines.append(f"x_{tag} {a} {y} z_{tag} en enb vdd 0 bsw2 wn={size['wn']} wp={size['wp']} cw={size['cw']}")
            elif build == "n":
                lines.append(device(f"xn_{tag}", "n", a, "vdd", y, "0", size["w"]))
            elif build == "p":
                lines.append(device(f"xp_{tag}", "p", a, "0", y, "vdd", size["w"]))
            elif build == "tg":
                lines.append(device(f"xn_{tag}", "n", a, "vdd", y, "0", size["wn"]))
                lines.append(device(f"xp_{tag}", "p", a, "0", y, "vdd", size["wp"]))
            meas.append(f"meas tran i_{tag} find i(vy_{tag}) at=40n")
    lines += [".control", "tran 0.1n 42n 0 0.5n"] + meas + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(process, vdd, temp, kinds, work):
    path = os.path.join(work, f"sw_{process}_{vdd}_{temp}.sp")
    with open(path, "w") as f:
        f.write(deck(process, vdd, temp, kinds))
    out = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True).stdout
    got = dict(re.findall(r"^i_(\S+)\s*=\s*(\S+)", out, re.M))
    ron = {}
    for k in kinds:
        ron[k] = [1e-3 / abs(float(got[f"{k}_{i}"])) if f"{k}_{i}" in got else float("nan")
                  for i in range(len(LEVELS))]
    return (process, vdd, temp), ron


def in_range(k):
    lo, hi = KINDS[k][3]
    return [i for i, lv in enumerate(LEVELS) if lo - 1e-9 <= lv <= hi + 1e-9]


def summary(k, ron):
    sel = [ron[i] for i in in_range(k)]
    return max(sel), max(sel) - min(sel)


def fmt_r(r):
    return "-" if r != r else (f"{r/1e3:.1f}k" if r >= 1e4 else f"{r:.0f}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "switches.md"))
    ap.add_argument("--quick", action="store_true", help="ss/ff only at the extreme supplies, no file")
    ap.add_argument("--kinds", default=",".join(KINDS))
    args = ap.parse_args()
    kinds = args.kinds.split(",")
    corners = [(p, v, t) for p in PROCESSES for v in SUPPLIES for t in TEMPS]
    if args.quick:
        corners = [("ss", 1.62, -20), ("sf", 1.62, -20), ("ff", 1.98, 85), ("ss", 1.62, 85)]
    work = tempfile.mkdtemp(prefix="swsweep_")
    with open(os.path.join(work, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    with ThreadPoolExecutor(args.jobs) as ex:
        results = dict(ex.map(lambda c: run(*c, kinds, work), corners))

    out = []
    out.append("# megaron-pipe: switch sweep\n")
    out.append("Made by `python3 tools/switch_sweep.py --jobs 2` (ngspice, kit models "
               "`libs.tech/combined/sky130.lib.spice` at tt/ss/ff/sf/fs, supply 1.62/1.98 V, "
               "-20/85 C). Ron = 1 mV / I, one side at the level, bootstrapped gates clocked "
               "(10 ns off, read 30 ns after turn-on). RC = Ron times the capacitance the switch "
               "charges (each TG of a bsw2 pair charges one capacitor). Sizes: W in um at "
               "L = 0.15 um, cw the boost capacitor's side in um.\n")
    out.append("## Worst over the corners, over each kind's own level range\n")
    out.append("| kind | size | C pF | levels V | Ron max ohm | Ron var ohm | RC max ns | RC var ns | budget ns | worst corner |")
    out.append("|---|---|---|---|---|---|---|---|---|---|")
    for k in kinds:
        what, (build, size), c, (lo, hi), budget = KINDS[k]
        worst = max(corners, key=lambda cc: summary(k, results[cc][k])[0])
        rmax = max(summary(k, results[cc][k])[0] for cc in corners)
        rvar = max(summary(k, results[cc][k])[1] for cc in corners)
        sz = " ".join(f"{a}={b}" for a, b in size.items())
        out.append(f"| {k}: {what} | {build} {sz} | {c} | {lo}..{hi} | {fmt_r(rmax)} | {fmt_r(rvar)} | "
                   f"{rmax*c*1e-3:.3f} | {rvar*c*1e-3:.3f} | {budget} | {worst[0]} {worst[1]} V {worst[2]} C |")
    out.append("")
    cols = [i for i, lv in enumerate(LEVELS) if abs(round(lv * 20) % 2) == 0]     # 0.1 V steps
    for k in kinds:
        out.append(f"## {k}: {KINDS[k][0]}, Ron in ohm against level\n")
        out.append("| corner | " + " | ".join(f"{LEVELS[i]:.1f}" for i in cols) + " |")
        out.append("|---|" + "---|" * len(cols))
        for cc in corners:
            r = results[cc][k]
            out.append(f"| {cc[0]} {cc[1]} V {cc[2]} C | " + " | ".join(fmt_r(r[i]) for i in cols) + " |")
        out.append("")
    text = "\n".join(out)
    if args.quick:
        print(text)
    else:
        with open(args.out, "w") as f:
            f.write(text)
        print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
