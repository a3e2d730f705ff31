#!/usr/bin/env python3
"""Ron of every megaron-pipe switch kind against the level it passes, over process, supply and
temperature; writes the table to doc/switches.md.

    python3 tools/switch_sweep.py [--jobs 2] [--out doc/switches.md] [--quick]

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

# Levels each kind serves at supply vdd: the signal range, or its reference.
SERVES = {
    "sig": lambda vdd: (0.45, 1.25),                      # inputs, outputs, VCM: 0.45..1.25 V
    "vrn": lambda vdd: (vdd / 2 - 0.3, vdd / 2 - 0.3),    # VREFN = VCM - 0.3 V
    "vrp": lambda vdd: (vdd / 2 + 0.3, vdd / 2 + 0.3),    # VREFP = VCM + 0.3 V
    "cmx": lambda vdd: (0.30, 0.40),                      # VCMX, about 0.35 V from bias
    "vcm": lambda vdd: (vdd / 2, vdd / 2),                # VCM, the output resets
}

# kind: (what, how it is built, load C in pF it charges, levels it serves, budget ns); a plain
# TG's budget is the 95 ns phase over the time constants it needs (12, 10, 5)
# 'bsw2'/'bsw': bootstrapped TG (cells/switches.spice); 'n': one nfet, gate at VDD;
# 'pw': one pfet, gate at VSS, its n-well on the level it passes (VREFP); 'tg': plain TG.
KINDS = {
    "s1_samp": ("stage 1 sampling TG (bsw2, one of two)", ("bsw2", dict(wn=5, wp=5, cw=8)), 0.5, "sig", 0.3),
    "s1_loop": ("stage 1 feedback and VCM TG (bsw)", ("bsw", dict(wn=3, wp=3, cw=6)), 0.5, "sig", 0.8),
    "s1_vrn":  ("stage 1 VREFN nfet", ("n", dict(w=4)), 0.5, "vrn", 0.8),
    "s1_vrp":  ("stage 1 VREFP pfet", ("pw", dict(w=24)), 0.5, "vrp", 0.8),
    "s1_sum":  ("stage 1 summing nfet to VCMX", ("n", dict(w=8)), 1.0, "cmx", 0.3),
    "s2_samp": ("stage 2 sampling TG, plain (tg2)", ("tg", dict(wn=17, wp=17)), 0.25, "sig", 7.9),
    "s2_loop": ("stage 2 feedback and VCM TG (bsw)", ("bsw", dict(wn=1.5, wp=1.5, cw=4.5)), 0.25, "sig", 0.8),
    "s2_vrn":  ("stage 2 VREFN nfet", ("n", dict(w=2)), 0.25, "vrn", 0.8),
    "s2_vrp":  ("stage 2 VREFP pfet", ("pw", dict(w=12)), 0.25, "vrp", 0.8),
    "s2_sum":  ("stage 2 summing nfet to VCMX", ("n", dict(w=1)), 0.5, "cmx", 1.6),
    "s3_samp": ("stage_lsb sampling TG, plain (tg2)", ("tg", dict(wn=7.5, wp=7.5)), 0.125, "sig", 9.5),
    "s3_loop": ("stage_lsb feedback and VCM TG (bsw)", ("bsw", dict(wn=1, wp=1, cw=4)), 0.125, "sig", 0.8),
    "s3_vrn":  ("stage_lsb VREFN nfet", ("n", dict(w=1)), 0.125, "vrn", 0.8),
    "s3_vrp":  ("stage_lsb VREFP pfet", ("pw", dict(w=6)), 0.125, "vrp", 0.8),
    "s3_sum":  ("stage_lsb summing nfet to VCMX", ("n", dict(w=0.5)), 0.25, "cmx", 1.9),
    "s1_reset": ("stage 1 OTA output reset to VCM, plain (tg2)", ("tg", dict(wn=8, wp=8)), 0.6, "vcm", 19),
    "s2_reset": ("stage 2 OTA output reset to VCM, plain (tg2)", ("tg", dict(wn=4.5, wp=4.5)), 0.32, "vcm", 19),
    "s3_reset": ("stage_lsb OTA output reset to VCM, plain (tg2)", ("tg", dict(wn=2.5, wp=2.5)), 0.175, "vcm", 19),
    "tg_plain": ("plain TG 10/0.15 + 20/0.15, gates at the rails (reference)", ("tg", dict(wn=10, wp=20)), 0.5, "sig", 0.3),
}


DESIGN = """## The switches

