# megaron-pipe: review table

One row for each finding of the design review of the plan (megaron-pipe design review, DR-1 to
DR-9), the planning note on the latch start state, and the cases of the second review of the plan
(issue 4). Each names the test or run that shows it and its status: met (with the run that
showed it); pending (with its figure, in signoff/pending); or not built yet (with the issue that
it waits for). Figures name the run that made them.

| id | finding (short) | test or run in this project | status |
|---|---|---|---|
| DR-1 | plain transmission gates do not conduct at mid-rail at ss, cold, 1.62 V | `make switches` (tools/switch_sweep.py, table in docs/switches.md); bench `switch`; `sine` fit at ss_cold; `settle` with d = 0 | partly met: stage-1 sampling path Ron*C 0.23 / 0.29 / 0.23 ns, varying 0.016 ns at most (bench switch, sim tt / ss_cold / ff_hot); at ss, 1.62 V, 85 C (`make switches`, docs/switches.md) the path with the summing switch read at 0.4 V is 0.37 to 0.40 ns against 0.3 ns: open; sine at ss_cold pending (the whole ADC does not finish in CI, notes/sim-clkgen.md) |
| DR-2 | stage 2's capacitor mismatch enters the stage-1 transition DNL | the model case delta1 = 0, delta2 = 0.1 % and `model` dnl_max over 20 draws | not built yet: the model (issue 3 of the plan) |
| DR-3 | test-mode steps cannot see errors that follow the real decision | `steps` prints dnl_edge_lsb (normal-mode staircase, LSB/8 steps over +/-1.5 LSB at each transition) beside dnl_tr_lsb; strobe Sx is PxE delayed (bench `clkgen`: t_strobe_ns) | built: steps prints dnl_edge_lsb beside dnl_tr_lsb; strobe 0.85 / 1.25 / 0.67 ns after PxE (bench clkgen, sim tt / ss_cold / ff_hot); the steps run itself is pending (does not finish in CI) |
| DR-4 | model-to-transistor match compares noisy and noise-free, both quantised | tests/test_measure.py: the step estimator fed a known drop (256.3 LSB) lands within 1/8 LSB and on the 1/8 grid | estimator met (pytest); the model's noise-free run waits for the model |
| DR-5 | the lowest phase margin, stage 8's, is not measured | `loops` runs stage 1, stage 2, stage 3-7 and stage 8 with the flash as its only load and prints each margin and the lowest | met: lowest amplify margin is stage 8's, 82.2 / 84.7 / 81.7 deg; CMFB 84.8 / 73.4 / 86.9 deg (bench loops, sim tt / ss_cold / ff_hot) |
| DR-6 | stage k+1's capacitors return charge at amplify start | `settle`: a conversion that leaves stage 2 at the opposite full scale, d = -1, 0, +1 | built: bench settle; status in signoff/pending and the README's table |
| DR-7 | AC decks have no DC operating point; CMFB start-up not shown | `loops` holds floating nodes by DC-only elements at settled values and prints vocm and itail (goals); `startup` from outputs at 0 V and VDD prints cm_error_mv (goal) | met: vocm error 3.0 / 1.7 / 6.0 mV, itail 163 / 162 / 165 uA (loops); cm_error 4.7 / 3.2 / 8.2 mV from both rails after 10 cycles (startup); sim tt / ss_cold / ff_hot |
| DR-8 | 72 dB over +/-0.35 V at 1.62 V is out of reach and the wrong swing | bench `ota_gain`: gain at +/-0.15 V and +/-0.35 V per side at each corner | met: stage-1 OTA 74.9 / 75.0 / 74.2 dB at +/-0.15 V and 71.5 / 68.2 / 72.1 dB at +/-0.35 V per side (bench ota_gain, sim tt / ss_cold / ff_hot) |
| DR-9 | the CI time budget does not add up | CI's own timing of each bench, in the README with its run | open: whole-ADC benches stop at 15 minutes a run in CI (notes/sim-clkgen.md, notes/sim-speed.md, notes/sim-memory.md); CI's time is in the closing note of issue 2 |
| latch start | an undecided comparator must read an adjacent digit, never last cycle's | bench `comparator`: 0 V input at the corner, start_ok | met: start_ok = 1 at tt, ss_cold, ff_hot (bench comparator, sim), 0 V input, digit defined by 3 ns after the strobe |
| I4-1 | one seed reused across block runs gives matching capacitor errors that cancel | the model's parameters must come from one deck with every stage instantiated, or a seed per stage instance | not built yet: the model (listed in signoff/pending) |
| I4-2 | the edge on which FORCE/FDH/FDL change is undefined | adc_logic changes them only at CLK rise (rtl/adc_logic.sv); stage 1 latches them at its strobe SS and holds them to the next (cells/stage1.spice); tests/test_logic.py checks the forced digits arrive as the latch expects | built: adc_logic changes FORCE/FDH/FDL at CLK rise only and carries each sample's test flag down the pipeline; stage 1 latches them at SS rise (cells/stage1.spice); tests/test_logic.py checks the timing against an ideal pipeline; the transistor check waits for the steps run (pending) |
