# settle: the -20 C run passed signoff's 30-minute cap in CI

**Seen.** The CI run of b07ef0c (5,081 s) ended SIGNOFF FAIL on one item: settle at ss_cold,
-20 C had not finished after 30 minutes. The 85 C run of the same testbench took 1,712 s, and
the CI run of 876021a had needed 1,699 s at -20 C.

**Cause.** Both settle runs start with the first block testbenches and run beside the steps,
loops and stage-1 runs, up to 14 ngspice processes on 8 cores for the first half hour. The deck
itself has not changed since 876021a; its share of the machine has.

**Fix.** settle has a 60-minute cap, as loops has. Alone at ss_cold (`signoff sim`, both
temperatures side by side) each run takes 10.5 minutes and gives the same figures, 0.0161 LSB at
-20 C and 0.0038 LSB at 85 C. The count of processes that CI runs at once is still open
(README, Simulation time).
