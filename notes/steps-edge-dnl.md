# steps: the normal-mode staircase misses its goal at ss_cold and went backwards at ff_hot

**Seen.** In the CI run of commit 5f47cad the steps bench's normal-mode staircase (LSB/8 steps
over +/-1.5 LSB about each stage-1 trip point) gave dnl_edge_lsb 0.125 / 0.625 / 0.125 LSB at
tt / ss_cold / ff_hot, against the goal of 0.5 LSB. At ss_cold, about the -VR/4 transition,
code 376 read 12 levels (1.5 LSB wide) and code 377 three (3/8 LSB). Test mode at the same
transitions reads -0.25 LSB at every corner. Over each staircase stage 1's digit does not
change once: it alternates between its two values over 1 to 2 LSB of input (the comparator's
decision band: the bench's search finds it 0.25 to 9.5 mV wide, depending on the corner and
the threshold). In the rehearsal run before it,
at ff_hot the +VR/4 staircase read 639 640 639 640 where the digit alternated, and the staircase
DNL function refused a code that falls as the input rises, so the bench stopped and the row
had no figure at that corner.

**Cause.** Not traced yet. With a noise-free comparator whose decision depends on its last one,
stage 1 takes either digit over a band of inputs, and every level in the band is converted
through whichever path the comparator chose. Any difference between the two paths (the
-0.25 LSB that test mode sees, plus what follows the real decision: kickback and digit-line
coupling onto the summing nodes, design review DR-3) then widens one code and narrows its
neighbour.

**Fix.** The staircase DNL now counts each level's share of the input, as a histogram of a slow
ramp does, so a code that comes back still counts and the bench prints a figure at every corner;
steps prints the falls as reversals_lo and reversals_hi (one at ff_hot). The 0.625 LSB at
ss_cold stays on signoff/pending until the coupling onto the summing nodes is measured.

**Later.** On the cells with the SR latch, the break-before-make decode, the wire-load estimates
and the board around the IP, the steps testbench at ss_cold (`signoff sim`, one run) gave
dnl_edge_lsb 0.5 LSB (-0.25 at -VR/4, -0.5 at +VR/4) and dnl_tr_lsb 0.375 LSB, so the goal of
0.5 LSB is met there, at its edge. tt and ff_hot were not run on those cells in that session.

**Staircase off the converter's trip.** The same testbench at tt on those cells stopped with
"stage 1's digit stays 0 over the lo staircase": the -VR/4 staircase, centred on the threshold
that a search found on a comparator alone (+9.1 mV from -VR/4), never crossed the whole ADC's
transition. Stage 1's digit read 0 over both staircases, so the converter's trips lay more than
1.5 LSB nearer to +/-VR/4 than the lone comparator's. The lone search strobes an ideal pulse into
a comparator driven from ideal sources, so it sees neither the board's 200 ohm sources nor the
stage's decode load and phases.

**Fix.** The edge runs now find the trip in the converter itself. Over the warm-up, stage 1's
digit of each conversion moves the input by the next step of a binary search with redundancy
(10, 6, 3.5, 2, 1.2, 0.7 and 0.4 mV), in a window after the strobe that decides and before the
next sample starts. The staircase is then laid about the level that the search reached. Runs of
one transition share their warm-up, so they reach the same level, and the testbench stops if
they differ by more than LSB/16. The lone comparator search was dropped.

| steps (`signoff sim`, one run a corner), lo / hi | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| trip found in the converter (mV) | -146.8 / +146.8 | -164.4 / +162.8 | -154.8 / +152.4 |
| dnl_tr, test mode (LSB) | -0.25 / -0.25 | -0.375 / -0.375 | -0.25 / -0.25 |
| dnl_edge, staircase (LSB) | -0.125 / -0.125 | -0.5 / -0.6875 | -0.125 / -0.125 |
| reversals | 0 / 0 | 0 / 1 | 2 / 2 |

The transition DNL row is met at every corner. Over each staircase the digit alternates for 1
to 2 LSB before it settles. At ss_cold the +VR/4 staircase gives code 649, just below the trip,
0.31 LSB and code 651 1.375 LSB, so the edge goal of 0.5 LSB is missed there. The cause is not
traced yet: the alternating digit is expected (the redundancy absorbs it), so a code that
narrows on one side of it means the two paths convert differently by about 0.7 LSB there, which
is more than test mode sees (-0.375 LSB).
