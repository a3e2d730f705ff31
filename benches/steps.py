"""Steps bench: DNL at the two stage-1 transitions of the whole ADC, in transistors.

A command bench: its decks include $SIGNOFF_HEADER and $SIGNOFF_NETLIST and it prints its
figures as 'name = number'.

1. Search. Stage 1's two comparators, as stage 1 connects them ((VREFP, VREFN) and (VREFN, VREFP)),
   strobed once a 200 ns period (high for its second half, as S1) while the input climbs in
   0.25 mV steps over +/-20 mV about each nominal threshold (+/-VR/4 = +/-150 mV). The decision
   has a band of a few mV where it depends on the last one (the comparator's memory of its
   previous decision): the trip point is the middle of the band, from the first level that reads
   "above" to the last that reads "below".
2. The whole ADC in runs side by side (adc_bench.split: four, or six at ss_cold), each powering up
   and converting WARMUP conversions before the levels that count (levels change while CLK is low):
   - test mode at the -VR/4 transition (TEST_SEL = 0) and at +VR/4 (TEST_SEL = 1): eight DC
     levels LSB/8 apart about the nominal threshold, two conversions each (d and d + 1);
     DNL = mean(B_d - B_(d+1)) - 256 (measure.step_dnl), the figure dnl_tr_lsb;
   - normal mode over +/-1.5 LSB about each trip point in LSB/8 steps (25 levels): the widths of
     the codes inside the staircase (measure.transition_dnl), the figure dnl_edge_lsb (design
     review DR-3: errors that follow the comparator's real decision), and how often the code
     falls as the input rises (reversals_lo, reversals_hi). Stage 1's digit is read at each
     level, and the run fails if it does not change inside the staircase.
The model's figures (dnl_model_lsb, match_lsb) come with the model and are not printed here.
"""

import sys

import adc_bench as adc
from adc_bench import PERIOD, levels_pwl
from measure import LSB_V, MeasureError, reversals, step_dnl, transition_dnl
from measure.wave import read_bits

VR = 0.6
SEARCH_STEP, SEARCH_SPAN, SEARCH_PERIOD = 0.25e-3, 20e-3, 200e-9


def search():
    """The differential input at which each stage-1 comparator first reads 'above'."""
    count = int(round(2 * SEARCH_SPAN / SEARCH_STEP)) + 1
    offsets = [-SEARCH_SPAN + k * SEARCH_STEP for k in range(count)]
    lines = adc.header("steps: stage-1 comparator trip points")
    lines += ["vdd vdd 0 {vdd}", "vrp vrefp 0 {vrefp}", "vrn vrefn 0 {vrefn}", "vcm vcm 0 {vcm}"]
    for name, nominal, ref in (("hi", VR / 4, "vrefp vrefn"), ("lo", -VR / 4, "vrefn vrefp")):
        levels = [nominal + offset for offset in offsets]
        # strobe rises at k*T + T/2 and the level changes at k*T + 2 ns, while the strobe is low
        lines += [f"vx_{name} lev_{name} 0 pwl({levels_pwl(levels, SEARCH_PERIOD, -2e-9)})",
                  f"ep_{name} inp_{name} vcm lev_{name} 0 0.5", f"en_{name} inn_{name} vcm 0 lev_{name} 0.5",
                  f"x_{name} inp_{name} inn_{name} {ref} s op_{name} on_{name} vdd 0 comparator"]
    lines += [f"vs s 0 pulse(0 {{vdd}} {SEARCH_PERIOD / 2:.4e} 0.2n 0.2n {SEARCH_PERIOD / 2 - 0.4e-9:.4e} {SEARCH_PERIOD:.4e})",
              ".options klu", f".tran 1n {count * SEARCH_PERIOD:.4e} 0 2n", ".control", "run",
              "linearize v(op_hi) v(op_lo)", "wrdata search.txt v(op_hi) v(op_lo)", ".endc", ".end"]
    adc.ngspice("search", "\n".join(lines) + "\n")
    times = [k * SEARCH_PERIOD + 0.95 * SEARCH_PERIOD for k in range(count)]
    rows = read_bits(adc.read_at("search", "search.txt"), times, adc.corner_vdd(), 2)
    trips = {}
    for column, (name, nominal) in enumerate((("hi", VR / 4), ("lo", -VR / 4))):
        above = [row[column] for row in rows]
        if above[0] or not above[-1]:
            raise MeasureError(f"the {name} comparator does not trip inside +/-{SEARCH_SPAN * 1e3:g} mV of its threshold: {above}")
        first, last = above.index(1), len(above) - 1 - above[::-1].index(0)
        trips[name] = nominal + (offsets[first] + offsets[last]) / 2
        print(f"{name} comparator: band {offsets[first] * 1e3:+.2f} .. {offsets[last] * 1e3:+.2f} mV about its threshold")
    return trips


