# comparator bench: a coarse time step moves the bisected threshold

**Seen.** The 1 mV decision-time run at ff_hot read "below" for an input 1 mV above the
threshold found by the bisection; the flash threshold at ff_hot was 284.1 mV with TMAX = 50 ps,
286.1 mV with 20 ps and 285.8 mV with 10 ps and 5 ps.

**Cause.** Near the threshold the outcome depends on sub-millivolt charge balance during the
first 100 ps of integration; the integration error at 50 ps steps is of that size.

**Fix.** Bisection and decision runs use TMAX = 10 ps (5 ps for the decision run); the
threshold is then within 0.1 mV of the 5 ps result and the 1 mV decision is always "above".
