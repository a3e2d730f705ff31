#!/usr/bin/env python3
"""Crossed corners of megaron-pipe's block benches; writes doc/crossings.md."""

import argparse
import datetime
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tools/crossings.toml"
MAIN = ROOT / "signoff" / "megaron.toml"
LOCKED = ["tt", "ss_cold", "ff_hot"]

# Longest first, so that settle and loops do not start last.
BENCHES = ["settle", "loops", "comparator", "stage", "switch", "noise", "startup", "ota_gain",
           "clkgen"]

# Block checks that no row holds: the phase timing and the budgets of the architecture
# (sections 1 and 5), and the stage's digits.
CHECKS = {
    "clkgen": [("t_nov_ns", "min", 2.5), ("t_early_ns", "min", 1.0), ("t_strobe_ns", "min", 0.5),
               ("t_s2p_ns", "min", 3.0)],
    "comparator": [("start_ok", "value", 1), ("hold_ok", "value", 1), ("t_decide_ns", "max", 2.0)],
    "stage": [("digits_wrong", "value", 0), ("digits_wrong_all", "value", 0)],
    "loops": [("pm_amp_deg", "min", 65), ("pm_cmfb_deg", "min", 55)],
    "ota_gain": [("gain_s1_015_db", "min", 72), ("gain_s1_035_db", "min", 61),
                 ("gain_s2_015_db", "min", 66), ("gain_lsb_015_db", "min", 60)],
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def say(text):
    """Prints one whole line, so lines of parallel runs never interleave."""
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def crossing_corners():
    """The corners of the crossings configuration that the locked file does not name."""
    return [c for c in load(ROOT / CONFIG)["corner"] if c["name"] not in LOCKED]


def limits_by_bench():
    """{bench: [(figure, kind, bound, label)]} from the rows and goals of the configuration."""
    main = load(MAIN)
    locked = load(ROOT / main["include"])
    rows = {r["name"]: r for r in locked.get("spec", []) + main.get("spec", [])}
    found = {}

    def add(figure, entry, label):
        if "." not in figure:
            return
        bench, name = figure.split(".", 1)
        for kind in ("min", "max", "value"):
            if kind in entry:
                found.setdefault(bench, []).append((name, kind, entry[kind], label))

    for row in rows.values():
        if "samples" in row:
            continue
        label = f"row {row['name']}" + (" (stretch)" if row.get("stretch") else "")
        add(row["figure"], row, label)
    for goal in main.get("goal", []):
        figure = goal["figure"]
        if figure.startswith("spec."):
            row = rows.get(figure[5:])
            if row is None or "samples" in row:
                continue
            add(row["figure"], goal, f"goal {figure}")
        else:
            add(figure, goal, f"goal {figure}")
    for bench, checks in CHECKS.items():
        for name, kind, bound in checks:
            found.setdefault(bench, []).append((name, kind, bound, "block check"))
    return found


def misses(value, kind, bound):
    if kind == "min":
        return value < bound
    if kind == "max":
        return value > bound
    return abs(value - bound) > 1e-9


def bound_text(kind, bound):
    return {"min": f">= {bound:g}", "max": f"<= {bound:g}", "value": f"= {bound:g}"}[kind]


def run_one(bench, corner, out_root):
    """Runs one bench at one crossing and keeps signoff's own output beside the run."""
    out = out_root / bench / corner["name"]
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner["name"], "--samples", "0",
               "-j", "1", "--at", f"temp={corner['temp']}", "--out", str(out)]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - start
    summary = out_root / f"{bench}.{corner['name']}.log"
    summary.write_text(f"exit {result.returncode}, {seconds:.0f} s\n" + result.stdout +
                       result.stderr)
    return read_one(bench, corner, out_root)


