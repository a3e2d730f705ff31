# megaron-pipe

A 10-bit, 5 MS/s fully differential pipelined ADC hard IP in SKY130 (nfet_01v8, pfet_01v8,
cap_mim_m3_1; 1.62 to 1.98 V, -20 to 85 C) for pixel read-out, where a missing code shows as
banding in dark frames. Eight 1.5-bit stages with commutated feedback-capacitor switching
(CFCS: the stage digit chooses which of two equal capacitors feeds back, so capacitor mismatch
moves INL rather than DNL) and a 2-bit flash; full scale 1.2 Vpp differential.

```
 VINP/VINN ─►[stage1]─res─►[stage2]─res─►[stage_lsb x6: stages 3..8]─res─►[flash2]
   2x0.5 pF    │ DH DL    2x0.25 pF │       2x0.125 pF      │ DH DL          │ T2..T0
   per side    ▼          per side  ▼       per side        ▼                ▼
            ┌──────────── adc_logic (SystemVerilog): align, correct, test mode ──► D[9:0]
  CLK 5 MHz─►[clkgen]─► P1 P1E S1 P2 P2E S2 (+ complements) to every stage
  IBIAS 20 uA─►[bias]─► VBN VBNC VBP VBPC VCMX to every OTA
  VREFP VREFN VCM: from the bench (VCM = VDD/2, VREFP/N = VCM +/- 0.3 V)
```

Each stage: a pfet-input folded-cascode OTA with switched-capacitor CMFB (input common mode
VCMX = 0.2 V), bootstrapped transmission gates for every mid-rail switch, a StrongARM
comparator pair with a latch that starts each decision at "below", and CMOS decode gated by the
amplify phase. Stage 1 latches the test-mode force at its strobe.

## Results

RESULTS_TABLE

## Commands

    make sim     # the whole ADC, transistors and logic, converting the 64-sample sine at tt
    make test    # pytest, then `signoff run` on each configuration in signoff/ (what CI runs)

Also: `make sizes` (gm/ID tables from ngspice, then every device's W/L with its reason),
`make switches` (Ron against level over tt, ss, ff, sf, fs x 1.62/1.98 V x -20/85 C, written to
docs/switches.md; not run in CI), `make rtl` (the logic for d_cosim).

## Tools it needs

- `signoff`, the project's sign-off command (installed on the chip machine). Its last line is
  the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on the pending list, `signoff/pending`, which CI prints.
- ngspice 45 with XSPICE d_cosim and its Icarus bridge (ivlng), Icarus Verilog 13, the SKY130
  kit in $PDK_ROOT, Python 3 with numpy and pytest (`.ci/run` installs what is missing).

## Layout of the repository

| folder | what |
|---|---|
| cells/ | one block a file, hand-written SPICE: bias, clkgen, ota, comparator, stage1, stage2, stage_lsb, flash2, switches |
| netlist/adc.spice | the whole ADC, the top that benches include |
| rtl/ | adc_logic.sv (alignment, correction, test mode) and its d_cosim wrapper |
| benches/ | ngspice decks and the post-processing of each bench |
| measure/ | Python measurement: sine fit, ENOB, histogram and test-mode DNL, power |
| sizing/ | gm/ID and switch tables from ngspice sweeps, and the sizing of every device |
| signoff/ | megaron.toml (benches, cells, own rows and goals), the locked limits, pending |
| docs/ | the block contract (design.md), review table (review.md), switch sweep (switches.md) |
| notes/ | one short note for each design failure met, with its cause and fix |
| tests/ | pytest tests and the cases they read (tests/cases/) |

## Simulation time

SIM_TIMES
