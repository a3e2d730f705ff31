"""Steps testbench: DNL at the two stage-1 transitions of the whole ADC"""

import sys

import adc_bench as adc
from adc_bench import PERIOD, levels_pwl
from measure import LSB_V, MeasureError, reversals, step_dnl, transition_dnl
from measure.wave import read_bits

VR = 0.6

# The staircase about each transition is centred on the trip of the converter itself, found in the
# same run: over the warm-up, stage 1's digit of each conversion moves the input by the next step
# of a binary search with redundancy (each step but the last two is smaller than the sum of those
# after it, so a wrong early decision is recovered). A comparator searched alone missed the
# converter's trip by more than 1.5 LSB at tt (notes/steps-edge-dnl.md).
SEARCH_STEPS = [10e-3, 6e-3, 3.5e-3, 2e-3, 1.2e-3, 0.7e-3, 0.4e-3]
SEARCH_WINDOW = (130e-9, 170e-9)   # after the strobe that decides, before the next sample starts
TRANSITIONS = (("lo", 0, -VR / 4, "xadc.dl1"), ("hi", 1, VR / 4, "xadc.dh1"))


def plans(edges):
    """{plan: [(level, TEST_EN, TEST_SEL), ...]}, one entry a counted conversion: the test plan,
    or with `edges` the two staircases. The test plan holds both transitions, 16 conversions each,
    so that they share one warm-up where the run's length allows; the levels of the edge plans are
    offsets from the trip found in the run."""
    found = {} if edges else {"test": []}
    for name, sel, nominal, _ in TRANSITIONS:
        if edges:
            found[f"{name}_edge"] = [((j - 12) * LSB_V / 8, 0, 0) for j in range(25)]
        else:
            found["test"] += [(nominal + (j - 3.5) * LSB_V / 8, 1, sel) for j in range(8) for _ in range(2)]
    return found


def search_sources(name, offsets):
    """VINP and VINN at the searched trip plus the plan's offsets. The trip node holds the
    search's level on 1 nF; each window moves it by one step, down where stage 1 read 'above'."""
    vcm, vdd = float(adc.env("VCM")), adc.corner_vdd()
    _, _, nominal, digit = next(t for t in TRANSITIONS if t[0] == name)
    start, stop = SEARCH_WINDOW
    points = [(0.0, 0.0)]
    for n, step in enumerate(SEARCH_STEPS, start=adc.WARMUP - len(SEARCH_STEPS)):
        amps = step * 1e-9 / (stop - start)
        points += [(n * PERIOD + start, 0.0), (n * PERIOD + start + 1e-9, amps),
                   (n * PERIOD + stop, amps), (n * PERIOD + stop + 1e-9, 0.0)]
    return [f"vofs offset 0 pwl({levels_pwl(offsets, PERIOD, 80e-9)})",
            f"vsearch search 0 pwl({adc.pwl(points)})",
            f"ctrip trip 0 1n ic={nominal:.6e}",
            f"btrip 0 trip i = -v(search) * tanh(20 * (v({digit}) - {vdd / 2:.4f}))",
            f"bvinp vinp_src 0 v = {vcm:.6e} + (v(trip) + v(offset)) / 2",
            f"bvinn vinn_src 0 v = {vcm:.6e} - (v(trip) + v(offset)) / 2"]


