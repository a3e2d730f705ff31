# ota: the loop bench read 2 dB of amplify loop gain: the sw element is open in .ac

**Seen.** The first loops run gave a differential loop gain of 1.8 dB at 1 kHz (70 dB of OTA
gain times beta 0.35 expected) and a crossover at 1.2 kHz. The summing node did not follow the
output at all in the voltage-injection run.

**Cause.** ngspice's voltage-controlled switch (`s`, `.model sw`) is open in .ac whatever its
control voltage at the operating point, so Ca was never connected to the output. A five-line
test deck shows it: a closed switch into 1 kOhm passes 1e-9 of the AC input.

**Fix.** Bench switches are behavioural conductances, `b1 a b i = v(a,b)*(1e-12 + 1e-2*0.5*(1 +
tanh((v(c) - vdd/2)/0.02)))`, linearised in .ac like any element (loops, noise, startup).
