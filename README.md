# megaron-pipe

A 10-bit, 5 MS/s fully differential pipelined ADC hard IP in SKY130 (nfet_01v8, pfet_01v8,
cap_mim_m3_1; 1.62 to 1.98 V, -20 to 85 C) for pixel read-out, where a missing code shows as
banding in dark frames. Eight 1.5-bit stages with commutated feedback-capacitor switching
(CFCS: the stage digit chooses which of two equal capacitors feeds back, which halves, rather
than removes, the first-order DNL that a capacitor mismatch causes at the stage transitions) and a 2-bit flash; full scale 1.2 Vpp differential.

```
 VINP/VINN ─►[stage1]─res─►[stage2]─res─►[stage_lsb x6: stages 3..8]─res─►[flash2]
   2x0.5 pF    │ DH DL    2x0.25 pF │       2x0.125 pF      │ DH DL          │ T2..T0
   per side    ▼          per side  ▼       per side        ▼                ▼
            ┌──────────── adc_logic (SystemVerilog): align, correct, test mode ──► D[9:0]
  CLK 5 MHz─►[clkgen]─► P1 P1E S1 P2 P2E S2 (+ complements) to every stage
  IBIAS 20 uA─►[bias]─► VBN VBNC VBP VBPC VCMX to every OTA
  VREFP VREFN VCM: from the board (VCM = VDD/2, VREFP/N = VCM +/- 0.3 V)
```

Each stage has a pfet-input folded-cascode OTA with switched-capacitor CMFB (input common mode
VCMX = 0.2 V), whose sensing stops on the early amplify phase, before the next stage's strobe,
two StrongARM comparators with buffered SR latches that start each decision at "below", and
CMOS decode gated by the amplify phase that breaks one switch path before it makes the next. Stage 1 samples the moving input through bootstrapped transmission gates, and every
switch inside an amplify loop is bootstrapped too. Stages 2 to 8 sample a level that the stage
before holds, through plain transmission gates sized to settle it, and every OTA's outputs are
reset to VCM by plain gates. Stage 1 latches the test-mode force at its strobe. Stage 1 is drawn
(`layout/stage1.py`, below); the other blocks are schematics with estimated wire loads.

The board must meet the requirements in doc/design.md (Board requirements): at most 200 ohm of
source resistance on each input, a CMOS clock with edges of at most 1 ns, references with at
most 10 ohm and 100 nF of decoupling, and the 20 uA bias with at least 10 Mohm. The whole-ADC
testbenches build exactly that board.

## Results

