# settle: phases from the clock generator shorten the amplify window

The settle bench now takes its phases from `clkgen`, driven from a 1 ns-edge CLK source through
two inverters of kit devices, as the whole-ADC benches are. One clock generator drives the three
chains (three stage 1 and three stage 2), about the load it has in the ADC. To hold the judged
amplify phase 400 ns longer, CLK stays low from 1950 ns. The usual end of that phase is read one
period after the previous conversion's P2E fall (tend_ns).

At ss_cold P2 now rises about 9 ns after the CLK fall, so amplify is about 5 ns shorter than with
the ideal pulses (P2E falls at 2001.3 ns instead of 2000 ns, P2 rises near 1910 ns instead of
1903.5 ns). The residue error grew as expected but stays far inside the row:

| corner | ideal phases | clkgen | stage 2 sampled level, clkgen |
|---|---|---|---|
| ss_cold, -20 C | 0.0134 LSB | 0.0181 LSB | 0.107 LSB |
| ss_cold, 85 C | 0.0032 LSB | 0.0039 LSB | 0.0075 LSB |

The stage 2 sampled level at -20 C (0.0056 LSB with ideal phases) is slowed by its plain
sampling TGs, whose Ron peaks near mid-rail at ss, cold. It is printed for information and is
not a row.

A run takes about 17 minutes at each temperature of ss_cold, against 8 with ideal phases,
because the clock generator's edges cost rejected time points (see the note "whole ADC: too slow
for CI with the transistor clock generator") and the default tolerances are kept (design review
DR-13).