Every switch that passes a level between 0.45 and 1.25 V (inputs, outputs, VCM) is a
transmission gate. Those of stage 1's sampling and of every amplify loop have their nfet gate
bootstrapped (`bsw`, `bsw2` in cells/switches.spice): a MIM
capacitor charged to VDD while the switch is off lifts the gate to V + kVDD while it is on
(k about 0.9 with the boost capacitors below: 0.92 at ss 1.62 V -20 C, 0.90 at ff 1.98 V 85 C
for the stage-1 feedback switch), so the nfet's overdrive no longer depends on the level, and
the pfet of the TG, gate at VSS, adds conduction at the top of the range. Eight helper devices
a boost; `bsw2` drives two TGs from one boost (stage 1's two sampling switches of a side, Ca
of both sides to VCM). At rest no device has more than VDD between any two terminals
(notes/switch-stress.md has the edges). The sampling switches of stages 2 to 8 and the OTA
output resets are plain TGs (`tg2`, gates at the rails): they settle a level that is held while
they conduct, so they are sized for a number of time constants in the 95 ns phase (12 for stage
2, 10 for stage_lsb, 5 for the resets) at the level where the plain TG is weakest. VREFN (0.51..0.69 V) is passed by one
nfet with its gate at VDD, VREFP (1.11..1.29 V) by one pfet with its gate at VSS and its n-well
on VREFP (no body effect, notes/switch-vrefp-body.md), the summing nodes by one nfet each, read
here at 0.30..0.40 V (design.md's "about 0.35 V"; the bias cell gives 0.2 V, where the nfet
conducts better).

| switch | stage 1 | stage 2 | stage_lsb | sized for |
|---|---|---|---|---|
| sampling TG pair, per side | bsw2 wn=5 wp=5 cw=8 | tg2 wn=17 wp=17 | tg2 wn=7.5 wp=7.5 | stage 1: RC <= 0.15 ns on one capacitor (budget 0.3), flat within 0.03 ns, and with the summing switch path RC <= 0.3 ns on Ca + Cb at the sign-off corners; plain TGs: RC <= 7.9 ns (stage 2) and 9.5 ns (stage_lsb) |
| feedback and VCM TGs (bsw) | wn=3 wp=3 cw=6 | wn=1.5 wp=1.5 cw=4.5 | wn=1 wp=1 cw=4 | RC <= 0.3 ns (budget 0.8): a pole far above the loop's crossover |
| VREFP pfet, n-well on VREFP | 24 | 12 | 6 | RC <= 0.4 ns at sf 1.62 V -20 C (budget 0.8) |
| VREFN nfet | 4 | 2 | 1 | RC <= 0.41 ns at ss 1.62 V 85 C (budget 0.8) |
| summing nfet to VCMX | 8 | 1 | 0.5 | stage 1: RC <= 0.26 ns on Ca + Cb, no wider: its charge injection splits with the TGs' level-dependent Ron (notes/stage-summing-injection.md); stages 2 to 8, in series with the plain TGs: RC within a fifth of theirs, and narrow for the same reason (notes/switch-plain-sampling.md) |
| OTA output reset to VCM (tg2) | wn=8 wp=8 | wn=4.5 wp=4.5 | wn=2.5 wp=2.5 | RC <= 19 ns at VCM on the OTA's own output load (0.6, 0.32, 0.175 pF, differential MIMs counted twice) |