Status of the locked rows of the specification. "CI" figures come from `.ci/run` on a clean
clone of commit a03b382 with an empty HOME and only the distribution's python3 on PATH: 2,356 s
(39 minutes) on 8 cores and 279 core-minutes of ngspice, ending SIGNOFF OPEN for the whole-ADC
configuration (everything that failed is on the pending list) and SIGNOFF OPEN for
signoff/stage1.toml (residue_gain, on the pending list). An earlier run on a clean clone of
b0db59d gave every figure below the same, in about 1,930 s and 227 core-minutes, but failed its
planted-fault check on the bridge fault, which named a stretch row that signoff does not judge
alone; a03b382 catches that fault with the bridge's own test (tests/test_bridge.py). A later run
on a clean clone of 3d44438, where the pool counts a planted fault's run once, gave the same
verdicts and figures in 2,243 s and 265 core-minutes (142 runs), and so did a run of 3660b51
(a log path in the bridge testbench's error messages) in 2,347 s and 278 core-minutes. Every
figure of the whole ADC and of the block testbenches is from the schematic. The specification
binds transition_dnl, settling, pm_amplify and pm_cmfb on the extracted stage 1, which is drawn
and signed off on its own but is not yet in the whole ADC, so settling, pm_amplify and pm_cmfb
read "met on the schematic; extracted: pending", and transition_dnl, which the extraction
fails, reads "fails with the extraction".

| row | limit | figure (tt / ss_cold / ff_hot) | run | status |
|---|---|---|---|---|
| pm_amplify: amplify-loop phase margin, lowest stage type | >= 60 deg | 82.4 / 84.6 / 82.1 deg | CI | met on the schematic; extracted: pending |
| pm_cmfb: CMFB-loop phase margin, lowest | >= 45 deg | 85.9 / 74.1 / 87.4 deg | CI | met on the schematic; extracted: pending |
| noise: input-referred, .noise estimate at 85 C, the stage cells with their switches | <= 350 uV | 243 / 236 / 256 uV | CI | met (an estimate) |
| settling: stage-1 residue at end of amplify, ss_cold, -20 and 85 C | <= 0.25 LSB | 0.0103 LSB at -20 C, 0.0041 LSB at 85 C | CI | met on the schematic; extracted: pending |
| startup: output CM error of each stage type 10 cycles from power-up, outputs from 0 V and VDD | <= 20 mV | 11.8 / 9.2 / 15.2 mV | CI | met |
| sine_fit: 64-sample coherent sine against its fit, CLK edges of 0.94 / 0.99 / 0.92 ns at the pin | <= 2 LSB | 0.69 / 0.76 / 0.58 LSB | CI | met |
| enob, tt | >= 8.5 bits | 9.75 bits (ss_cold 9.54, ff_hot 9.97) | CI | met |
| power at tt, converting the sine | <= 4 mW | 1.99 mW | CI | met |
| transition_dnl: test-mode DNL at the stage-1 transitions | <= 0.5 LSB | 0.25 / 0.375 / 0.25 LSB (on the 1/8 LSB grid) | CI | met on the schematic; fails with the extraction, at ss_cold (4.5 LSB, steps in a scratch copy with the extracted stage 1) and at ff_hot (no run of ours yet; signoff/pending, stage1-in-adc) |
| dnl_max, missing_codes, model_match, sndr (model) | | the model is not built yet | model | pending |
| logic bench, reset test, flow | | not built yet | logic, flow | pending |

The sine and steps testbenches drive CLK from the board's two inverters through 1.55 kohm into
200 fF at the pin, so its 10-90 % edges are just under the 1 ns that the board may give (the
rise and fall above are the slowest that the runs printed; falls 0.82 / 0.80 / 0.85 ns). On
the top before its logic bridges lost their unknown band, such edges could clock adc_logic
twice (notes/logic-bridge-band.md).

The project's own rows (goals, held at every corner where they run):

| row | goal | figure (tt / ss_cold / ff_hot) | run | status |
|---|---|---|---|---|
| overrange_wrap: overrange codes on the wrong side of mid-scale (converted in the sine's runs) | 0 | 0 / 0 / 0 (every code at its rail) | CI | met |
| output_cm: output CM of every stage type where the early amplify phase falls (the next stage's sample) | <= 20 mV | 9.9 / 6.9 / 13.4 mV | CI | met |
| tail_current (loop run), from a copy of the tail device | >= 120 uA | 164 / 162 / 166 uA | CI | met |
| offset_dh, offset_dl: stage-1 comparator threshold sigma, 30 draws | <= 10 mV | DH 7.17 / 7.87 / 9.24, DL 7.69 / 7.99 / 9.89 mV | CI | met |
| flash_t0 to flash_t2: mean +/- 3 sigma of the flash thresholds, 30 draws; flash_worst | within +/-30 mV | extremes T0 -24.5 (ss_cold), T1 12.5 (ff_hot), T2 -25.2 mV (tt); worst draw 20.4 / 23.1 / 18.6 mV | CI | met |
| comparator_start, comparator_decision: start state and decision for 1 mV (architecture section 1 and 5) | 1, <= 2 ns | 1 / 1 / 1; 0.72 / 1.34 / 0.50 ns | CI | met |
| comparator_history: stage-1 threshold after an "above" minus after a "below", through 200 ohm | <= 0.5 mV | 0.09 / 0.05 / 0.14 mV | CI | met |
| flash_common_mode: flash threshold error at VCM +/- 20 mV, no mismatch | <= 30 mV | 24.0 / 46.8 / 11.0 mV | CI | pending at ss_cold (notes/flash-common-mode.md) |
| flash_worst_cm: worst of 30 draws at VCM +/- 20 mV | <= 30 mV | 32.6 / 60.4 / 22.1 mV | CI | pending at tt and ss_cold |
| logic_clock_edges, logic_valid_rise: the top's bridges and adc_logic alone on 1 ns CLK edges with 2 ps steps, against instant edges (16 CLK rises after the reset) | 0 slips; VALID at the 7th rise | 0 / 0 / 0; 7 / 7 / 7 | CI | met; with the bridges' old 20 mV unknown band, 16 slips and VALID at the 4th rise at tt (sim, notes/logic-bridge-band.md) |
| clock_nonoverlap, clock_early_fall, clock_strobe_delay, clock_strobe_to_phase | >= 2.5, 1, 0.5, 3 ns | lowest 3.32, 1.41, 0.67, 4.08 ns (all at ff_hot) | CI | met |
| ota_gain_s1_015, ota_gain_s1_035, ota_gain_s2_015, ota_gain_lsb_015 | >= 72, 61, 66, 60 dB | lowest 74.2 (ff_hot), 68.2 (ss_cold), 74.2, 74.2 dB (ff_hot) | CI | met |
| edge_dnl: normal-mode staircase DNL about stage 1's trip in the converter (design review DR-3) | <= 0.5 LSB | 0.125 / 0.375 / 0.25 LSB | `make edges` on the work tree of e19a50f (doc/edges.md) | met; not run in CI |

Stage 1's layout, from `signoff run signoff/stage1.toml` in the same CI run (compact floorplan, extracted):

| item | figure (tt / ss_cold / ff_hot) | limit | status |
|---|---|---|---|
| drc (KLayout deck and Magic), lvs | 0 errors; match | zero errors, a match | met |
| comparator_threshold: larger systematic error of DH and DL | 14.0 / 10.0 / 7.9 mV (on the board) | <= 30 mV | met |
| summing_charge: digit-dependent charge onto the summing nodes, P minus N (design review DR-12) | 0 / 0 / 0 aC | <= 50 aC | met |
| residue_gain: error of the d = 0 residue step for a 0.2 V input step | 0.271 / 0.303 / 0.307 mV (on the board) | <= 0.3 mV | pending at ss_cold and ff_hot (notes/layout-benches-board.md) |
| area | 380,947 um2 (1,632 x 233 um) | | |

The threshold ramp now covers 30 mV about the schematic's threshold, and a threshold of the
extraction is read to one 1 mV step (notes/layout-threshold-window.md). The wiring on each
summing node, own bottom plates excluded, is 64.6 fF on xp and 80.0 fF on xn, printed by
`python3 layout/summing.py` on the extraction of the same CI run (CI does not print it).

The capacitor array, the summing-node switches and the OTA form one block joined only by the
summing nodes, which cut their wiring from about 200 fF to 65 and 80 fF. With this extraction in
a scratch copy of the whole-ADC configuration, `settle` met its row (0.123 and 0.204 LSB at
ss_cold, -20 and 85 C), but `steps` at ss_cold gave a transition DNL of 4.5 LSB, and the
extracted stage 1 fails that row at ff_hot too (no run of ours yet). The digit arrives late: the
muxes from the comparators to the decode were sized for the schematic's 10 fF and now drive 155
to 250 fF of wiring (notes/layout-stage1.md), and the drawn comparator decides more slowly than
its schematic (no run of ours measures how much). The whole-ADC rows therefore still simulate
stage 1's schematic until the digit path is repaired.

![stage 1 layout](doc/stage1_layout.png)

Block figures (tt / ss_cold / ff_hot):

| block | figure | value | budget | run |
|---|---|---|---|---|
| ota (stage 1) | DC gain at +/-0.15 V per side | 74.9 / 75.0 / 74.2 dB | >= 72 dB | CI |
| ota (stage 1) | DC gain at +/-0.35 V per side | 71.5 / 68.2 / 72.1 dB | >= 61 dB | CI |
| comparator | threshold error at +/-VR/4, magnitude | 7.9 / 7.9 / 1.4 mV | redundancy +/-150 mV | CI |
| comparator | decision for 1 mV | 0.72 / 1.34 / 0.50 ns | <= 2 ns | CI |
| stage | overlap of conflicting switch controls at a late digit (DR-14) | 0 / 0 / 0 ns | 0 | sim |
| clkgen | non-overlap / PxE to Px / PxE to Sx / Sx to Py, ss_cold | 5.9, 2.5, 1.25, 7.2 ns | 2.5, 1, 0.5, 3 ns | CI |
| switches | stage-1 sampling path (both TGs and the summing switch on Ca + Cb), Ron*C | 0.22 / 0.27 / 0.23 ns | <= 0.3 ns | sim |
| switches | the same at ss, 1.62 V, 85 C (`make switches` only) | 0.37 ns | <= 0.3 ns: open (doc/design_review.rst, DR-1) | make switches |

The crossed corners (ss at 1.98 V, ff at 1.62 V, sf and fs at 1.62 V and -20 C, the passives
against the devices) are in doc/crossings.md, from `make crossings`. It was last run before the
wire-load estimates (the page names its runs). The review repairs changed the OTA's CMFB, the
comparators and the block testbenches, and `make crossings` was not run again for them, so that
page does not show the changed cells. Its misses (the output CM above, the stage-1 OTA gain and the flash thresholds at ff,
1.62 V, 85 C) are on `signoff/pending`.

## Commands

    make sim     # the whole ADC, transistors and logic, converting the 64-sample sine at tt
    make test    # pytest, then `signoff run` on each configuration in signoff/ (what CI runs)

Either command first makes the Python environment in build/venv (numpy, gdstk, pytest) from the
python3 on PATH; Debian's python3 needs its python3-venv package for that. Also:
`make layout` (stage 1's GDS in build/gds, with Magic's device cells), `make edges` (the
normal-mode staircases about the stage-1 transitions at the three corners, written to
doc/edges.md; not run in CI), `make crossings` (every block testbench at the crossed corners,
written to doc/crossings.md; not run in CI), `make sizes` (gm/ID tables from ngspice, then every
device's W/L with its reason), `make switches` (Ron against level over tt, ss, ff, sf, fs x
1.62/1.98 V x -20/85 C, written to doc/switches.md; not run in CI), `make rtl` (the logic for
d_cosim).

Under make, `tools/bin/ngspice` comes first on PATH, so every ngspice run, signoff's own decks
and the whole-ADC runs alike, waits in one queue for the machine (tools/pool.py). At most one
run a core goes at once, the longest expected run first, and each starts only when the memory
it will take is free. Each run adds a line to build/ngspice-runs.tsv, and `make test` ends by
printing its core-minutes by testbench and corner.

## Tools it needs

- `signoff`, the project's sign-off command (installed on the chip machine). Its last line is
  the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on the pending list, `signoff/pending`, which CI prints.
- ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), Icarus Verilog 13, Magic (device
  generators, extraction) and the SKY130 kit in $PDK_ROOT, and Python 3 with its venv module
  (`.ci/run` installs what is missing; numpy, gdstk and pytest come from PyPI into build/venv).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, clkgen, ota, comparator, stage1, stage2, stage_lsb, flash2, switches |
| netlist/adc.spice | the whole ADC, the top that testbenches include |
| rtl/ | adc_logic.sv (alignment, correction, test mode) and its d_cosim wrapper |
| benches/ | ngspice decks of the block testbenches; the whole-ADC testbenches (sine with its overrange levels, steps, edges) in Python on benches/adc_bench.py, and the logic bridge testbench (bridge.py) |
| layout/ | stage1.py (gdstk), its device generator script, the extracted-layout testbenches and the picture's generator |
| measure/ | Python measurement: sine fit, ENOB, histogram and test-mode DNL, power |
| sizing/ | gm/ID and switch tables from ngspice sweeps, and the sizing of every device |
| signoff/ | megaron.toml and stage1.toml, the locked limits, the planted faults, pending |
| doc/ | the block contract and board requirements (design.md), the design review (design_review.rst), the switch sweep, the crossed corners and the staircases (generated) |
| notes/ | one short note for each design failure met, with its cause and fix |
| tests/ | pytest tests and the cases they read (tests/cases/) |
| tools/ | the pool of ngspice runs, the staircase and crossed-corner runners, the switch sweep, the progress line of `make sim` |

## Simulation time

Every ngspice run under make waits in one queue for the machine (tools/pool.py): at most one run
a core, the longest expected run first, and each started only when the memory that it will take
is available. A whole-ADC record is cut into runs of at most 30 minutes at its corner's own
rate, taken from the runs' CPU time (2.3, 2.8 and 2.1 minutes a simulated us at tt, ss_cold and
ff_hot, after about 1.5 minutes of set-up and power-up). Each run powers up, converts eight
warm-up conversions and then its part of the record, with `reltol = 2e-3`
(notes/sim-clkgen.md). The sine's runs convert the overrange levels after their sine samples,
so the overrange inputs need no warm-up of their own, and one steps run holds both test-mode
transitions at every corner. The normal-mode staircases run only in `make edges`.

CPU time of every ngspice run of the CI run of a03b382 named above, as `make test` printed it,
in core-minutes (the bridge's runs include those of its planted fault's test, which that report
also listed a second time under the test's folder; tools/pool.py now counts such a run once):

| testbench | tt | ss_cold | ff_hot | all | runs a corner |
|---|---|---|---|---|---|
| sine (with the overrange levels) | 33.2 | 47.3 | 30.2 | 110.7 | 2 (3 at ss_cold) |
| steps (test mode, both transitions) | 15.3 | 16.5 | 13.9 | 45.7 | 1 |
| loops | 8.6 | 12.9 | 11.0 | 32.5 | 1 |
| startup (with the planted fault's runs) | 6.9 | 8.1 | 6.5 | 21.5 | 2 |
| mismatch (30 draws) | 6.7 | 6.7 | 6.0 | 19.4 | 30 |
| settle (-20 and 85 C) | | 12.7 | | 12.7 | 2 |
| residue (stage 1, extracted) | 3.4 | 3.6 | 3.1 | 10.1 | 1 |
| threshold (stage 1, extracted) | 3.1 | 3.4 | 2.7 | 9.2 | 1 |
| comparator | 2.2 | 1.7 | 2.3 | 6.3 | 1 |
| noise | 1.7 | 1.8 | 2.1 | 5.5 | 1 |
| ota_gain | 1.1 | 0.1 | 1.2 | 2.5 | 1 |
| history | 0.5 | 0.4 | 0.4 | 1.3 | 1 |
| bridge (1 ns and instant CLK edges; at tt also the test of its planted fault, on a clean and a patched copy) | 0.6 | 0.2 | 0.2 | 1.0 | 2 (6 at tt) |
| clkgen | 0.1 | 0.1 | 0.1 | 0.2 | 1 |
| total, the double-counted 0.4 of the fault's runs left out | | | | 278.6 | 142 runs |

CI took 2,356 s (39 minutes) on 8 cores, against the budget of 50 minutes and 360 core-minutes
(the specification aims at 30 minutes). The three longest runs were the sine's two runs at tt
(17.1 and 16.1 minutes) and steps at ss_cold (16.5 minutes). The same runs took 18 % less CPU
time in the run of b0db59d (227 core-minutes), so a run's CPU time on this machine varies by that
much. Each whole-ADC run took 62 to 69 % of the CPU time that the rates above predict (sine at
tt: 16.1 and 17.1 minutes against 25.0 and 25.9), so those runs are cut shorter than they need
be; the rates were not changed in this landing. Stage 1's extraction will add about 28 % to each
whole-ADC run (overrange at tt, 791 s against 1,016 s side by side, notes/layout-stage1.md).
