# Offset: why the code found in CAL misses at the outer flash positions (attempt 3)

Hand runs of the offset bench at tt, 2026-12-20, every seed at flash position 1 (`--position 1`, seeds
1-56, 4 decks, one decision a step as the row runs it), to separate the causes that the note "offset: what
is left after the trim" names. The runs with part of the mismatch keep the bench's own draws (same seeds,
same device lines) and set `delvtrand` to zero on the other lines: a wrapper around bench/offset.py kept
outside the repository (build/sacmp_s3/offset_only.py, ONLY=... or EXCEPT=... device names); the bench
itself is unchanged. The row's limit is 12 mV.

**Separation on the committed cell** (binary trim).

| mismatch on | position | untrimmed sigma | after trim: worst / sigma | best linear fit of the untrimmed offset to the code: residual sigma / worst | trim effect at the seeds' codes |
|---|---|---|---|---|---|
| the four pair devices only | 4 | 17.9 mV | 3.75 / 0.86 mV | 2.6 / 5.9 mV | 3.5 mV a code |
| the four pair devices only | 1 | 20.2 | 37.75 / 15.3 | 12.9 / 31.1 | 0.6 mV a code |
| every device but the pairs | 1 | 12.9 | 19.25 / 10.1 | 7.7 / 23.4 | about 0 |

The "trim effect" is the median of (trimmed - untrimmed) / (code - 32) over the seeds more than 4 codes from
32; the fit's residual is what a perfect trim gain at position 1 would leave.

Two things, both real:
1. **The pair's weighting (the larger).** With the pairs alone, position 4 trims to 3.75 mV, but at position
   1 the offset that the CAL code predicts is off by 12.9 mV rms even with the best trim gain. At the trip
   of comparator 1 the devices at VCMH + 90 mV (REFN on A, INN on B) carry most of the current near weak
   inversion, so the offset in use is about twice their threshold difference, while CAL (all four at VCMH)
   weighs all four alike: the difference is about (dVth_rn - dVth_in - dVth_ip + dVth_rp), sigma 2 x 7.5 mV
   at 12 fins in the weak-inversion limit (12.9 mV seen). No code of a trim seen only at zero reference can
   remove it.
2. **The trim unit's gain.** At position 1 the tail node S rises under the VCMH + 90 mV devices while the
   units' gate M stays at the taps' midpoint, so the units lose most of their current: with no mismatch
   (`build/sacmp_s3/trim_gain.py`, the block bench's bisection at REFP - REFN = (j - 4) x 60 mV) the
   sign-and-magnitude draft of attempt 2 moves the trip by 2.0 mV a unit at position 1 and 2.6 mV at
   position 7 against 3.6 mV at position 4 (code 16: -30.4 mV at j = 1, -38.9 at j = 7, -54.5 at j = 4).

**Cell change tried: unit gates that follow the reference taps** (draft build/drafts_sacmp3/sacmp.sp, on
top of attempt 2). At the trip the four pair gates are REFP twice and REFN twice, so a unit with half its
fins on MP (REFP lifted ~18 mV: 1 Mohm to REFP, 13.2 Mohm to VDDA, 100 fF) and half on MN (REFN alike)
draws a fixed fraction of the pair's current at every position in weak inversion (bits 1-4; bit 0, the
fixed unit and the dummy stay on M). Device lines: `Nua4p A MP VA4 VSS nmos_lvt l=20n nfin=1 m=8` and
`Nua4n A MN VA4 VSS nmos_lvt l=20n nfin=1 m=8` in place of `Nua4 A M VA4 VSS nmos_lvt l=20n nfin=1 m=16`,
and so on for bits 1-3 on A and B (98 device lines). No mismatch: code 24 (7 units on A) -29.6 mV at j = 1,
-34.1 at j = 7, -26.5 at j = 4; code 39 (8 units on B) +37.2, +31.7, +30.2 mV: the gain at the outer
positions went from 0.56 to 1.05-1.3 of position 4's (it overshoots: the trip itself moves the pair's
operating point), and the ends run away (codes 0 and 63 beyond +-150 mV at j = 1 and 7).

| cell (tt, position 1, seeds 1-56) | worst after trim | sigma | rms | above 12 mV | untrimmed sigma | CPU-s |
|---|---|---|---|---|---|---|
| attempt 2 (sign and magnitude, units on M) | 47.25 mV | 15.05 | 15.0 | 24 of 56 | 23.9 | 232 |
| attempt 3a: units on MP/MN | 55.25 | 15.24 | 15.4 | 28 | 24.8 | 312 |
| attempt 3b: units on MP/MN, tail nfin 16 | 45.25 | 12.73 | 15.0 (mean -8.1) | 23 | 26.5 | 321 |

Commands: `BADSINC_DRAFTS=<draft folder> python3 bench/offset.py --corner tt --position 1 --seeds 1-56
--decks 4 --jobs 2`. Neither change helps the row: the unit's gain was the smaller cause, and the pairs'
weighting stays. A tail of 16 fins (stronger inversion) brings the sigma from 15.2 to 12.7 mV but not the
worst, and it adds 8 fins to the CK pin, outside the CK-pin contract of 1.65 fF.

**What the cell cannot do, and the remedy beyond it.** To bring the weighting residual (12.9 mV rms at 12
fins) under the row over 200 seeds the pairs would need well over ten times the fins (sigma falls as
1/sqrt(nfin)), far beyond the kick (5 mV on a 10 fF hold), input capacitance and noise budgets of
architecture section 2, or an overdrive far above 90 mV, which VCMH = 0.45 V at 0.7 V does not leave. The
remedy is beyond one cell: calibrate each comparator at its own threshold (CAL applying comparator j's
taps to the reference pair and the same difference to the input pair, so that the search sees the devices
weighted as in use), instead of CAL tying the reference pair (architecture, section 3): the lead's call,
with the architecture.