def read_one(bench, corner, out_root):
    """(figures {name: [values]}, error or None, seconds) of a finished run."""
    out = out_root / bench / corner["name"]
    summary = out_root / f"{bench}.{corner['name']}.log"
    if not summary.exists():
        return {}, "not run", 0.0
    text = summary.read_text(errors="replace").splitlines() or [""]
    head = re.match(r"exit (-?\d+), (\d+) s", text[0])
    if head:
        code, seconds = int(head.group(1)), float(head.group(2))
    else:
        decks = list(out.glob("spec/*/*/run.sp"))
        first = min((deck.stat().st_mtime for deck in decks), default=summary.stat().st_mtime)
        code, seconds = 0, summary.stat().st_mtime - first
        text = [""] + text
    figures = {}
    for log in sorted(out.glob(f"spec/{bench}/*/run.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
    error = None
    failed = [line for line in text[1:] if "failed" in line or "ngspice:" in line]
    if failed:
        error = failed[0].strip()
    elif code != 0 or not figures:
        error = text[1] if len(text) > 1 else f"exit {code}"
    return figures, error, seconds


def number(value):
    return f"{value:.4g}"


def write_report(path, corners, benches, results, limits, started, finished):
    minutes = sum(result[2] for result in results.values()) / 60
    lines = ["# Crossed corners", "",
             f"Generated by `tools/crossings.py` from the runs of {started:%Y-%m-%d}, "
             f"{started:%H:%M} to {finished:%H:%M} UTC, on the cells and benches of the work "
             f"tree at that time. Do not edit it by hand.", "",
             "The locked corners pair slow devices with the low supply and cold, and fast "
             "devices with the high supply and heat. The crossings take the other pairings "
             "that the specification's ranges allow (1.62 to 1.98 V, -20 to 85 C), the skewed "
             "processes, and the resistors and MIM capacitors of the kit against the devices. "
             "VCM is VDD/2, and VREFP and VREFN sit 0.3 V either side of it, as at the locked "
             "corners.", "",
             "| crossing | process | VDD (V) | temperature (C) | resistors and MIM |",
             "|---|---|---|---|---|"]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | "
                     f"{corner['temp']} | {passives} |")
    lines += ["", "## Running the crossings", "",
              "You run every block bench once at each crossing with `make crossings`. The tool "
              "runs `signoff sim tools/crossings.toml BENCH --corner NAME` three at a time, at "
              f"the crossing's own temperature. The runs below took {minutes:.0f} "
              "core-minutes. `python3 tools/crossings.py --report` rewrites this page from the last "
              "runs in build/crossings. The bias block is covered by the startup and loops "
              "benches, and the whole-ADC benches are not run.", "",
              "A figure is judged against every row and goal of the sign-off configuration that "
              "uses it, whatever corners the row names, and against the block checks below, "
              "taken from the architecture's phase timing and budgets. Rows with mismatch "
              "samples are left out.", "",
              "| bench | block check |", "|---|---|"]
    for bench, checks in CHECKS.items():
        lines.append(f"| {bench} | " + ", ".join(f"{name} {bound_text(kind, bound)}"
                                                 for name, kind, bound in checks) + " |")
    lines += ["", "## Misses", ""]
    miss_rows = []
    for bench in benches:
        for corner in corners:
            figures, error, _ = results[(bench, corner["name"])]
            if error:
                miss_rows.append(f"| {bench} | {corner['name']} | run | failed: {error} | |")
            for name, kind, bound, label in limits.get(bench, []):
                values = figures.get(name)
                if values is None:
                    if not error:
                        miss_rows.append(f"| {bench} | {corner['name']} | {label} | "
                                         f"{name} not printed | {bound_text(kind, bound)} |")
                    continue
                bad = [v for v in values if misses(v, kind, bound)]
                if bad:
                    shown = ", ".join(number(v) for v in bad)
                    miss_rows.append(f"| {bench} | {corner['name']} | {label} | {name} = {shown} "
                                     f"| {bound_text(kind, bound)} |")
    if miss_rows:
        lines += ["| bench | crossing | row or check | figure | limit |", "|---|---|---|---|---|"]
        lines += miss_rows
    else:
        lines.append("No bench misses a row, goal or block check at any crossing.")
    lines += ["", "## Figures", ""]
    for bench in benches:
        names = []
        for corner in corners:
            for name in results[(bench, corner["name"])][0]:
                if name not in names:
                    names.append(name)
        bounds = {}
        for name, kind, bound, _ in limits.get(bench, []):
            bounds.setdefault(name, []).append(bound_text(kind, bound))
        seconds = max(results[(bench, c["name"])][2] for c in corners)
        lines += [f"### {bench}", "", f"Longest run {seconds:.0f} s.", "",
                  "| figure | limit | " + " | ".join(c["name"] for c in corners) + " |",
                  "|---|---|" + "---|" * len(corners)]
        for name in names:
            cells = []
            for corner in corners:
                values = results[(bench, corner["name"])][0].get(name, [])
                cells.append(", ".join(number(v) for v in values) if values else "")
            lines.append(f"| {name} | {'; '.join(bounds.get(name, []))} | " + " | ".join(cells)
                         + " |")
        lines.append("")
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, at most 3")
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--corner", action="append", help="run only these crossings")
    parser.add_argument("--out", default="doc/crossings.md")
    parser.add_argument("--report", action="store_true",
                        help="rewrite the table from the last runs without running")
    args = parser.parse_args()

    corners = [c for c in crossing_corners() if not args.corner or c["name"] in args.corner]
    benches = [b for b in BENCHES if not args.bench or b in args.bench]
    limits = limits_by_bench()
    out_root = ROOT / "build" / "crossings"
    out_root.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in benches for corner in corners]
    if not args.report:
        for bench, corner in jobs:
            (out_root / f"{bench}.{corner['name']}.log").unlink(missing_ok=True)
        say(f"crossings: {len(jobs)} runs, {min(args.jobs, 3)} at once")

        # run every bench at every crossing
        done = 0

        def work(job):
            bench, corner = job
            say(f"start {bench} at {corner['name']}")
            return job, run_one(bench, corner, out_root)

        with ThreadPoolExecutor(max_workers=min(args.jobs, 3)) as pool:
            futures = [pool.submit(work, job) for job in jobs]
            for future in as_completed(futures):
                (bench, corner), result = future.result()
                done += 1
                state = f"failed: {result[1]}" if result[1] else "ran"
                say(f"[{done}/{len(jobs)}] {bench} at {corner['name']}: {state} "
                    f"({result[2]:.0f} s)")

    # write the table of every bench and crossing from the run folders
    corners = crossing_corners()
    jobs = [(bench, corner) for bench in BENCHES for corner in corners]
    results = {(bench, corner["name"]): read_one(bench, corner, out_root) for bench, corner in jobs}
    times = []
    for bench, corner in jobs:
        log = out_root / f"{bench}.{corner['name']}.log"
        if log.exists():
            times.append((log.stat().st_mtime, results[(bench, corner["name"])][2]))
    if not times:
        say("crossings: no runs to report")
        return 1
    finished = max(end for end, _ in times)
    started = min(end - seconds for end, seconds in times)
    utc = datetime.timezone.utc
    write_report(ROOT / args.out, corners, BENCHES, results, limits,
                 datetime.datetime.fromtimestamp(started, utc),
                 datetime.datetime.fromtimestamp(finished, utc))
    say(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