def deck(name, warm, plan):
    """The whole ADC converting the plan's levels after its warm-up."""
    vdd = adc.corner_vdd()
    full = warm + plan
    levels = [p[0] for p in full]

    # levels change 80 ns before each rise (CLK low); test controls 100 ns before (mid cycle)
    if "_edge" in name:
        sources = search_sources(name.split("_")[0], levels)
    else:
        sources = adc.input_sources(levels, 80e-9)
    sources += [f"vten test_en 0 pwl({levels_pwl([p[1] * vdd for p in full], PERIOD, 100e-9)})",
                f"vtsel test_sel 0 pwl({levels_pwl([p[2] * vdd for p in full], PERIOD, 100e-9)})"]
    vectors = f"{adc.CODE_VECTORS} v(dsel) v(xadc.dh1) v(xadc.dl1)"
    saves = vectors + (" v(trip)" if "_edge" in name else "")
    lines = adc.adc_deck(f"steps: {name}", sources, len(full), saves)
    lines += [".control", "run"] + adc.clock_edge_measures() + [f"linearize {saves}", f"wrdata codes.txt {vectors}"]
    if "_edge" in name:
        lines += [f"meas tran trip_v find v(trip) at={len(warm) * PERIOD:.6e}",
                  "echo \"trip_v = $&trip_v\" > trip.txt"]
    lines += ["rusage time traniter tranpoints accept rejected", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def runs_of(levels):
    """{run name: (warm-up, counted part)} of every plan, each cut to the corner's run length.
    An edge run searches the trip over its warm-up, at offset 0."""
    runs = {}
    for name, plan in levels.items():
        for index, (warm, part) in enumerate(adc.split(plan)):
            if "_edge" in name:
                warm = [(0.0, 0, 0)] * len(warm)
            elif index == 0:
                warm = [(level, 0, 0) for level, _, _ in warm]
            runs[f"{name}{index}"] = (warm, part)
    return runs


def trips_of(name, runs):
    """The trip each edge run of the transition found, in volts."""
    found = []
    for run in runs:
        if run.rstrip("0123456789") == f"{name}_edge":
            text = adc.read_at(run, "trip.txt").read_text().split()
            if len(text) != 3 or text[0] != "trip_v":
                raise MeasureError(f"{run}: no trip in trip.txt: {' '.join(text)}")
            found.append(float(text[2]))
    return found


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


def test_mode(name, runs):
    """dnl_tr of one transition from its test-mode pairs."""
    index = next(k for k, transition in enumerate(TRANSITIONS) if transition[0] == name)
    reads, _ = rows_of("test", runs)
    reads = reads[16 * index:16 * (index + 1)]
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
    return step_dnl(pairs).dnl


def edge(name, levels, runs):
    """dnl_edge of one transition from its normal-mode staircase about the trip its runs found."""
    trips = trips_of(name, runs)
    print(f"{name} trip found by each run: {' '.join(f'{t * 1e3:+.3f}' for t in trips)} mV")
    if max(trips) - min(trips) > LSB_V / 16:
        raise MeasureError(f"the {name} runs found trips {max(trips) - min(trips):.2e} V apart, more than LSB/16")

    inputs = [level for level, _, _ in levels[f"{name}_edge"]]
    reads, digits = rows_of(f"{name}_edge", runs)
    codes = [code(row) for row in reads]
    stage1 = [row[12] + row[13] - 1 for row in digits]
    print(f"{name} staircase codes: {' '.join(map(str, codes))}")
    print(f"{name} stage-1 digits: {' '.join(map(str, stage1))}")
    if len(set(stage1)) < 2:
        raise MeasureError(f"stage 1's digit stays {stage1[0]} over the {name} staircase: its transition lies outside it")
    widths = transition_dnl(inputs, codes, LSB_V)
    return {f"dnl_edge_{name}_lsb": max(widths.values(), key=abs), f"reversals_{name}": reversals(codes),
            f"trip_{name}_mv": trips[0] * 1e3}


def main():
    """Test mode at both transitions (the steps testbench); with --edges, the normal-mode
    staircases about them instead (make edges)."""
    edges = "--edges" in sys.argv[1:]
    try:
        adc.logic_image()
        levels = plans(edges)
        runs = runs_of(levels)
        logs = adc.run_all({name: (deck(name, warm, part), len(warm) + len(part)) for name, (warm, part) in runs.items()})
        figures = adc.clock_edges(logs.values())
        if edges:
            for name in ("lo", "hi"):
                figures |= edge(name, levels, runs)
            figures["dnl_edge_lsb"] = max(abs(figures["dnl_edge_lo_lsb"]), abs(figures["dnl_edge_hi_lsb"]))
        else:
            for name in ("lo", "hi"):
                figures[f"dnl_tr_{name}_lsb"] = test_mode(name, runs)
            figures["dnl_tr_lsb"] = max(abs(figures["dnl_tr_lo_lsb"]), abs(figures["dnl_tr_hi_lsb"]))
    except MeasureError as error:
        print(f"Error: steps: {error}")
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
