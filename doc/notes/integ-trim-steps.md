# integ: uneven offset-trim steps with binary-weighted trim capacitors

**Seen.** `python3 bench/blocks/integ.py` with one capacitor a bit (2^k units, one switch to VSS each):
`trim_step_min_mv = 1.076`, `trim_step_max_mv = 4.672` (monotonic, but the steps at the bit carries were
4x the unit step); the range was -34 / +24 mV.

**Cause.** An open switch leaves its capacitor in series with the bottom-plate parasitics (the 0.15 fF wire
of that net plus the switch junction). That series path is a large fraction of a small bit and a small one
of a large bit, so the bits do not weigh 1:2:4:8:16. The one-sided trim (capacitance only on OUTN) added a
1/C asymmetry.

**Fix.** 31 identical unit cells a side (0.3 fF, 1-fin switch, its own bottom-plate net); bit k switches
2^k of them, on OUTN when IOSk is high and on OUTP when it is low, so the total capacitance is the same at
every code. Now `trim_step_min_mv = 2.629`, `trim_step_max_mv = 2.658`, range -42.2 / +39.6 mV,
`trim_monotonic = 1` (ss: 2.65-2.70 mV, -42.7 / +40.1 mV).
