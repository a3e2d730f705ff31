# whole ADC: ngspice runs killed for want of memory

**Seen.** With the sine at three corners, the steps bench (two decks at once) and other benches
running together, ngspice runs ended with exit code -9; the kernel's log named the out-of-memory
killer. Each whole-ADC ngspice held 1.9 GB; a switch sweep of one bootstrapped switch 1.6 GB.

**Cause.** The kit's continuous models are subcircuits whose parameters (mismatch and bin terms)
are expressions of each instance's W and L, so ngspice keeps a model of its own for nearly every
transistor: memory grows with the device count (about 1,700 in the whole ADC), not only with
the matrix.

**Fix.** Each whole-ADC run saves only the vectors its bench reads (`.save`: 1.8 GB a run), and
the whole-ADC benches run their ngspice runs within a count of slots shared by all of them, one a
core and no more than one per 2.5 GB of memory (benches/adc_bench.py: 8 on this machine).
`make signoff` (and so CI) runs signoff with one job a core; nothing else may run beside it.

**Seen again.** In the CI run of commit 876021a the kernel killed five whole-ADC runs (the
steps runs of every corner) about five minutes in, while eight whole-ADC runs of 1.95 GB shared
the machine with loops on the stage cells at three corners, settle at two temperatures and the
stage-1 checks (drc, lvs, extraction, its own testbenches), which now run beside the whole-ADC
configuration.

**Fix.** Loops and settle now take 1.76 and 1.54 GB a run, so a fixed count of slots either
wastes cores or runs out of memory. A whole-ADC run now starts only when the machine has 2.3 GB
of memory available, and starts go one at a time, each holding a lock until the new run has
read its netlist and taken most of its memory (about 5 s; benches/adc_bench.py, start_run). The
slot count stays one a core.

**Since.** The slots and the memory gate moved into one pool for the machine (tools/pool.py),
which every ngspice run under make goes through, signoff's own decks included: at most one run
a core, the longest first, and each started only when the memory it will take (2.4 GB for a
whole-ADC run, 1.8 GB for loops, 1.6 GB for settle) is available beyond what the runs already
started have still to take.
