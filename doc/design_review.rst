Design review
=============

The plan was reviewed twice before and after the first circuits: once against the
specification before any circuit existed (DR-1 to DR-9, and a note on the comparator's start
state added in planning), and once on the revised plan after the first landing (DR-10 to
DR-14, and two cases of its own, R2-1 and R2-2, below the table). Each row names the test or run
that shows the finding and its status: met, with the run that showed it; pending, with its
figure (signoff/pending lists it); or not built yet. "CI" is `signoff run` in `.ci/run` on a
clean clone of the commit named in the README's results; "sim" is
`signoff sim signoff/megaron.toml BENCH --corner C`. Figures are given as tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 8 26 30 36

   * - id
     - failing case (short)
     - test or run
     - status
   * - DR-1
     - plain transmission gates do not conduct at mid-rail at ss, -20 C, 1.62 V
     - `make switches` (doc/switches.md); bench `switch`; `sine` at ss_cold; `settle`
     - partly met: stage-1 sampling path Ron*C 0.22 / 0.27 / 0.23 ns (sim, bench switch), but
       0.37 ns at ss, 1.62 V, 85 C against 0.3 ns (`make switches`): open. Stages 2 to 8
       sample through plain TGs sized for 12 and 10 time constants at the worst level
       (notes/switch-plain-sampling.md). sine_fit 0.53 / 0.75 / 0.52 LSB (CI)
   * - DR-2
     - stage 2's capacitor mismatch enters the stage-1 transition DNL
     - a model case with delta1 = 0, delta2 = 0.1 %; `model` dnl_max over 20 draws
     - not built yet: the model
   * - DR-3
     - test-mode steps cannot see errors that follow the comparator's real decision
     - `steps` prints dnl_edge_lsb (normal-mode staircase, LSB/8 steps over +/-1.5 LSB) beside
       dnl_tr_lsb; strobe Sx is PxE delayed (bench `clkgen`)
     - built: dnl_edge_lsb 0.125 / 0.625 / 0.125 LSB beside dnl_tr_lsb 0.25 at every corner
       (CI); the 0.625 at ss_cold misses the 0.5 LSB goal and is pending. Strobe 0.85 / 1.25 /
       0.67 ns after PxE (sim)
   * - DR-4
     - the model-to-transistor match compares noisy and noise-free, both quantised
     - tests/test_measure.py feeds the step estimator a known drop (256.3 LSB)
     - estimator met (pytest); the model's noise-free run is not built yet
   * - DR-5
     - the lowest phase margin, stage 8's, is not measured
     - `loops` runs stages 1, 2, 3 to 7 and 8 (with the flash as its only load), each with the next
       stage's own switches in its load path
     - met: lowest amplify margin 82.2 / 84.7 / 81.7 deg (stage 8), CMFB 84.6 / 73.3 / 86.5 deg
       (CI)
   * - DR-6
     - stage k+1's capacitors return charge at amplify start
     - `settle`: a conversion that leaves stage 2 at the opposite full scale, d = -1, 0, +1
     - met: 0.0134 LSB at -20 C, 0.0032 LSB at 85 C, ss_cold (CI)
   * - DR-7
     - the AC decks have no DC operating point, and CMFB start-up is not shown
     - `loops` holds floating nodes by DC-only elements and prints vocm and itail; `startup`
       from outputs at 0 V and VDD
     - met: vocm error 3.1 / 1.6 / 6.0 mV, itail 163 / 161 / 165 uA (loops); start-up error
       4.7 / 3.2 / 8.2 mV after 10 cycles (startup); CI
   * - DR-8
     - 72 dB over +/-0.35 V at 1.62 V is out of reach and the wrong swing
     - bench `ota_gain`: gain at +/-0.15 V and +/-0.35 V per side
     - met: 74.9 / 75.0 / 74.2 dB at +/-0.15 V, 71.5 / 68.2 / 72.1 dB at +/-0.35 V (sim)
   * - DR-9
     - the CI time budget does not add up
     - CI's own timing of each bench, in the README with its run
     - open: the CI run takes 52 minutes on 8 cores, within the 60 minutes of the budget
       but not the aim of 30; every ngspice run stays under 25 minutes (README, Simulation
       time)
   * - latch start
     - an undecided comparator must read an adjacent digit, never last cycle's
     - bench `comparator`: 0 V input, start_ok
     - met: start_ok = 1 at every corner, digit defined 3 ns after the strobe (sim)
   * - DR-10
     - the model's block runs and its planted fault break the CI budget
     - model draws on small decks, at most 1 core-minute each; the model's fault aims at a row
       without samples
     - not built yet: the model
   * - DR-11
     - the steps bench passes the 25-minute run cap
     - steps runs each transition's test mode and staircase as runs of their own, side by side,
       and cuts the staircase in two at ss_cold (benches/adc_bench.py, split)
     - met: each steps run simulates 5.05 to 7.65 us, the longest taking 1,025 s of
       ngspice (CI)
   * - DR-12
     - the coupling budget bounded each net alone and missed stage 2
     - the summed digit-dependent charge from stage 1's extraction and stage 2's wire-load
       estimate
     - not built yet: stage 1's layout
   * - DR-13
     - a fast simulator setting was not accurate enough at ss_cold
     - reltol 2e-3 against reltol 5e-4 on the stage-1 residue at each corner, and one whole sine
       against the default setting
     - met: reltol 2e-3 against 5e-4 moves the stage-1 residue 0.070 mV at ff_hot (scratch
       run) and 0.026 / 0.089 mV at tt / ss_cold as measured for the plan; the 64-sample sine at
       tt gave the same 64 codes with reltol 2e-3 and 1e-3 (notes/sim-clkgen.md). settle keeps
       the default
   * - DR-14
     - a late digit connected two levels at once
     - a stage bench with a digit resolving after Py rise, showing no overlap of the two switch
       controls
     - not built yet: the decode's break-before-make is open (listed in signoff/pending)
   * - R2-1
     - one mismatch seed shared by separate block runs makes capacitor errors cancel
     - the model's parameters from one deck with every stage as its own instance
     - not built yet: the model (rule below)
   * - R2-2
     - the edge on which FORCE, FDH and FDL change was undefined
     - adc_logic changes them only at CLK rise; stage 1 latches them at its strobe;
       tests/test_logic.py checks the timing against an ideal pipeline
     - built: the test-mode pairs of every steps run differ by 255 or 256 codes with DSEL
       alternating (CI); tests/test_logic.py passes

