# ladder: CAL on a biased ladder does not give the comparators a zero reference (open, lead)

**Seen.** `python3 bench/blocks/ladder.py` (tt, LSB 60 mV, seven sacmp on their taps, CAL high on all):
`ladder.cal_residual_j1_mv = -71.75`, `j2 = -21.37`, `j3 = -5.89`; with VRT = VRB = VCMH,
`ladder.cal_residual_collapsed_max_mv = 0.000`. A nodal solution of the ladder with ideal ties gives
-41 mV (1 kohm ties) and -5.7 mV (100 ohm ties) at comparator 1.

**Cause.** The ties of comparators 1, 2, 3 (and 7, 6, 5) short the symmetric taps, so the ladder current
(~60 uA once shorted) flows through the ties; their resistance sets the residual. Trimming comparator 1 to
zero in CAL would then shift its threshold by ~70 mV in operation.

**Not fixed in the ladder or the comparator** (both have fixed ports). The residual vanishes when the
ladder is collapsed while CAL is high (VRT = VRB = VCMH), which belongs to rx_bias (no CAL input today). A
series switch inside the comparator instead gives exact zero but costs up to 45 % of the thresholds
(note "reference path").
