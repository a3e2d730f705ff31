"""Whole-ADC runs for the sine, steps and edges testbenches"""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402

PERIOD = 200e-9
LATENCY = 6          # the code of conversion k is on D from the CLK rise that ends conversion k + 6
WARMUP = 8           # conversions from power-up before the first one that counts
READ_AFTER = 30e-9   # D is read this long after its CLK rise (the logic's outputs switch in 0.1 ns)

# Minutes of ngspice CPU time a simulated us of the whole ADC at each corner, after the set-up,
# from whole-ADC runs of the sine, steps and overrange records (README, Simulation time). A run is
# cut to at most RUN_MINUTES at its corner's rate, so that none nears the 35-minute budget of a
# run; slower corners get shorter runs.
RATE = {"tt": 2.3, "ss_cold": 2.8, "ff_hot": 2.1}
RUN_MINUTES = 30
SETUP_MINUTES = 1.5       # reading the netlist and the first 0.2 us of power-up

# reltol 2e-3 keeps the stage-1 residue within 0.1 mV of a run at 5e-4 at every corner once the
# loops have settled, gave the sine's codes of 1e-3, and takes 37 % fewer Newton iterations
# (notes/sim-clkgen.md).
# KLU and a 2 ns step cap as before; xtrtol restores the truncation test that the XSPICE logic
# would otherwise tighten sevenfold.
OPTIONS = ".options method=gear klu xtrtol=7 reltol=2e-3"

# Board around the IP: the driver requirements of doc/design.md, each at its worst allowed value.
SOURCE_OHMS = 200        # input source resistance, each side
REFERENCE_OHMS = 10      # output resistance of VREFP, VREFN and VCM
DECOUPLING = 100e-9      # at each reference pin
BIAS_OHMS = 10e6         # output resistance of the 20 uA bias source
BIAS_FARADS = 2e-12      # at the IBIAS pin
# Clock: the buffer's output through 1.55 kohm into 200 fF of routing at the CLK pin, which gives
# 10-90 % edges of at most 1 ns at every corner (each run prints the edges it made at the pin).
CLOCK_OHMS = 1.55e3
CLOCK_FARADS = 200e-15

CODE_VECTORS = "v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(valid)"
POOL = ROOT / "tools/bin/ngspice"


def env(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise MeasureError(f"SIGNOFF_{name} is not set; signoff runs this bench")
    return value


def folder():
    return Path(env("DIR"))


def corner_vdd():
    return float(env("VDD"))


def header(title):
    return [f"* {title}", f'.include "{env("HEADER")}"', f'.include "{env("NETLIST")}"']


def logic_image():
    """The logic's compiled image, linked into the run folder under a lower-case name (ngspice
    lowers the case of a path in sim_args)."""
    image = ROOT / "build/rtl/adc_logic.vvp"
    if not image.exists():
        raise MeasureError(f"{image} is missing: run make rtl first")
    link = folder() / "adc_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    text = (ROOT / "netlist/adc.spice").read_text().replace("$ROOT/build/rtl/adc_logic.vvp", "../adc_logic.vvp")
    (folder() / "adc_top.spice").write_text(text)


def adc_deck(title, sources, conversions, saves):
    """The whole ADC powering up, with the bench's input and control sources, for `conversions`
    clock periods and then until the last one's code is on D.

    Every node starts at 0 V and the supply ramps up in 20 ns (`uic`): the whole ADC has no
    reliable operating point (notes/sim-powerup.md). The logic is held in reset for the first
    100 ns; the bias and CMFB loops settle in the WARMUP conversions (the sine's codes were the
    same after 8 and after 12, notes/sim-clkgen.md)."""
    stop = (conversions - 1 + LATENCY) * PERIOD + READ_AFTER + 20e-9
    lines = header(title) + ['.include "../adc_top.spice"', "vdd vdd 0 pwl(0 0 20n {vdd})"]
    lines += board() + ["vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})"]
    lines += sources
    lines += ["xadc vinp vinn clk ibias vrefp vrefn vcm rst_n test_en test_sel",
              "+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dsel valid vdd 0 adc"]
    lines += [OPTIONS, f".save {saves} v(clk)", f".tran 10n {stop:.6e} 0 2n uic"]
    return lines


def clock_edge_measures():
    """Control lines that print the 10-90 % rise and fall of CLK at the pin, at its third edges;
    they go straight after `run`, while the transient's own vectors are the current plot."""
    low, high = 0.1 * corner_vdd(), 0.9 * corner_vdd()
    return [f"meas tran clk_rise trig v(clk) val={low:.4f} rise=3 targ v(clk) val={high:.4f} rise=3",
            f"meas tran clk_fall trig v(clk) val={high:.4f} fall=3 targ v(clk) val={low:.4f} fall=3"]


def clock_edges(logs):
    """The slowest 10-90 % rise and fall of CLK at the pin over the runs' logs, in ns."""
    edges = {}
    for name in ("clk_rise", "clk_fall"):
        found = [re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M) for log in logs]
        if not all(found):
            raise MeasureError(f"a run's log has no {name} measure")
        edges[f"{name}_ns"] = max(float(match[1]) for match in found) * 1e9
    return edges