R2-1. One mismatch seed shared by separate block runs
-----------------------------------------------------

Held for the plan. If stage 1, stage 2 and the shared later-stage cell were each simulated as a
block with the same fixed seed, corresponding capacitors of stages of the same topology would
draw the same normalised errors. Stage 2's capacitor error is then a fixed multiple of stage 1's,
and the stage-1 transition DNL, 256 (delta2 - delta1), shrinks from about 0.066 to 0.016 LSB
sigma: the model would pass the 0.6 LSB row on a design whose true worst DNL is higher, and
stages 3 to 8 would share one set of errors.

Rule for the model (not built yet; listed in signoff/pending): each mismatch draw takes its
parameters from one deck that instantiates all eight stages and the flash as separate
instances, so every capacitor and comparator draws its own error; the model's bench checks that
delta1 to delta8 are uncorrelated over the 20 draws.

R2-2. The edge on which FORCE, FDH and FDL change
-------------------------------------------------

Held for the plan. Stage 1 amplifies while CLK is low and stage 2 samples that residue until
P2E falls, a clock-generator delay after CLK rises. Logic that changes FDH/FDL at CLK rise, into
a stage that used them directly, would swap stage 1's feedback capacitor and DAC level while
stage 2 is still sampling, and the d_cosim bridge delay would decide the race in simulation.

Fixed: adc_logic changes FORCE, FDH and FDL only at CLK rise (rtl/adc_logic.sv); stage 1
latches them in flip-flops at the rise of its strobe SS, just after CLK falls, and holds them to
the next SS rise (cells/stage1.spice), so they apply to the sample taken in that cycle and stay
still through the whole amplify phase. The logic also carries each sample's test flag down its
pipeline, so the format of each code follows its own sample. tests/test_logic.py runs the
logic against an ideal pipeline that follows the latched force as stage 1 does.
