# clkgen bench: the run ended before the slow corner's last edge

**Seen.** At ss_cold the bench voided: "the measure er2, eb2, trr, tff found nothing".

**Cause.** The transient stopped at 330 ns; at ss_cold P2E rises 9.9 ns after the CLK fall at
320 ns, so the crossing lay outside the run, and the non-overlap it feeds was void.

**Fix.** The run goes to 345 ns (CLK edge plus 25 ns, more than twice the slowest dead time).
