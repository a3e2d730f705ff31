Design review
=============

The plan and the design were reviewed: against the specification before any circuit existed
(DR-1 to DR-9, and the comparator's start state added in planning), on the revised plan after the
first landing (DR-10 to DR-14, with two cases of its own, R2-1 and R2-2, below the table), on the
first landing itself (L-1 to L-8), on the drawn stage 1 (L-9 to L-21), with the plan revised
after it (DR-15 to DR-19), and on the circuit views (L-22). Each row gives the failing case, its
severity, the fix, the test or run that covers it and its status. "CI" is `signoff run` in
`.ci/run` on the clean clone named in the README's results, and "sim" is
`signoff sim signoff/megaron.toml BENCH --corner C`. Figures are given as tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 6 20 24 20 24

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - DR-1
     - major
     - plain transmission gates do not conduct at mid-rail at ss, -20 C, 1.62 V
     - bootstrapped gates for stage 1's sampling and every switch in an amplify loop; plain
       gates where a held level only has to settle (stages 2 to 8 sampling, output resets),
       sized in time constants
     - `make switches` (doc/switches.md); testbench `switch`; sine at ss_cold
     - partly met: stage-1 sampling path Ron*C 0.22 / 0.27 / 0.23 ns (sim), but 0.37 ns at ss,
       1.62 V, 85 C against 0.3 ns (`make switches`): open. sine_fit 0.68 / 0.74 / 0.59 LSB (CI)
   * - DR-2
     - major
     - stage 2's capacitor mismatch enters the stage-1 transition DNL
     - budget 256 sqrt(sigma1^2 + sigma2^2); the same shield rules for stage 2
     - a model case with delta1 = 0, delta2 = 0.1 %; `model` dnl_max over 20 draws
     - not built yet: the model
   * - DR-3
     - major
     - test-mode steps cannot see errors that follow the comparator's real decision
     - strobe Sx is PxE delayed past the summing switch's opening; a normal-mode staircase
       beside test mode
     - steps prints dnl_edge_lsb beside dnl_tr_lsb; testbench `clkgen` for the strobe delay
     - built: each edge run finds stage 1's trip in the converter over its warm-up and lays its
       staircase about it (a comparator searched alone missed the trip by more than 1.5 LSB at
       tt); dnl_edge_lsb 0.125 / 0.6875 / 0.125 beside dnl_tr_lsb 0.25 / 0.375 / 0.25 (sim).
       The edge goal is missed at ss_cold (pending; notes/steps-edge-dnl.md). To keep CI within
       its budget the staircases now run in `make edges`, which writes doc/edges.md: the same
       0.125 / 0.6875 / 0.125 LSB on 7037020
   * - DR-4
     - medium
     - the model-to-transistor match compares noisy and noise-free, both quantised
     - the model runs the test-mode procedure noise-free at the transistors' DC levels
     - tests/test_measure.py feeds the step estimator a known drop (256.3 LSB)
     - estimator met (pytest); the model's noise-free run is not built yet
   * - DR-5
     - major
     - the lowest phase margin, stage 8's, is not measured
     - every stage type with its own load, stage 8 with the flash
     - `loops` runs stage 1 into stage 2, stage 2 into a stage_lsb, a stage_lsb into a stage_lsb
       and stage 8 into the flash
     - met: lowest amplify margin 82.5 / 84.5 / 82.2 deg, CMFB 85.7 / 72.8 / 87.5 deg (CI)
   * - DR-6
     - medium
     - stage k+1's capacitors return charge at amplify start
     - the settling budget includes it
     - `settle`: a conversion that leaves stage 2 at the opposite full scale, d = -1, 0, +1
     - met: 0.0161 LSB at -20 C (sim), 0.0038 LSB at 85 C (CI), ss_cold
   * - DR-7
     - major
     - the AC testbenches have no DC operating point, and CMFB start-up is not shown
     - floating nodes held by DC-only elements at values from a settled transient; a start-up
       testbench from both rails
     - `loops` prints vocm and itail; `startup` from outputs at 0 V and VDD
     - start-up met: 4.7 / 3.2 / 8.2 mV after 10 cycles (CI); itail 163 / 161 / 165 uA. The
       output CM of stage 8 misses its 20 mV goal (L-4 below)
   * - DR-8
     - major
     - 72 dB over +/-0.35 V at 1.62 V is out of reach and the wrong swing
     - 72 dB at +/-0.15 V and 61 dB at +/-0.35 V per side
     - testbench `ota_gain`
     - met at the three corners: 74.9 / 75.0 / 74.2 dB and 71.5 / 68.2 / 72.1 dB (sim). At the
       crossing ff, 1.62 V, 85 C: 71.5 and 59.2 dB, open (doc/crossings.md)
   * - DR-9
     - medium
     - the CI time budget does not add up
     - faults aimed at short rows; a budget that counts them
     - CI's own timing, in the README with its run
     - open: the CI run of 876021a took 64 minutes and failed (five whole-ADC runs killed for
       want of memory, loops past its 30-minute cap); with every run completed it will take
       longer than the 60 minutes of the budget (README, Simulation time)
   * - latch start
     - major
     - an undecided comparator must read an adjacent digit, never last cycle's
     - every decision starts from a defined state
     - testbench `comparator`: 0 V input, start_ok
     - met: start_ok = 1 at every corner and every crossing (sim)
   * - DR-10
     - medium
     - the model's block runs and its planted fault break the CI budget
     - small decks, at most 1 core-minute a draw; the model's fault on a row without samples
     - CI's timing of the model testbench
     - not built yet: the model
   * - DR-11
     - major
     - the steps testbench passes the 25-minute run cap
     - each transition as its own run, side by side
     - steps' runs in CI's log
     - open: steps runs each transition as its own runs, and needs no serial search before them
       any more; alone at one corner its runs take 817 to 1,084 s at tt and 1,199 to 1,316 s at
       ss_cold (sim), but under CI's full machine (up to 14 ngspice processes on 8 cores) they
       took 883 to 2,791 s, past the 25-minute aim (CI; README, Simulation time)
   * - DR-12
     - medium
     - the coupling budget bounded each net alone and missed stage 2
     - the digit-dependent charge, P minus N, summed over every aggressor net, at most 50 aC for
       stage 1 and for stage 2
     - `signoff/stage1.toml` row summing_charge from the extraction; stage 2 from its wire-load
       estimate
     - stage 1 met: 0 aC on the first and on the compact floorplan, no capacitance from any
       switch-drive, comparator, latch or digit net to xp or xn in the extraction (signoff run
       of stage1). Stage 2: its wire-load
       estimate places no aggressor beside its summing nodes, so the estimate is 0 aC; not
       drawn, not extracted
   * - DR-13
     - medium
     - a fast simulator setting was not accurate enough at ss_cold
     - a setting only where it keeps the residue within 0.1 mV of a tighter reference at that
       corner, and after one whole sine; settle keeps the default
     - reltol 2e-3 against 5e-4 on the stage-1 residue; the 64-sample sine with 2e-3 and 1e-3
     - met: 0.070 mV at ff_hot (scratch run), 0.026 / 0.089 mV at tt / ss_cold as measured for
       the plan; the same 64 codes at tt (notes/sim-clkgen.md). settle keeps the default
   * - DR-14
     - major
     - a late digit connected two levels at once
     - each decode NAND also waits for a slow clear of the outputs it conflicts with, so the old
       switch opens before the new one closes
     - testbench `stage`: a strobe 2 ns after P2 rise, overlap_ns of the conflicting switch
       controls
     - met: overlap_ns 0 at tt, ss_cold and ff_hot (0.48 / 0.67 / 0.45 ns before the fix);
       normal make 0.23 / 0.30 / 0.18 ns, as before (sim; notes/stage-decode-late-digit.md)
   * - R2-1
     - major
     - one mismatch seed shared by separate block runs makes capacitor errors cancel
     - each draw's parameters from one deck with every stage as its own instance
     - the model testbench, with the correlation of the capacitor errors
     - not built yet: the model (rule below)
   * - R2-2
     - medium
     - the edge on which FORCE, FDH and FDL change was undefined
     - they change only at CLK rise; stage 1 latches them at its strobe
     - tests/test_logic.py against an ideal pipeline; steps' test-mode pairs
     - met: pytest passes; the test-mode pairs of every steps run differ by 255 or 256 codes
       with DSEL alternating (CI)
   * - L-1
     - major
     - the testbenches drove the IP from ideal sources, so a driver's impedance and real clock
       edges were never seen
     - the whole-ADC testbenches build the board: 200 ohm source resistance on each input, the
       clock through two inverters of kit devices with 1 ns edges, references through 10 ohm
       with 100 nF, the bias with 10 Mohm and 2 pF; the values are the board requirements in
       doc/design.md
     - sine, steps and overrange (benches/adc_bench.py); `clkgen` and `settle` take the same
       clock buffer
     - built: every whole-ADC run of the CI run of 876021a ran on the board; overrange 0 wraps
       at all three corners, every code at its rail (CI)
   * - L-2
     - major
     - no estimated wire loads in any schematic
     - wire-load capacitors on the long nets of stage 2 and stages 3 to 8 (summing nodes,
       outputs, phases, digits, references, bias, switch drives) at 0.13 fF/um, the met3 figure
       of the stage-1 extraction, over a compact floorplan; the digit lines to the logic at the
       top
     - every whole-ADC row and `loops`, `settle` include them
     - built for stage 2, stages 3 to 8 and the digit lines: every whole-ADC row and loops
       include them (they add about 10 % to the whole ADC's Newton iterations,
       notes/sim-rate-fixes.md). Stage 1's schematic, which the whole ADC still simulates, has
       none, because the drawn cell's LVS takes no ideal capacitor. Its compact extraction met
       settle in the whole ADC, but steps at ss_cold showed the digit path too weak for the
       drawn wiring (transition DNL 4.5 LSB), so it is not in the whole ADC yet (pending;
       notes/layout-stage1.md)
   * - L-3
     - medium
     - the comparator ended in a clocked latch with a keeper, not an SR latch
     - an SR latch of cross-coupled NOR gates, held at below by a clear from each strobe rise
       until the StrongARM resolves
     - testbench `comparator`: start_ok, thresholds and the 1 mV decision at every corner; the
       crossings
     - met: start_ok = 1, 1 mV decision 0.69 / 1.30 / 0.45 ns against 2 ns, thresholds unchanged
       within 0.6 mV (sim; notes/comparator-sr-latch.md)
   * - L-4
     - major
     - the loop testbench rebuilt each OTA with ideal parts, so no layout could reach pm_amplify
       and pm_cmfb
     - stage cells with FBP/FBN pins (feedback switches and CMFB sense), joined to VOP/VON in
       netlist/adc.spice; `loops` runs the stage cells and cuts both loops there
     - `loops` at every corner
     - built: pm_amplify 82.5 / 84.5 / 82.2 deg, pm_cmfb 85.7 / 72.8 / 87.5 deg (CI of
       b07ef0c). The real loads showed a
       new fault: the next stage's comparators kick the outputs at their strobe and the CMFB
       stores it, so stage 8's output CM sits 114 / 12 / 216 mV from VCM against the 20 mV goal
       (pending; notes/loops-stage-cells.md). loops also runs on stage 1's extraction (its tail
       current from a copy of the tail device): pm_amplify 82.5 deg and pm_cmfb 86.9 deg at tt
       on the compact floorplan, stage 1's amplify loop crossing at 24.5 MHz against 37.2 MHz on
       the schematic (sim, scratch configuration)
   * - L-5
     - minor
     - settle drove stage 1 from ideal pulse phases
     - phases from clkgen, fed through the board's clock buffer
     - `settle` at ss_cold, -20 and 85 C
     - met: 0.0161 LSB at -20 C (sim), 0.0038 LSB at 85 C (CI), ss_cold
   * - L-6
     - minor
     - two review tables and two document folders
     - one table, this one, and one doc/ folder
     - this file
     - done
   * - L-7
     - medium
     - the lock gained a start-up row that the project duplicated
     - the lock copied; the project's own start-up row dropped
     - `signoff run` compares the lock
     - done: startup 4.7 / 3.2 / 8.2 mV (CI)
   * - L-8
     - minor
     - files opened with long blocks restating ports, sequences and figures
     - a short title, with reasons beside the devices; the explanations moved to doc/design.md
     - reading the heads of cells/, benches/, netlist/, rtl/ and layout/
     - done for every file in those folders
   * - L-9
     - major
     - the first stage-1 drawing is a channel: every net runs the 1,589 um row on a track of its
       own, so switch drives carry 246 to 453 fF, each output with FBP/FBN about 800 fF and the
       digit path 155 to 250 fF; in the whole ADC the digit came late
     - stage 1 redrawn as a compact core of about 380 x 140 um, placed by stated coordinates,
       nets drawn point to point, with a wiring budget for each net
     - the extraction's wiring figures; every whole-ADC row on the extraction
     - open: comes with the redrawn stage 1
   * - L-10
     - major
     - startup, noise, settle, loops and the stage-1 layout benches rebuild the circuit from
       ideal capacitors, switches, sources and phases, so the digit load that broke the
       extraction in the whole ADC is absent from the threshold and residue benches
     - the stage cells themselves, phases from clkgen behind the board's clock buffer, the
       200 ohm source, the board's references and the next stage as load; for noise, DC phase
       levels and holds of each feedback and CMFB capacitor's voltage
     - those benches in CI
     - mended: each runs the stage cells on the board (doc/design.md, Benches); startup
       11.8 / 9.2 / 15.2 mV, noise 243 / 236 / 256 uV, settle 0.0103 and 0.0041 LSB, threshold
       14.0 / 10.0 / 7.9 mV on the extraction (sims of the changed testbenches); residue_gain on
       the extraction now misses at ss_cold and ff_hot, 0.271 / 0.303 / 0.307 mV against 0.3,
       open for the redrawn stage 1 (notes/layout-benches-board.md)
   * - L-11
     - major
     - each OTA's CMFB senses through the whole amplify phase and stores the next stage's
       comparator kick: output CM 115 / 12 / 216 mV from VCM (CI of cae0529)
     - the switches between Cs and the CMFB control node open on the early amplify phase; the
       output-side switches stay with the amplify phase (DR-15)
     - loops prints the output CM at the early phase's fall, with phases from clkgen; output_cm
       goal at three corners
     - met: 9.9 / 6.9 / 13.4 mV (sim of the loops testbench on the changed cells; the run of CI
       is in the README), stage 8 the worst (notes/ota-cmfb-kick.md)
   * - L-12
     - major
     - stage 1's digit alternates over 0.85 LSB of a slow DC staircase at ss_cold through
       200 ohm: the latch's clear after an "above" reaches the integrating nodes
     - the detector outputs buffered by two inverters before the latch and its clear
     - comparator start state, 1 mV decision, thresholds and mismatch rows at three corners;
       comparator_history goal (L-15)
     - mended: start_ok 1 at three corners, 1 mV decision 0.72 / 1.34 / 0.50 ns, threshold after
       an opposite decision through 200 ohm 0.09 / 0.05 / 0.14 mV, 0.42 / 0.19 / 0.80 mV
       before (sim of the comparator testbench; notes/comparator-latch-buffer.md)
   * - L-13
     - medium
     - the comparator threshold follows the input CM (0.94 mV/mV at ss_cold); the flash is
       characterised only at VCM while stage 8 delivers VCM + 115 / 216 mV
     - the flash's threshold error, systematic and 3 sigma, within 30 mV at VCM +/- 20 mV at
       the three corners (DR-19)
     - the comparator testbench's flash thresholds at VCM +/- 20 mV (flash_common_mode) and the
       mismatch testbench's at the same CMs over 30 draws (flash_worst_cm), goals at three corners
     - open, pending: 24.0 / 46.7 / 11.0 mV without mismatch, worst draw 32.6 / 60.4 / 22.1 mV
       (sim); three attempts on the flash's input devices missed (notes/flash-common-mode.md)
   * - L-14
     - medium
     - at ss_cold about 0.3 LSB of the staircase's 0.6875 LSB depends on earlier digits, which
       test mode folds into its step
     - after L-11 and L-12, if the staircase still misses 0.5 LSB, force stage 1 in runs of
       equal digits at one level to measure the term, and record it for the model
     - `make edges` (doc/edges.md), then forced runs
     - closed without forced runs: with L-11 and L-12 mended the staircase gives 0.125 / 0.375 /
       0.25 LSB (`make edges` on the work tree of the review-repairs change, doc/edges.md), so
       the history term was not measured
   * - L-15
     - medium
     - the comparator testbench strobes once from a fresh operating point with ideal sources,
       so it cannot see history, source impedance or CM
     - the threshold after an opposite decision through 200 ohm (at most 0.5 mV) and the flash
       thresholds at VCM +/- 20 mV, each a goal row at three corners
     - testbench `history` (hist_mv) and testbench `comparator` (flash_cm_err_mv), goal rows
       comparator_history and flash_common_mode at three corners
     - built: history met (L-12); the flash's CM row open (L-13)
   * - DR-15
     - major
     - opening the CMFB's output-side switches on the early phase would put their
       level-dependent charge into the next stage's sample, 0.5 to 1 LSB of transition DNL
     - the switches on the control-node side open on the early phase, those on the outputs'
       side with the amplify phase
     - loops' output CM at the early phase's fall; steps at every corner
     - done: the bottom-plate switches of Cs take the early phase (pin CK2E of the OTA, PAE of
       the stages), the output-side gates the amplify phase; figures in L-11 and steps in CI
   * - DR-16
     - medium
     - DC holds on node levels in a .noise deck of the real cells give a false operating point
       (gain from CMFB control to output CM about 1,600)
     - holds on the voltage across each feedback and CMFB capacitor; the deck fails unless its
       output CM is within 5 mV of the transient's
     - noise and loops print the operating point's output CM against the transient's
     - done: loops and noise hold the voltage across the capacitor in feedback and across the
       CMFB capacitors and print no figure unless vocm_op_tr_mv is at most 5 mV; 0.15 to
       0.17 mV in loops and 0.09 to 0.17 mV in noise (sims of the changed testbenches)
   * - DR-18
     - medium
     - the wiring budgets left out capacitance from an output-side net to its own summing node,
       which is extra feedback (about 0.5 LSB of transition DNL a fF), and the summed charge left
       out the bootstrap nets
     - a wiring row of at most 0.1 fF a side from each output-side net to its own summing node;
       the bootstrap nets counted in the summed charge
     - the layout's extraction figures
     - open: comes with the redrawn stage 1 (the bootstrap nets of the feedback and VCM
       switches are already among the nets that layout/coupling.py sums)
   * - DR-19
     - medium
     - a threshold-against-CM budget for every comparator blamed the reference pair; the
       flash's +/-VR/2 thresholds move about 2 mV/mV of CM
     - no CM row for the stage comparators; the flash's error held at VCM +/- 20 mV
     - the comparator testbench's flash thresholds at VCM +/- 20 mV
     - built, open with L-13: no CM row for the stage comparators
   * - L-16
     - medium
     - summing_charge counted a net missing from the extraction as no coupling, so a renamed
       digit net gave 0 aC and the row passed
     - layout/coupling.py fails, printing an error, on any summed net (or xp, xn) that the
       extracted netlist does not name; a net that it names with no capacitor to xp or xn is a
       true zero
     - tests/test_coupling.py: a hand-written extraction (tests/cases/coupling_stage1.spice)
       with a known charge of -12.96 aC at the -1/0 transition and +34.56 aC at 0/+1, and the
       same netlist with DH renamed, which must fail; the residue testbench on the extraction
     - met: pytest passes; all 56 summed nets and xp, xn are found in the extraction, and
       summing_charge stays 0 aC at every corner (CI of 414bff9)
   * - L-17
     - minor
     - the README marked rows "met" that the specification binds on the extracted stage 1,
       while the whole ADC still simulates its schematic, and credited figures to CI that CI
       does not print
     - each such row reads "met on the schematic; extracted: pending", and every figure names
       the command or run that printed it
     - the README's results tables
     - done
   * - L-18
     - major
     - CI's ngspice runs added up to about 475 core-minutes, with up to 14 ngspice processes on
       8 cores; settle passed its cap, and the extraction, the model and the flow had no room
     - one pool of ngspice runs for the machine (tools/pool.py), one a core, longest first,
       each started when its memory is free; the overrange levels converted in the sine's runs
       after its samples; both test-mode transitions in one run; runs cut at each corner's own
       rate to at most 30 minutes; the stage-1 threshold ramp on a 30 mV window about the
       schematic's threshold; loops' operating points solved by dynamic gmin stepping straight
       away with room to converge, one fewer (ngspice 45 cannot start them from the
       transient's levels); the normal-mode staircases moved to `make edges` (doc/edges.md).
       No simulator setting or cell change that raises the whole ADC's rate was made
     - CI's log: the pool's table of core-minutes by testbench and corner, and the wall time
     - met: 295 core-minutes of ngspice in 129 runs and 2,413 s (40 minutes) on 8 cores, at
       most 8 ngspice runs at once; longest run 24.3 minutes (steps at ss_cold). Every locked
       row kept its corners and its bench's stimulus and load (CI of 414bff9). The staircases'
       goal stays pending (doc/edges.md)
   * - L-19
     - minor
     - the block budgets that guard locked rows (comparator start state and 1 mV decision,
       clock generator non-overlap and strobe timing, OTA gains) were measured by testbenches
       that CI never ran
     - goal rows on those figures at the three corners: comparator_start, comparator_decision,
       clock_nonoverlap, clock_early_fall, clock_strobe_delay, clock_strobe_to_phase,
       ota_gain_s1_015, ota_gain_s1_035, ota_gain_s2_015, ota_gain_lsb_015 (and the comparator's
       threshold error printed beside them)
     - testbenches `comparator`, `clkgen` and `ota_gain` in CI
     - met at every corner: start 1, 1 mV decision at most 1.30 ns, lowest non-overlap
       3.32 ns, PxE to Px 1.41 ns, PxE to Sx 0.67 ns, Sx to Py 4.08 ns, stage-1 OTA gains at
       least 74.2 and 68.2 dB (CI of 414bff9)
   * - L-20
     - minor
     - .ci/run installed numpy, pytest and gdstk with the system's pip, which a fresh Debian
       python refuses (externally managed environment)
     - a virtual environment in build/venv, made by `make venv` from the python3 on PATH
       (with python3-venv installed where it is missing), first on make's PATH
     - .ci/run on a clean clone with an empty HOME
     - met: .ci/run on a clean clone with an empty HOME and only the distribution's
       python3 (/usr/bin/python3) on PATH made the environment and passed pytest (CI of 414bff9)
   * - L-21
     - minor
     - the comparator and flash mismatch rows ran at tt only, and the flash's worst draw
       missed its budget at ff, 1.62 V, 85 C
     - the six mismatch rows at tt, ss_cold and ff_hot, 30 draws each
     - testbench `mismatch` in CI
     - met at the three locked corners: offset sigma at most 9.25 mV (DH, ff_hot), flash
       thresholds within -24.7 and 28.0 mV, worst draw 25.3 mV (CI of 414bff9). The miss at ff,
       1.62 V, 85 C is a crossing, not a locked corner, and stays pending
   * - DR-17
     - medium
     - the CI budget did not add up once the review's benches, the extraction, the model and
       the flow are counted
     - the budget taken from each corner's own rate, one pool, fewer warm-ups, runs up to
       35 minutes; each whole-ADC run is cut from its corner's rate (benches/adc_bench.py)
     - CI's log: core-minutes by testbench and corner (README, Simulation time)
     - met: every whole-ADC run took 6 to 19 % less CPU time than its corner's rate
       predicted, so the cut errs on the short side; 295 of the 360 core-minutes budgeted for
       today's work (CI of 414bff9)
   * - L-22
     - major
     - on 1 ns CLK edges the logic bridges' 20 mV unknown band clocked adc_logic twice
     - bridges switch at VDD/2, no band
     - testbench `bridge`; fault bridge_band, caught by tests/test_bridge.py
     - met (CI of b0db59d); notes/logic-bridge-band.md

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
