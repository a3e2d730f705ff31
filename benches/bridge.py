"""Logic bridge testbench: adc_logic behind the top's bridges, clocked on slow edges"""

import os
import re
import subprocess
import sys

import adc_bench as adc
from measure import MeasureError

# The logic alone has no timing of its own beyond the bridges' 10 ps and the outputs' 100 ps, so
# it is clocked ten times faster than in the ADC, which keeps the 2 ps steps of a run few.
PERIOD = 20e-9
RISES = 16           # CLK rises after the reset, enough for VALID (7th) and nine codes after it
EDGE = 1.25e-9       # 0 to VDD ramp: 1 ns from 10 to 90 %, the slowest edge the board may give
INSTANT = 1e-12      # the reference run's edges: no time point can fall inside one
STEP = 2e-12         # time-step cap, so that points land within a few mV of VDD/2 on each ramp
RESET = 5e-9         # RST_N rises here, before the first CLK rise at PERIOD / 2
READ_AFTER = PERIOD / 4
NEAR_MV = 10         # a CLK point this close to VDD/2 is one the old bridge called unknown
OUTPUTS = ["d9", "d8", "d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "valid"]
# The digits held still except the flash's lowest bit, which toggles at each CLK fall, so that D0
# changes every conversion and a conversion that slips shows in the codes. Levels in VDD.
HELD = {"test_en": 0, "test_sel": 0, "t2": 0, "t1": 1,
        "dh8": 1, "dh7": 0, "dh6": 1, "dh5": 0, "dh4": 1, "dh3": 0, "dh2": 1, "dh1": 0,
        "dl8": 1, "dl7": 1, "dl6": 0, "dl5": 1, "dl4": 1, "dl3": 0, "dl2": 1, "dl1": 1}


def statements(text):
    """The netlist's statements, continuation lines joined, comments dropped."""
    joined = []
    for line in text.split("\n"):
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            joined.append(line.strip())
    return joined


def logic_lines():
    """The top's bridge and logic instances and their models, as the whole ADC has them."""
    adc.logic_image()
    top = statements((adc.folder() / "adc_top.spice").read_text())
    wanted = [line for line in top
              if line.split()[0].lower() in ("abr", "alogic", "abo")
              or re.match(r"\.model\s+(bridge_in|bridge_out|logic)\s", line, re.I)]
    if len(wanted) != 6:
        raise MeasureError(f"netlist/adc.spice gave {len(wanted)} of the 6 bridge and logic lines")
    return wanted


def deck(edge):
    clk = f"vclk clk 0 pulse(0 {{vdd}} {PERIOD / 2 - edge / 2:.6e} {edge:.3e} {edge:.3e} {PERIOD / 2 - edge:.6e} {PERIOD:.6e})"
    held = [f"v_{name} {name} 0 {level * adc.corner_vdd():.4f}" for name, level in HELD.items()]
    stop = (RISES + 0.5) * PERIOD
    lines = [f"* bridge: adc_logic behind the top's bridges, CLK edges of {edge * 1e12:g} ps",
             f".param vdd={adc.corner_vdd():.4f}"] + logic_lines() + [
             f"vrst rst_n 0 pwl(0 0 {RESET:.3e} 0 {RESET + 1e-12:.6e} {{vdd}})", clk,
             f"vt0 t0 0 pulse(0 {{vdd}} {PERIOD:.6e} 1p 1p {PERIOD:.6e} {2 * PERIOD:.6e})"] + held + [
             f".save v(clk) {' '.join(f'v({name})' for name in OUTPUTS)}",
             f".tran {STEP:.1e} {stop:.6e} 0 {STEP:.1e}", ".control", "run"]
    # each output at each read time, and the count of CLK points near VDD/2
    for rise in range(1, RISES + 1):
        lines += [f"meas tran {name}_{rise} find v({name}) at={rise * PERIOD + READ_AFTER:.6e}" for name in OUTPUTS]
    lines += [f"let near = abs(v(clk) - {adc.corner_vdd() / 2:.4f}) lt {NEAR_MV * 1e-3:g}",
              "let near_count = mean(near) * length(near)", "print near_count", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(name, edge):
    """One run in its own folder through the machine's pool; its outputs at each CLK rise and the
    count of CLK points near VDD/2."""
    folder = adc.folder() / name
    folder.mkdir(exist_ok=True)
    (folder / f"{name}.sp").write_text(deck(edge))
    log = folder / f"{name}.log"
    environment = os.environ | {"MEGARON_RUN": f"bridge {adc.env('CORNER')}_{name},0.1"}
    with open(log, "w") as stream:
        code = subprocess.run([str(adc.POOL), "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                              stderr=subprocess.STDOUT, env=environment).returncode
    text = log.read_text(errors="replace")
    if code or re.search(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small", text, re.M):
        raise MeasureError(f"ngspice failed on {name} (exit code {code}); see {log}")
    values = {key.lower(): float(value) for key, value in
              re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    vdd, rows = adc.corner_vdd(), []
    for rise in range(1, RISES + 1):             # rise k is at (k - 1/2) T, read T/4 after it
        row = []
        for output in OUTPUTS:
            volt = values.get(f"{output}_{rise}")
            if volt is None:
                raise MeasureError(f"{output} at rise {rise} is missing from {log}")
            if 0.1 * vdd < volt < 0.9 * vdd:
                raise MeasureError(f"{output} is at {volt:.3g} V after rise {rise}, between the levels")
            row.append(int(volt > vdd / 2))
        rows.append(row)
    if "near_count" not in values:
        raise MeasureError(f"near_count is missing from {log}")
    return rows, round(values["near_count"])


def first_valid(rows):
    return next((k + 1 for k, row in enumerate(rows) if row[-1]), 0)


def code(row):
    return int("".join(map(str, row[:-1])), 2) if row[-1] else "-"


def main():
    try:
        slow, near = run("slow", EDGE)
        fast, near_fast = run("instant", INSTANT)
        if near == 0:
            raise MeasureError(f"no time point of the slow run fell within {NEAR_MV} mV of VDD/2 on CLK")
    except MeasureError as error:
        print(f"Error: bridge: {error}")
        return 1
    print("rise:    " + " ".join(f"{k:>4}" for k in range(1, RISES + 1)))
    print("instant: " + " ".join(f"{code(row):>4}" for row in fast))
    print("1 ns:    " + " ".join(f"{code(row):>4}" for row in slow))
    print(f"clk_points_near_mid = {near}")
    print(f"clk_points_near_mid_instant = {near_fast}")
    print(f"valid_rise_instant = {first_valid(fast)}")
    print(f"valid_rise = {first_valid(slow)}")
    print(f"code_slips = {sum(a != b for a, b in zip(slow, fast))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
