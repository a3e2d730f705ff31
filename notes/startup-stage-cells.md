# startup: the bench runs the stage cells themselves

The startup bench used to put each OTA size in a network of ideal capacitors and bench
switches. It now powers up two chains of the stage cells, each built as the front of the ADC:
`stage1`, `stage2` and two `stage_lsb`, with odd stages sampling in P1 and even stages in P2,
and every FBP/FBN joined to its VOP/VON. The last `stage_lsb` of a chain is only a load, so every
stage under test is loaded by its next stage. Chain z starts its outputs at 0 V and chain v at
VDD (`.ic` with `uic`). Every other node, the bias cells included, starts at 0 V.

The board is the one the ADC sees (`board()` in benches/adc_bench.py):

| part | in the bench |
|---|---|
| clock | 1 ns edges into two `board_inverter` stages (w=1, then w=4) on a supply of their own, then `clkgen` |
| references | VREFP, VREFN and VCM each from a source through 10 ohm, 100 nF at the pin |
| bias | one `bias` cell a chain, fed 20 uA with 10 Mohm and 2 pF at IBIAS |
| input | +0.1 V differential through 200 ohm a side, into stage 1 of each chain |
| digits | 20 fF on every DH and DL |
| stage 1 test mode | FORCE, FDH and FDL tied low |

Chains are used instead of separate pairs because each stage under test then finds its load in
the next stage under test. The six cases take 8 cells where pairs need 12, and the clock
generator drives 8 stages, as in the ADC.

## Measurement

Each case is read over the second half of its 11th amplify phase (P2 for stage 1 and
`stage_lsb`, P1 for stage 2), up to 0.5 ns before the early amplify phase falls and the next
stage samples. cm_error_mv is the largest |output CM - VCM| there, VCM taken at its pin. The
edge itself is left out on purpose. The switches that open on it move the output CM by 2 to
4 mV within 0.3 ns, and a reading on the edge would depend on where in that step it falls.
The next stage's strobe follows and kicks the outputs by up to about 0.2 V.

## Figures

From `signoff sim signoff/megaron.toml startup --corner CORNER` (schematic), in mV. ss_cold and
ff_hot were run twice with the same figures, and the CPU time of both runs is given:

| corner | s1z | s1v | s2z | s2v | lsbz | lsbv | cm_error_mv | ngspice CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 7.46 | 7.47 | 9.55 | 9.57 | 11.78 | 11.79 | 11.79 | 6.0 min |
| ss_cold | 6.50 | 6.49 | 7.05 | 7.04 | 9.21 | 9.21 | 9.21 | 6.2 and 7.6 min |
| ff_hot | 9.78 | 9.79 | 12.10 | 12.12 | 15.21 | 15.21 | 15.21 | 5.2 and 5.4 min |

The rebuilt OTAs gave 4.7 / 3.2 / 8.2 mV, so the cells read 3 to 7 mV higher. The row's limit
is 20 mV, and stage_lsb is the worst case at every corner. The two chains agree within 0.03 mV,
so by the 11th amplify phase neither start is remembered.

## Numerical accuracy

The deck runs at reltol 2e-3, as the whole-ADC decks do. The CM that the SC CMFB settles to
depends on the integration tolerances, so chain z was also run with tighter ones (mV):

| corner | setting | stage 1 | stage 2 | stage_lsb |
|---|---|---|---|---|
| tt | reltol 2e-3 (the deck) | 7.46 | 9.55 | 11.78 |
| tt | reltol 5e-4, 0.5 ns steps | 7.73 | 9.11 | 11.52 |
| ff_hot | reltol 2e-3 (the deck) | 9.78 | 12.10 | 15.21 |
| ff_hot | reltol 2e-3, trtol 5 | 9.86 | 12.17 | 15.34 |
| ff_hot | reltol 5e-4, 0.5 ns steps | 10.04 | 12.16 | 15.66 |

The deck is within 0.5 mV of the tight runs. Looser settings are not. With the comparator before
its detector buffers (notes/comparator-latch-buffer.md), trtol 10 read up to 2 mV low and the
trapezoidal rule 2.8 mV high at tt.

## Simulation time

The deck takes 5.2 to 7.6 minutes of ngspice CPU a corner (runs on a shared machine, with five
to eight other runs going), against the aim of about 3. The eight cells hold about 2,400 kit
transistors. Reading and expanding the netlist takes 35 to 50 s, and the transient about 18,000
Newton iterations at 11 ms each (a tt run with `rusage`). These did not bring it down:

| setting | result at tt |
|---|---|
| largest step 2 or 10 ns instead of 4 | the same iterations and figures |
| trapezoidal integration | 40 % fewer points, figures off as above |
| trtol 10 | 25 % fewer points, figures off as above |
| vntol 1e-5, gear of order 3 | no gain |

Separate pairs would take 12 cells, so the chains are already the smallest set that loads every
stage under test with its next stage.

## Planted fault

signoff/faults/cmfb_open.patch puts the CMFB halves of the OTA loads on VBP. Applied to a copy of
the repository, the bench at tt gave cm_error_mv = 247.9 mV, with every case between 186 and
248 mV, so the startup row fails as it must. The fault was run at tt only.

