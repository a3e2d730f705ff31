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
