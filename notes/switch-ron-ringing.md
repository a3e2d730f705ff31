# switch: Ron read from a source current rang under the trapezoidal rule

**Seen.** The first Ron sweep of the bootstrapped TG gave 8 kOhm, 22 kOhm and negative values
at ss, 1.62 V, 85 C for switches that measured 300 to 500 Ohm at -20 C. The current of the 1 mV
source on the switch alternated in sign from one time point to the next (a few uA, decaying over
hundreds of ns), and went on doing so with the switch off.

**Cause.** ngspice's default trapezoidal integration rings point to point in the current of an
ideal voltage source that drives a capacitive node (the TG's drain and gate overlap), and the
ringing is barely damped. The read-out at one time point picked up whichever sign it landed on.
Nothing was wrong in the circuit: the gate sat at V + 0.93 VDD throughout.

**Fix.** `.options method=gear` in `tools/switch_sweep.py`, `benches/switch.sp` and every
bench that reads a supply or source current (stage, settle). With Gear the current is steady
to four digits 10 ns after turn-on and zero (pA) while off.