Widths in um at L = 0.15 um; cw is the side of the square boost capacitor in um (MIM, 2 fF/um^2
on (cw + 0.15)^2: 34 fF at cw = 4, 134 fF at cw = 8). Helper devices of a boost: 1 um (MT, MTG,
MB, MIN), 2 um (MGD), 0.42 um (MZ1, MZA, MZB).

"""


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
        for i, lv in enumerate(levels(k, vdd)):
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
            elif build == "pw":
                lines.append(device(f"xp_{tag}", "p", a, "0", y, a, size["w"]))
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
                  for i in range(len(levels(k, vdd)))]
    return (process, vdd, temp), ron


def levels(k, vdd):
    """The grid, then the two ends of the levels the kind serves at this supply."""
    return LEVELS + [round(x, 3) for x in SERVES[KINDS[k][3]](vdd)]


def summary(k, vdd, ron):
    lo, hi = SERVES[KINDS[k][3]](vdd)
    sel = [r for lv, r in zip(levels(k, vdd), ron) if lo - 1e-9 <= lv <= hi + 1e-9]
    return max(sel), max(sel) - min(sel)


def fmt_r(r):
    return "-" if r != r else (f"{r/1e3:.1f}k" if r >= 1e4 else f"{r:.0f}")


def plot(results, path_png):
    """Ron against level, log scale: the stage-1 TGs at their worst and best corners beside the
    plain TG at ss 1.62 V -20 C. Drawn in ImageMagick's vector language (MVG) and rendered to
    PNG by `convert`, if it is installed; else the .mvg is left beside."""
    import math
    curves = [("tg_plain", ("ss", 1.62, -20), "#888888", "plain TG 10/20 um, ss 1.62 V -20 C"),
              ("s1_samp", ("ss", 1.62, 85), "#c0392b", "stage-1 sampling bsw, ss 1.62 V 85 C"),
              ("s1_samp", ("ss", 1.62, -20), "#e67e22", "stage-1 sampling bsw, ss 1.62 V -20 C"),
              ("s1_samp", ("ff", 1.98, -20), "#2980b9", "stage-1 sampling bsw, ff 1.98 V -20 C"),
              ("s1_loop", ("ss", 1.62, 85), "#27ae60", "stage-1 feedback bsw, ss 1.62 V 85 C")]
    W, H, L, R, T, B = 560, 340, 60, 20, 20, 50
    x0, x1, y0, y1 = 0.3, 1.4, 1e2, 1e5
    fx = lambda v: L + (v - x0) / (x1 - x0) * (W - L - R)
    fy = lambda r: T + (math.log10(y1) - math.log10(min(max(r, y0), y1))) / (math.log10(y1) - math.log10(y0)) * (H - T - B)
    o = [f"viewbox 0 0 {W} {H}", "fill white stroke none", f"rectangle 0,0 {W},{H}",
         "fill #f0f0ff", f"rectangle {fx(0.45):.1f},{T} {fx(1.25):.1f},{H-B}",
         "fill none stroke #dddddd stroke-width 1"]
    for e in range(2, 6):
        o.append(f"line {L},{fy(10**e):.1f} {W-R},{fy(10**e):.1f}")
    for i in range(12):
        o.append(f"line {fx(0.3+0.1*i):.1f},{T} {fx(0.3+0.1*i):.1f},{H-B}")
    o.append("stroke #000000")
    o.append(f"rectangle {L},{T} {W-R},{H-B}")
    o += ["font DejaVu-Sans", "font-size 11", "fill black stroke none"]
    for e in range(2, 6):
        o.append(f"text {L-34},{fy(10**e)+4:.1f} '{['100', '1k', '10k', '100k'][e-2]:>4}'")
    for i in range(12):
        o.append(f"text {fx(0.3+0.1*i)-8:.1f},{H-B+14} '{0.3+0.1*i:.1f}'")
    o.append(f"text {L+110},{H-12} 'level passed (V); shaded: 0.45..1.25 V'")
    o.append(f"text 4,{T+8} 'ohm'")
    for n, (k, cc, col, label) in enumerate(curves):
        if k not in results.get(cc, {}):
            continue
        pts = " ".join(f"{fx(lv):.1f},{fy(r):.1f}" for lv, r in zip(LEVELS, results[cc][k]) if r == r)
        o += [f"fill none stroke {col} stroke-width 2", f"polyline {pts}",
              f"line {W-R-250},{T+12+n*14} {W-R-230},{T+12+n*14}",
              "fill black stroke none", f"text {W-R-226},{T+16+n*14} '{label}'"]
    mvg = path_png[:-4] + ".mvg"
    with open(mvg, "w") as f:
        f.write("\n".join(o) + "\n")
    try:
        subprocess.run(["convert", f"mvg:{mvg}", "-colors", "32", path_png], check=True, capture_output=True)
        os.remove(mvg)
        return path_png
    except (OSError, subprocess.CalledProcessError):
        return mvg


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
               "L = 0.15 um, cw the boost capacitor's side in um. VREFN and VREFP are read at VDD/2 -/+ 0.3 V of each supply.\n")
    out.append(DESIGN)
    out.append("## Worst over the corners, over each kind's own level range\n")
    out.append("| kind | size | C pF | levels V (1.62..1.98 V supply) | Ron max ohm | Ron var ohm | RC max ns | RC var ns | budget ns | worst corner |")
    out.append("|---|---|---|---|---|---|---|---|---|---|")
    for k in kinds:
        what, (build, size), c, serves, budget = KINDS[k]
        worst = max(corners, key=lambda cc: summary(k, cc[1], results[cc][k])[0])
        rmax = max(summary(k, cc[1], results[cc][k])[0] for cc in corners)
        rvar = max(summary(k, cc[1], results[cc][k])[1] for cc in corners)
        lo, hi = SERVES[serves](1.62)[0], SERVES[serves](1.98)[1]
        sz = " ".join(f"{a}={b}" for a, b in size.items())
        out.append(f"| {k}: {what} | {build} {sz} | {c} | {lo}..{hi} | {fmt_r(rmax)} | {fmt_r(rvar)} | "
                   f"{rmax*c*1e-3:.3f} | {rvar*c*1e-3:.3f} | {budget} | {worst[0]} {worst[1]} V {worst[2]} C |")
    out.append("")
    out.append("## Stage-1 sampling path: both TGs of a side in parallel, in series with the summing switch\n")
    out.append("RC = (Ron_TG / 2 + Ron_sum) x (Ca + Cb), the TG at its worst level over 0.45..1.25 V, the "
               "summing switch at its worst over 0.30..0.40 V; the level-dependent part is the TG's alone.\n")
    out.append("| stage | Ca + Cb pF | RC max ns | worst corner | budget ns |")
    out.append("|---|---|---|---|---|")
    for st, samp, summ in (("1", "s1_samp", "s1_sum"),):
        if samp not in kinds or summ not in kinds:
            continue
        ctot = 2 * KINDS[samp][2]
        path = {cc: (summary(samp, cc[1], results[cc][samp])[0] / 2 + summary(summ, cc[1], results[cc][summ])[0]) * ctot * 1e-3
                for cc in corners}
        worst = max(path, key=path.get)
        out.append(f"| {st} | {ctot} | {path[worst]:.3f} | {worst[0]} {worst[1]} V {worst[2]} C | 0.3 |")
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
        png = plot(results, os.path.join(os.path.dirname(args.out), "switches_ron.png"))
        text = text.replace("## Worst over the corners", f"![Ron against level]({os.path.basename(png)})\n\n## Worst over the corners", 1)
        with open(args.out, "w") as f:
            f.write(text)
        print(f"wrote {args.out} and {png}")


if __name__ == "__main__":
    sys.exit(main())
