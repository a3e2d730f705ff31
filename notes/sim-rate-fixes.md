# whole ADC: the review's fixes cost 28 % more Newton iterations

**Seen.** The 64-sample sine at tt on the cells with the SR latch, the break-before-make decode,
the wire-load estimates and the board around the IP took 84,532 Newton iterations for a run of
9.05 us, 9,340 a simulated us, against about 7,300 before. At that rate a sine run at ss_cold of
22 counted conversions would have passed the 25-minute cap under a full machine.

**Cause.** Scratch runs of the first 3 us of the same deck at tt, each with one part put back as
it was (ngspice alone, five runs at once):

| deck | Newton iterations | timepoints |
|---|---|---|
| everything new | 27,939 | 5,049 |
| clock straight from a 0.2 ns source, no board buffer | 25,056 | 4,991 |
| the comparator's old latch with keeper | 28,176 | 5,138 |
| the old decode without break-before-make | 26,861 | 5,009 |
| no wire-load estimates | 25,073 | 4,659 |

The board's clock buffer and the wire loads add about 10 % each, the new decode 4 %, and the SR
latch nothing. All three are needed (the board requirements, the wire-load estimates and design
review DR-14), so none was taken back.

**Fix.** A run at ss_cold now counts at most 18 conversions instead of 22, so the sine there is
four runs of 16 and the longest run stays under the cap. It adds two warm-ups of 8 conversions
at ss_cold, and CI takes longer (README, Simulation time).
