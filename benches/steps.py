"""steps bench: DNL at the two stage-1 transitions of the whole ADC, in transistors.

Run by signoff as a command bench (architecture section 7): it writes its decks in $SIGNOFF_DIR,
each including $SIGNOFF_HEADER (models, corner) and $SIGNOFF_NETLIST (the cells), runs ngspice on
them one after the other, and prints its figures as 'name = number'.

1. Search. Stage 1's two comparators, as stage 1 connects them ((VREFP, VREFN) and (VREFN, VREFP)),
   strobed once a 200 ns period (high for its second half, as S1) while the input climbs in
   0.25 mV steps over +/-20 mV about each nominal threshold (+/-VR/4 = +/-150 mV). The decision
   has a band of a few mV where it depends on the last one (the comparator's memory of its
   previous decision): the trip point is the middle of the band, from the first level that reads
   "above" to the last that reads "below".
2. The whole ADC, one deck a transition (one after the other), powering up from 0 V (no
   operating point: notes/sim-powerup.md), 12 conversions to settle, then one conversion per
   level (levels change while CLK is low):
   - test mode at the -VR/4 transition (TEST_SEL = 0), then at +VR/4 (TEST_SEL = 1): eight DC
     levels LSB/8 apart about the nominal threshold, two conversions each (d and d + 1);
     DNL = mean(B_d - B_(d+1)) - 256 (measure.step_dnl), the figure dnl_tr_lsb;
   - normal mode over +/-1.5 LSB about each trip point in LSB/8 steps (25 levels): the widths of
     the codes inside the staircase (measure.transition_dnl), the figure dnl_edge_lsb (design
     review DR-3: errors that follow the comparator's real decision). Stage 1's digit is read at
     each level, and the run fails if it does not change inside the staircase.
The model's figures (dnl_model_lsb, match_lsb) come with the model and are not printed here.
"""

import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import LSB_V, MeasureError, step_dnl, transition_dnl  # noqa: E402
from measure.wave import read_bits  # noqa: E402

PERIOD, LATENCY, SETTLE = 200e-9, 6, 12
VR = 0.6
SEARCH_STEP, SEARCH_SPAN, SEARCH_PERIOD = 0.25e-3, 20e-3, 200e-9


