# layout: the threshold and residue testbenches on the board

The two testbenches of signoff/stage1.toml now run the drawn stage 1 as the ADC runs it. The
phases come from clkgen behind the board's clock buffer (1 ns edges into two board inverters,
w = 1 then w = 4, on a supply of their own). The input is a source through 200 ohm on each side.
VREFP, VREFN and VCM are each a source through 10 ohm with 100 nF at the pin, and the bias cell
gets 20 uA with 10 Mohm and 2 pF. Stage 1 drives a real stage 2, which drives a stage 3
(stage_lsb) so that stage 2 amplifies as in the ADC, and every digit line carries the 20 fF of
netlist/adc.spice. Before, both testbenches used ideal phases, E sources, ideal references,
0.5 pF in place of stage 2 and unloaded digits.

All figures below are from `signoff sim signoff/stage1.toml` on the extraction of the work tree
(build/gds/stage1.gds of the PAE change), one run a corner, unless a row says otherwise. The
rows "old testbench" are the previous decks (with the P2E source added for the PAE pin) run on
the same extraction by hand.

## Threshold window and run time

With clkgen at 200 ns a strobe is a conversion, and a conversion of the extraction costs 17 to
22 s of ngspice with KLU, reltol 2e-3 and a 2 ns step cap. You therefore get 8 strobes a
window at 1 mV a strobe. The first strobe of each window only sets the digit's state and is
never read, so each window reads 7 inputs. The windows are set on the extraction with 2 to 4 mV
on either side of its thresholds, and are told apart by VDD:

| corner | DH inputs read (mV) | DH reading | DL inputs read (mV) | DL reading |
| --- | --- | --- | --- | --- |
| tt | 139 to 145 | 142 | -139 to -133 | -136 |
| ss_cold | 156 to 162 | 159 or 160 | -156 to -150 | -153 or -154 |
| ff_hot | 155 to 161 | 158 | -153 to -147 | -150 |

A threshold outside its window leaves the digit with no rise to find, and the run fails. The
schematic's DL thresholds lie outside these windows at every corner, and its DH thresholds at
tt and ss_cold (table below), so a `--schematic` run fails unless you move hstart and lstart.

At ss_cold the readings move by one step between runs (DH 159 with 9 or 10 strobes a window,
160 with 8; DL -153 or -154), as on the old testbench (notes/layout-threshold-window.md). The
same windows at ss_cold with the default reltol read DH 159 and DL -153, against 160 and -153
with reltol 2e-3, and took 7.2 minutes against 5.9.

## Threshold results

Threshold error from +VR/4 and -VR/4, in mV:

| testbench, cells | tt DH / DL | ss_cold DH / DL | ff_hot DH / DL | thr_err_mv tt / ss_cold / ff_hot |
| --- | --- | --- | --- | --- |
| old testbench, extraction | -13.1 / +17.9 | +10.9 / +4.9 | +1.9 / +6.9 | 17.9 / 10.9 / 6.9 |
| board, extraction | -8.0 / +14.0 | +10.0 / -3.0 | +7.9 / +0.1 | 14.0 / 10.0 / 7.9 |
| board, schematic (3 mV a strobe, by hand) | -2.0 / -1.0 | +14.0 / -11.0 | +8.9 / -5.9 | 2.0 / 14.0 / 8.9 |

The row stays met at every corner. The testbench also prints how long each digit takes to
cross VDD/2 after the S1 rise that decided it. On the extraction this is 7.3 / 8.9 ns (DH / DL)
at tt, 13.7 / 17.9 ns at ss_cold and 5.1 / 5.5 ns at ff_hot, against 0.6 to 1.6 ns on the
schematic. S1 rises 2.6 ns after the CLK fall at ss_cold and P2 about 9 ns after it
(notes/settle-clkgen-phases.md), so at ss_cold DL reaches the decode about 11 ns into amplify.
This is the late digit that broke the extraction in the whole ADC (notes/layout-stage1.md).
No row reads the delay.

## Residue results

The residue is read 1 ns before the P2E fall that ends amplify, and the input 1 ns before the
P1E fall that ends sampling. Read at the middle of those falls instead, the step is further off
(third row below), because by then the P2E edge has moved the residue in proportion to it. The
testbench prints that change of the step as edge_step_mv. Whether stage 2's sample carries it
was not traced.

gain_err_mv:

| testbench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| old testbench, extraction | 0.260 | 0.230 | 0.279 |
| board, extraction | 0.271 | 0.303 | 0.307 |
| board, extraction, read at the middle of the edges | 0.466 | 0.770 | 0.022 |
| edge_step_mv, board, extraction | 0.72 | 1.21 | 0.16 |

**Seen.** On the board, residue_gain misses its 0.3 mV limit at ss_cold and ff_hot, where the
old testbench met it at every corner.

**Cause.** Not settling. Scratch runs of the residue testbench at tt and ss_cold with CLK held
low from 2150 ns put conversion 11's residue at the usual end of amplify within 0.007 mV (tt)
and 0.026 mV (ss_cold) of its value 400 ns later, so the added error is static. With the
200 ohm source resistors shorted, ss_cold gave 0.293 mV, so the source resistance adds 0.01 mV.
The rest comes from stage 2 as the load, the clkgen phases and the board's references, which
were not separated further.

**Fix.** None in this change: the limit stays, and the cells and the layout were not touched.
The miss is open for stage 1's layout.

## Run time

ngspice CPU minutes a run (the old testbench's were run by hand on the same machine):

| testbench | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| threshold, old | 3.0 | 2.7 | 2.8 |
| threshold, board | 5.0 | 5.9 | 4.6 |
| residue, old | 2.6 | 2.4 | 2.6 |
| residue, board | 5.6 | 5.2 | 4.8 |

The residue testbench keeps the default tolerances with a 2 ns step cap. With a 0.5 ns cap it
gave 0.272 and 0.305 mV at tt and ss_cold (0.271 and 0.303 with 2 ns), in 6.5 and 6.6 minutes.
