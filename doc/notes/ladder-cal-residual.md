# ladder: CAL on a biased ladder does not give the comparators a zero reference (fixed in rx_bias)

**Seen.** `python3 bench/blocks/ladder.py` (tt, LSB 60 mV, seven sacmp on their taps, CAL high on all,
ladder ends from ideal sources): `ladder.cal_residual_j1_mv = -71.75`, `j2 = -21.37`, `j3 = -5.89`; with
VRT = VRB = VCMH, `ladder.cal_residual_collapsed_max_mv = 0.000`. A nodal solution of the ladder with ideal
ties gives -41 mV (1 kohm ties) and -5.7 mV (100 ohm ties) at comparator 1 (design review, V4).

**Cause.** The ties of comparators 1, 2, 3 (and 7, 6, 5) short the symmetric taps, so the ladder current
(~60 uA once shorted) flows through the ties; their resistance sets the residual. Trimming comparator 1 to
zero in CAL would then shift its threshold by ~70 mV in operation.

**Not fixed in the ladder or the comparator** (both keep their ports). A series switch inside the
comparator gives exact zero but costs up to 45 % of the thresholds (note "reference path").

**Fix.** rx_bias has a CAL input: while CAL is high it collapses VRT and VRB onto VCMH and keeps VCMH
where it is (note "bias: CAL collapse"). The ladder bench's CAL case now runs rx_bias itself with the four
ladders and 28 comparators through both CAL edges at every LS code: the largest residual is 0.0000 mV
at tt, 0.0017 mV at ss, 0.0000 mV at ff (`python3 bench/blocks/ladder.py --corner tt|ss|ff`,
figure `ladder.cal_residual_max_mv`). The old ideal-source cases were taken out of the bench.