def env(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        sys.exit(f"Error: steps: SIGNOFF_{name} is not set; signoff runs this bench")
    return value


def run(deck_name, text):
    folder = Path(env("DIR"))
    (folder / deck_name).write_text(text)
    log = folder / (deck_name + ".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n") if re.search(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", line)]
    if done.returncode or bad:
        sys.exit(f"Error: steps: ngspice failed on {deck_name}: {(bad or ['exit code %d' % done.returncode])[0]}")
    return text


def head(title):
    return "\n".join([f"* {title}", f'.include "{env("HEADER")}"', f'.include "{env("NETLIST")}"',
                      "vdd vdd 0 {vdd}", "vrp vrefp 0 {vrefp}", "vrn vrefn 0 {vrefn}", "vcm vcm 0 {vcm}", ""])


def pwl(points):
    """A PWL list of (time, value) as text, each level held, 1 ns ramps between them."""
    words = []
    for time, value in points:
        words.append(f"{time:.6e} {value:.7e}")
    return " ".join(words)


def levels_pwl(levels, start, period, lead):
    """Hold levels[k] from start + k*period - lead to the next change."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        edge = start + k * period - lead
        points += [(edge, levels[k - 1]), (edge + 1e-9, levels[k])]
    return pwl(points)


def top_copy():
    """netlist/adc.spice for this folder: the logic's image linked here under a lower-case name
    (ngspice lowers the case of a path in sim_args), in place of $ROOT/build/rtl/adc_logic.vvp."""
    folder = Path(env("DIR"))
    image = ROOT / "build/rtl/adc_logic.vvp"
    if not image.exists():
        raise MeasureError(f"{image} is missing: run make rtl first")
    link = folder / "adc_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "netlist/adc.spice").read_text().replace("$ROOT/build/rtl/adc_logic.vvp", "./adc_logic.vvp")
    (folder / "adc_top.spice").write_text(text)


def search():
    """The differential input at which each stage-1 comparator first reads 'above'."""
    count = int(round(2 * SEARCH_SPAN / SEARCH_STEP)) + 1
    offsets = [-SEARCH_SPAN + k * SEARCH_STEP for k in range(count)]
    text = head("steps: stage-1 comparator trip points")
    for name, nominal, ref in (("hi", VR / 4, "vrefp vrefn"), ("lo", -VR / 4, "vrefn vrefp")):
        levels = [nominal + offset for offset in offsets]
        # strobe rises at k*T + T/2 and the level changes at k*T + 2 ns, while the strobe is low
        text += f"vx_{name} lev_{name} 0 pwl({levels_pwl(levels, 0.0, SEARCH_PERIOD, -2e-9)})\n"
        text += f"ep_{name} inp_{name} vcm lev_{name} 0 0.5\nen_{name} inn_{name} vcm 0 lev_{name} 0.5\n"
        text += f"x_{name} inp_{name} inn_{name} {ref} s op_{name} on_{name} vdd 0 comparator\n"
    text += f"vs s 0 pulse(0 {{vdd}} {SEARCH_PERIOD / 2:.4e} 0.2n 0.2n {SEARCH_PERIOD / 2 - 0.4e-9:.4e} {SEARCH_PERIOD:.4e})\n"
    text += f".options klu\n.tran 1n {count * SEARCH_PERIOD:.4e} 0 2n\n.control\nrun\nlinearize v(op_hi) v(op_lo)\n"
    text += "wrdata search.txt v(op_hi) v(op_lo)\n.endc\n.end\n"
    run("search.sp", text)
    vdd = float(env("VDD"))
    times = [k * SEARCH_PERIOD + 0.95 * SEARCH_PERIOD for k in range(count)]
    rows = read_bits(Path(env("DIR")) / "search.txt", times, vdd, 2)
    trips = {}
    for column, (name, nominal) in enumerate((("hi", VR / 4), ("lo", -VR / 4))):
        above = [row[column] for row in rows]
        if above[0] or not above[-1]:
            raise MeasureError(f"the {name} comparator does not trip inside +/-{SEARCH_SPAN * 1e3:g} mV of its threshold: {above}")
        first, last = above.index(1), len(above) - 1 - above[::-1].index(0)
        trips[name] = nominal + (offsets[first] + offsets[last]) / 2
        print(f"{name} comparator: band {offsets[first] * 1e3:+.2f} .. {offsets[last] * 1e3:+.2f} mV about its threshold")
    return trips


def plan_of(name, trip):
    """(differential level, TEST_EN, TEST_SEL, tag) a conversion for one transition's deck."""
    sel, nominal = (0, -VR / 4) if name == "lo" else (1, VR / 4)
    plan = [(nominal, 0, 0, "settle")] * SETTLE
    for j in range(8):
        plan += [(nominal + (j - 3.5) * LSB_V / 8, 1, sel, "tm")] * 2
    plan += [(trip + (j - 12) * LSB_V / 8, 0, 0, "edge") for j in range(25)]
    return plan


def deck(name, plan):
    """The whole ADC powering up (supply ramp, every node from 0 V), then the plan's conversions."""
    vdd = float(env("VDD"))
    stop = (len(plan) + LATENCY) * PERIOD + 160e-9
    text = head(f"steps: the whole ADC at the {name} stage-1 transition")
    text = text.replace("vdd vdd 0 {vdd}", "vdd vdd 0 pwl(0 0 20n {vdd})")
    text += ".include adc_top.spice\n"
    text += "vbias_sup vb_sup 0 {vdd}\nib vb_sup ibias 20u\n"
    # levels change 80 ns before each rise (CLK low); test controls 100 ns before (mid cycle)
    text += f"vx x 0 pwl({levels_pwl([p[0] for p in plan], 0.0, PERIOD, 80e-9)})\n"
    text += "ep vinp vcm x 0 0.5\nen vinn vcm 0 x 0.5\n"
    text += f"vten test_en 0 pwl({levels_pwl([p[1] * vdd for p in plan], 0.0, PERIOD, 100e-9)})\n"
    text += f"vtsel test_sel 0 pwl({levels_pwl([p[2] * vdd for p in plan], 0.0, PERIOD, 100e-9)})\n"
    text += "vclk clk 0 pulse(0 {vdd} 0 0.2n 0.2n {100n-0.2n} 200n)\nvrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})\n"
    text += "xadc vinp vinn clk ibias vrefp vrefn vcm rst_n test_en test_sel\n"
    text += "+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dsel valid vdd 0 adc\n"
    text += f".options method=gear klu xtrtol=7\n.tran 10n {stop:.4e} 0 2n uic\n.control\nrun\n"
    vectors = "v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid) v(dsel) v(xadc.dh1) v(xadc.dl1)"
    text += f"linearize {vectors}\nwrdata codes_{name}.txt {vectors}\n.endc\n.end\n"
    return text


def judge(name, plan, trip):
    """dnl_tr and dnl_edge of one transition from its deck's codes."""
    vdd, folder, count = float(env("VDD")), Path(env("DIR")), len(plan)
    reads = read_bits(folder / f"codes_{name}.txt", [(n + LATENCY) * PERIOD + 120e-9 for n in range(count)], vdd, 14)
    digits = read_bits(folder / f"codes_{name}.txt", [(n + 1) * PERIOD + 20e-9 for n in range(count)], vdd, 14)
    code = lambda row: int("".join(map(str, row[:10])), 2)
    rows = [(reads[n], n) for n in range(count) if plan[n][3] == "tm"]
    for row, n in rows:
        if not row[10]:
            raise MeasureError(f"VALID is low for conversion {n}")
    pairs = []
    for k in range(0, len(rows), 2):
        (a, _), (b, _) = rows[k], rows[k + 1]
        if a[11] == b[11]:
            raise MeasureError(f"test mode gave DSEL = {a[11]} twice at one level ({name} transition)")
        pairs.append((code(a), code(b)) if a[11] == 0 else (code(b), code(a)))
    print(f"{name} test-mode pairs (B_d, B_d+1): {pairs}")
    edge = [n for n in range(count) if plan[n][3] == "edge"]
    levels = [plan[n][0] for n in edge]
    codes = [code(reads[n]) for n in edge]
    stage1 = [digits[n][12] + digits[n][13] - 1 for n in edge]
    print(f"{name} staircase codes: {' '.join(map(str, codes))}")
    print(f"{name} stage-1 digits: {' '.join(map(str, stage1))}")
    if len(set(stage1)) < 2:
        raise MeasureError(f"stage 1's digit stays {stage1[0]} over the {name} staircase: its transition lies outside it")
    widths = transition_dnl(levels, codes, LSB_V)
    return {f"dnl_tr_{name}_lsb": step_dnl(pairs).dnl, f"dnl_edge_{name}_lsb": max(widths.values(), key=abs),
            f"trip_{name}_mv": trip * 1e3}


def main():
    try:
        trips = search()
        top_copy()
        plans = {name: plan_of(name, trips[name]) for name in ("lo", "hi")}
        folder = Path(env("DIR"))
        # one transition's deck after the other: one ngspice thread, and one whole ADC in memory
        for name, plan in plans.items():
            run(f"adc_{name}.sp", deck(name, plan))
        figures = {}
        for name, plan in plans.items():
            figures |= judge(name, plan, trips[name])
    except MeasureError as error:
        print(f"Error: steps: {error}")
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    print(f"dnl_tr_lsb = {max(abs(figures['dnl_tr_lo_lsb']), abs(figures['dnl_tr_hi_lsb'])):.4f}")
    print(f"dnl_edge_lsb = {max(abs(figures['dnl_edge_lo_lsb']), abs(figures['dnl_edge_hi_lsb'])):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
