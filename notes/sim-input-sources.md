# whole ADC: E sources at the input slowed ngspice tenfold

**Seen.** The first 50 ns of the whole ADC from power-up (tt, scratch decks, the machine shared
with other runs) took 22 to 34 s of ngspice with the input from two voltage sources (a sine, or
a DC level of 0.1 V differential). The same deck with the input made by two E sources about VCM
(`ep vinp vcm x 0 0.5`, `en vinn vcm 0 x 0.5`, from one level source x), as the first steps and
overrange decks did, had not finished those 50 ns after 5 to 8 minutes, at zero input and at
0.1 V alike.

**Cause.** Not traced further. The E sources put two voltage-controlled branches in series with
the VCM source that every stage also uses as its common-mode and reset level; whatever the
numerical reason, Newton needed far more iterations a time point from the start. The first steps
and overrange benches, which stopped at their limits in CI, had their input made this way.

**Fix.** The whole-ADC benches drive VINP and VINN each from a voltage source of its own, with
the level about VCM computed for the corner (benches/adc_bench.py, input_sources).
