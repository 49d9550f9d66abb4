# Lane: the behavioural comparator hung at mid-rail on a held value at its threshold

**Seen.** `python3 bench/lane.py --corner tt --behavioural integ,ladder,sacmp,ckbuf,phgen` (transistor
rx_term, rx_bias, ctle) printed `retime_margin_ps = 9.0` with no errors. In deck 2, slice 0 held
-180.0 mV against comparator 1's threshold of -180.07 mV (-3 LSB); its D0_1 sat at 0.344 V (mid-rail) from
the decision until the next CK rise, so its crossing of vdd/2 fell 9 ps after the CKR0 fall that read it.
The first lane run (`--behavioural all --decks 0`) showed the same thing at +60.1 mV against +60 mV
(`retime_margin_ps = 11.0`).

**Cause.** The first behavioural sacmp was a plain master-slave: the master tracked a soft (1 mV, later
0.1 mV) step of the input difference and the slave copied it. A held value within the step's width of a
threshold left both at a fraction between the rails, and nothing regenerated it until the clock went low.
With ~2000 decisions a run and seven thresholds, a held value within 0.1 mV of one is expected a few times
in a four-deck run; a StrongARM resolves such an input by regeneration within a few tens of ps.

**Fix (spice/behavioural/sacmp.sp).** The decision node now tracks the input while CK is low and
regenerates to the nearer rail while CK is high (loop gain 10, ~1 ps time constant), so it holds the
decision taken at CK's rise; the latch node takes it from ~20 ps after CK's rise until CK falls, and holds
and regenerates otherwise. The same command then printed `retime_margin_ps = 73.65`, errors 0, the same
eye (136.4 mV).