def plans(trips):
    """{run name: [(differential level, TEST_EN, TEST_SEL), ...]}, one entry a counted conversion."""
    found = {}
    for name, sel, nominal in (("lo", 0, -VR / 4), ("hi", 1, VR / 4)):
        found[f"{name}_test"] = [(nominal + (j - 3.5) * LSB_V / 8, 1, sel) for j in range(8) for _ in range(2)]
        found[f"{name}_edge"] = [(trips[name] + (j - 12) * LSB_V / 8, 0, 0) for j in range(25)]
    return found


def deck(name, warm, plan):
    """The whole ADC converting the plan's levels after its warm-up (normal mode where the warm-up
    repeats the plan's first level)."""
    vdd = adc.corner_vdd()
    full = warm + plan
    # levels change 80 ns before each rise (CLK low); test controls 100 ns before (mid cycle)
    sources = adc.input_sources([p[0] for p in full], 80e-9) + [
               f"vten test_en 0 pwl({levels_pwl([p[1] * vdd for p in full], PERIOD, 100e-9)})",
               f"vtsel test_sel 0 pwl({levels_pwl([p[2] * vdd for p in full], PERIOD, 100e-9)})"]
    vectors = f"{adc.CODE_VECTORS} v(dsel) v(xadc.dh1) v(xadc.dl1)"
    lines = adc.adc_deck(f"steps: {name}", sources, len(full), vectors)
    lines += [".control", "run", f"linearize {vectors}", f"wrdata codes.txt {vectors}",
              "rusage time traniter tranpoints accept rejected", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def runs_of(levels):
    """{run name: (warm-up, counted part)} of every plan, each cut to the corner's run length."""
    runs = {}
    for name, plan in levels.items():
        for index, (warm, part) in enumerate(adc.split(plan)):
            if index == 0:
                warm = [(level, 0, 0) for level, _, _ in warm]
            runs[f"{name}{index}"] = (warm, part)
    return runs


def rows_of(name, runs):
    """Per counted conversion of the plan `name`, over its runs in order: its code bits, VALID,
    DSEL and stage 1's digit bits (DH, DL), as read at the code's time and at the digit's."""
    vdd, reads, digits = adc.corner_vdd(), [], []
    for run, (warm, part) in runs.items():
        if run.rstrip("0123456789") != name:
            continue
        first, count = len(warm), len(part)
        path = adc.read_at(run, "codes.txt")
        reads += read_bits(path, adc.code_times(first, count), vdd, 14)
        digits += read_bits(path, [(n + 1) * PERIOD + 20e-9 for n in range(first, first + count)], vdd, 14)
    return reads, digits


def code(row):
    return int("".join(map(str, row[:10])), 2)


def judge(name, trip, levels, runs):
    """dnl_tr and dnl_edge of one transition from its runs."""
    reads, _ = rows_of(f"{name}_test", runs)
    for index, row in enumerate(reads):
        if not row[10]:
            raise MeasureError(f"VALID is low for test-mode conversion {index} ({name} transition)")
    pairs = []
    for k in range(0, len(reads), 2):
        a, b = reads[k], reads[k + 1]
        if a[11] == b[11]:
            raise MeasureError(f"test mode gave DSEL = {a[11]} twice at one level ({name} transition)")
        pairs.append((code(a), code(b)) if a[11] == 0 else (code(b), code(a)))
    print(f"{name} test-mode pairs (B_d, B_d+1): {pairs}")
    inputs = [level for level, _, _ in levels[f"{name}_edge"]]
    reads, digits = rows_of(f"{name}_edge", runs)
    codes = [code(row) for row in reads]
    stage1 = [row[12] + row[13] - 1 for row in digits]
    print(f"{name} staircase codes: {' '.join(map(str, codes))}")
    print(f"{name} stage-1 digits: {' '.join(map(str, stage1))}")
    if len(set(stage1)) < 2:
        raise MeasureError(f"stage 1's digit stays {stage1[0]} over the {name} staircase: its transition lies outside it")
    widths = transition_dnl(inputs, codes, LSB_V)
    return {f"dnl_tr_{name}_lsb": step_dnl(pairs).dnl, f"dnl_edge_{name}_lsb": max(widths.values(), key=abs),
            f"reversals_{name}": reversals(codes), f"trip_{name}_mv": trip * 1e3}


def main():
    try:
        trips = search()
        adc.logic_image()
        levels = plans(trips)
        runs = runs_of(levels)
        adc.run_all({name: deck(name, warm, part) for name, (warm, part) in runs.items()})
        figures = {}
        for name in ("lo", "hi"):
            figures |= judge(name, trips[name], levels, runs)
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
