# CI: the pool of ngspice runs held three cores idle

**Seen.** In the first CI try of the pool (commit 0aee1f2, stopped by hand after 19 minutes),
only five ngspice runs went at once although eight slots were free to take. The queue's head,
a sine run at ss_cold, waited with 13 GB of memory available.

**Cause.** A run's slot recorded the process that waited for it (the Python wrapper in
tools/bin/ngspice), and the pool counts a slot's memory still to come as its reserve (2.4 GB for
a whole-ADC run) less that process's resident memory. The wrapper starts ngspice as a child to
read its CPU time, so the recorded process stayed at a few MB while ngspice grew to 2 GB. Five
whole-ADC runs then counted as 12 GB still to come, more than was available, and the strictly
ordered queue stopped at its head.

**Fix.** The wrapper writes ngspice's own process into the slot as soon as it starts it
(tools/pool.py, claim), and tests/test_pool.py checks that a running slot names a process other
than the wrapper. In the next CI run (414bff9), eight ngspice runs went at once each time the
machine was looked at while runs were queued (4 and 31 minutes in).
