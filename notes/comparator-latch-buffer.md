# comparator: the latch's clear reached the StrongARM and moved the next threshold

**Seen.** A review of the drawn stage 1 found that the threshold after an "above" was higher
than after a "below", and that stage 1's digit alternated over 0.85 LSB of a slow DC staircase at
ss_cold. The history testbench (benches/history.sp) now measures this as `hist_mv`. The stage-1 DH and DL comparators
are driven through 200 ohm on each input, strobed for 100 ns in a 200 ns period with 0.2 ns
edges, and the threshold is bisected once after a strobe that decided "above" and once after a
strobe that decided "below" (each 5 mV past the threshold). On the schematic the difference was
0.42 mV at tt, 0.19 mV at ss_cold and 0.80 mV at ff_hot, the last above the 0.5 mV goal. The
bench does not reproduce the 1 mV that the drawn cell showed at ss_cold, because the schematic
has no wiring capacitance.

**Cause.** The latch and its clear were gated straight by the detector outputs ya and yb. At
each strobe the clear resets the latch to "below", so after an "above" it flips p and n while
the StrongARM integrates. That edge reaches ya and yb through the gate capacitance of the latch
and clear devices, and xa and xb through the detectors. It adds to the decision's own kick on
the input through the 200 ohm source, and only after an "above".

**Fix.** ya and yb each pass through two minimum inverters (set and reset) before the latch and
the clear, in comparator and in comparator_f. ya and yb now drive one inverter gate each, the
same on both sides, and the latch's edges stop at set and reset. The latch still clears to
"below" at every strobe. Each comparator has 52 devices (44 before). The buffers add 0.03 to
0.05 ns to the 1 mV decision, and they made DH and DL exact mirror images (their thresholds
from precharge differed by up to 1.1 mV before, at ff_hot).

**Figures** (`signoff sim signoff/megaron.toml comparator --corner C`; hist_mv from the same
runs, before the history moved to a testbench of its own), before / after:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| start_ok | 1 / 1 | 1 / 1 | 1 / 1 |
| hold_ok | 1 / 1 | 1 / 1 | 1 / 1 |
| t_decide_ns | 0.692 / 0.721 | 1.302 / 1.338 | 0.452 / 0.503 |
| thr_h_mv | -7.94 / -7.87 | +7.88 / +7.93 | +1.94 / +1.41 |
| thr_l_mv | +7.80 / +7.87 | -7.97 / -7.93 | -0.87 / -1.41 |
| thr_h_cm_mv | -6.68 / -6.68 | -18.84 / -18.84 | -3.09 / -3.16 |
| thr_f0_mv | +10.76 / +10.76 | -10.26 / -10.28 | +4.60 / +4.66 |
| thr_f1_mv | -0.03 / +0.00 | +0.22 / +0.20 | -0.00 / -0.00 |
| thr_f2_mv | -10.80 / -10.76 | +10.37 / +10.34 | -4.67 / -4.66 |
| flash_cm_err_mv | 24.06 / 24.03 | 46.76 / 46.73 | 11.04 / 11.03 |
| q_kick_fc | 1.70 / 1.71 | 1.75 / 1.75 | 1.88 / 1.87 |
| q_kick_cm_fc | 6.83 / 6.83 | 4.86 / 4.86 | 8.86 / 8.86 |
| i_comp_ua | 0.712 / 0.805 | 0.611 / 0.737 | 1.073 / 1.292 |
| i_flash_ua | 3.88 / 4.15 | 2.98 / 3.30 | 5.28 / 5.63 |
| thr_h_above_mv | -5.86 / -6.11 | +9.59 / +9.50 | +4.59 / +4.06 |
| thr_h_below_mv | -6.28 / -6.21 | +9.40 / +9.45 | +3.84 / +3.92 |
| thr_l_above_mv | +6.41 / +6.21 | -9.35 / -9.45 | -3.38 / -3.92 |
| thr_l_below_mv | +6.04 / +6.11 | -9.54 / -9.50 | -4.17 / -4.06 |
| hist_mv | 0.42 / 0.09 | 0.19 / 0.05 | 0.80 / 0.14 |

The six flash thresholds at VCM +/- 20 mV are in notes/flash-common-mode.md. Behind the
200 ohm source both history thresholds lie 1.6 to 2.7 mV further from zero than the thresholds
from precharge. The 47 uV step of the history search is the floor of hist_mv, and ss_cold reads
exactly one step after the change. i_flash_ua moved by 0.18 uA between two runs of the
unchanged cell at ss_cold (3.16 and 2.98 uA), because the balanced T1 of flash2 is metastable in
that run.

**Bench cost.** The history search runs 8 transients of 205 ns. A time step of 10 ps is needed
only while a strobe integrates, so a source with a breakpoint every 20 ps over the first 2.6 ns
of each strobe replaces TMAX = 10 ps (see the deck). With the flash copies at VCM +/- 20 mV the
bench has 20 comparators and takes 7 to 12 CPU minutes a corner on a loaded machine, against
about 1.2 before.

Stage 1's layout (`layout/stage1.py`, comparator()) has the eight new devices. `make layout`
and `signoff run signoff/stage1.toml --only lvs,drc` pass (368 devices match). The extracted
threshold and residue benches of stage1.toml were not run.