def board():
    """The board around the IP at the driver requirements of doc/design.md: references and bias
    with their output impedance and decoupling, the clock from a CMOS buffer of kit devices on a
    supply of its own (outside the IP's power) with 1 ns edges at the pin, and the input's source
    resistance. The input sources drive vinp_src and vinn_src."""
    lines = [f"* references: {REFERENCE_OHMS:g} ohm each, {DECOUPLING * 1e9:g} nF at the pin, charged from t = 0"]
    for name, level in (("vrefp", "{vrefp}"), ("vrefn", "{vrefn}"), ("vcm", "{vcm}")):
        lines += [f"v_{name} {name}_src 0 {level}", f"r_{name} {name}_src {name} {REFERENCE_OHMS:g}",
                  f"c_{name} {name} 0 {DECOUPLING:g} ic={level}"]
    lines += ["* bias: 20 uA with the bench mirror's output resistance and the pin's capacitance",
              "vbias_sup vb_sup 0 {vdd}", "ib vb_sup ibias 20u", f"rib vb_sup ibias {BIAS_OHMS:g}",
              f"cib ibias 0 {BIAS_FARADS:g}"]
    lines += ["* clock: two inverters of kit devices, then the series resistor and the routing at the pin",
              "vclk_sup clk_sup 0 {vdd}", "vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {100n-1n} 200n)",
              "xclk1 clk_src clk_mid clk_sup board_inverter w=1",
              "xclk2 clk_mid clk_drv clk_sup board_inverter w=4",
              f"r_clk clk_drv clk {CLOCK_OHMS:g}", f"c_clk clk 0 {CLOCK_FARADS:g}"]
    lines += ["* input: the driver's source resistance on each side",
              f"r_vinp vinp_src vinp {SOURCE_OHMS:g}", f"r_vinn vinn_src vinn {SOURCE_OHMS:g}"]
    lines += [f'.include "{ROOT}/benches/board.spice"']
    return lines


def rate():
    """Minutes of ngspice a simulated us at this corner."""
    return RATE[env("CORNER")]


def run_count():
    """Counted conversions a run at most at this corner: RUN_MINUTES less the set-up, over the
    periods of each conversion, less the warm-up and the pipeline's latency."""
    periods = (RUN_MINUTES - SETUP_MINUTES) / (rate() * PERIOD * 1e6)
    return int(periods) - WARMUP - LATENCY


def minutes(conversions):
    """Expected ngspice minutes of a run of `conversions` clock periods, for the pool's order."""
    return SETUP_MINUTES + (conversions - 1 + LATENCY) * PERIOD * 1e6 * rate()


def split(plan, runs=None):
    """The plan cut into `runs` runs of nearly equal length, by default as few as hold at most
    run_count() entries each, each as (warm-up, counted): the warm-up is the WARMUP entries that
    precede the run in the plan, or its first entry repeated where the plan starts, so a run
    converts the same input before its counted part as one continuous run would."""
    runs = runs or -(-len(plan) // run_count())
    parts, size = [], -(-len(plan) // runs)
    for first in range(0, len(plan), size):
        before = plan[max(0, first - WARMUP):first]
        warm = [plan[0]] * (WARMUP - len(before)) + before
        parts.append((warm, plan[first:first + size]))
    return parts


def ngspice(name, text, conversions):
    """Runs one deck in its own folder (one ngspice thread) through the machine's pool of runs
    and returns its log; any error raises."""
    run_folder = folder() / name
    run_folder.mkdir(exist_ok=True)
    (run_folder / f"{name}.sp").write_text(text)
    log = run_folder / f"{name}.log"
    estimate = minutes(conversions)
    label = f"{folder().parent.name} {folder().name} {name}"
    environment = os.environ | {"MEGARON_RUN": f"{label},{estimate:.2f}"}
    print(f"{name}: {conversions} conversions, about {estimate:.0f} minutes of ngspice", flush=True)
    started = time.time()
    with open(log, "w") as stream:
        returncode = subprocess.run([str(POOL), "-b", f"{name}.sp"], cwd=run_folder, stdout=stream,
                                    stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    bad = [line for line in text.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted", line)]
    if returncode or bad:
        raise MeasureError(f"ngspice failed on {name}: {(bad or ['exit code %d' % returncode])[0]}")
    print(f"{name}: done {time.time() - started:.0f} s after it was queued", flush=True)
    return text


def run_all(decks):
    """Runs {name: (deck text, conversions)} side by side, one ngspice thread each, through the
    machine's pool of runs."""
    names = list(decks)
    with ThreadPoolExecutor(len(names)) as pool:
        futures = {name: pool.submit(ngspice, name, *decks[name]) for name in names}
    errors = [future.exception() for future in futures.values() if future.exception()]
    if errors:
        raise errors[0]
    return {name: future.result() for name, future in futures.items()}


def read_at(name, kind):
    """Path of a run's data file."""
    return folder() / name / kind


def code_times(first, count):
    """Times at which the codes of conversions first .. first + count - 1 are read."""
    return [(k + LATENCY) * PERIOD + READ_AFTER for k in range(first, first + count)]


def pwl(points):
    return " ".join(f"{time:.6e} {value:.7e}" for time, value in points)


def input_sources(levels, lead):
    """VINP and VINN holding the differential levels[k] about VCM from k*T - lead, each side a
    source of its own (with E sources at the input the whole ADC ran tenfold slower,
    notes/sim-input-sources.md)."""
    vcm = float(env("VCM"))
    return [f"vinp vinp_src 0 pwl({levels_pwl([vcm + level / 2 for level in levels], PERIOD, lead)})",
            f"vinn vinn_src 0 pwl({levels_pwl([vcm - level / 2 for level in levels], PERIOD, lead)})"]


def levels_pwl(levels, period, lead):
    """Holds levels[k] from k*period - lead to the next change, with 1 ns ramps."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        edge = k * period - lead
        points += [(edge, levels[k - 1]), (edge + 1e-9, levels[k])]
    return pwl(points)
