# Offset: what is left after the trim (sacmp with the stated mismatch)

Figures from the offset bench on the committed sacmp with the logic's search as it now runs (note "the
logic's trim search ran sacmp's code the wrong way"), seeds 1-200, one decision a step, 2026-12-20. The
row asks for at most 12 mV.

**Seen.**
- Seeds spread over the flash positions (the bench's row figure), tt: worst 45.25 mV after trim, sigma
  12.7 mV, 61 of 200 above 12 mV; before trim sigma 20.8 mV, worst 68 mV; codes 12-45
  (`python3 bench/offset.py --corner tt`). By position (28 or 29 seeds each): rms after trim
  15.0 / 14.7 / 7.6 / 3.9 / 9.3 / 15.4 / 19.8 mV and worst 45.2 / 30.8 / 24.8 / 13.8 / 31.8 / 37.2 / 42.2 mV
  for j = 1..7. The other corners: the table at the end.
- Every seed at position 4 (zero threshold, `python3 bench/offset.py --corner tt --position 4`): worst
  22.75 mV, sigma 3.3 mV, mean -3.1 mV, 4 of 200 above 12 mV; three of the four ended at OS code 31 and
  one at 15.

**Cause 1: the trim's carries.** Code 32 switches no unit on; code 31 switches 63 (32 on one side by T5,
31 on the other by T4..T0) and should differ from 32 by one unit; code 15 against 16 swaps 16 units for
15. Each unit is one fin, so with 26 mV on a fin each unit's current is off by an estimated fifth (gm/I
near 8 /V during the decision), and a carry's step carries the sum of all the units it switches: at the
31/32 carry an estimated 1.6 units (5 mV) of spread, 10-20 mV at the worst seeds. The middle carry sits
at zero offset, where the seeds are densest. Remedy in the cell: a sign and magnitude trim (T5 picks the
side, the magnitude's units counted from the centre), so that no unit switches between codes 31 and 32
and the large carries fall where few offsets lie; or units of several fins in series and in parallel
(less spread, more capacitance on A and B).

**Cause 2: calibration at zero reference, use at the taps.** In CAL the four input devices sit at VCMH;
in use comparator j's reference pair and, at its trip, its input pair sit at VCMH +- (j - 4) x 30 mV (up to
+-90 mV). Near weak inversion the devices at the higher gate carry most of the current, so the offset in
use weights the four devices' threshold errors differently from the offset in CAL, and the trim unit (a
fixed current against larger pair currents) moves the trip by less. The code found in CAL is then wrong by
an amount that grows with |j - 4|. Remedy: beyond one cell (the calibration would have to see each
comparator at its own threshold, or the pairs run in stronger inversion with larger devices); the lead's
call, with the architecture (section 3).

Not separated yet: how much of cause 2 is the pairs' weighting and how much the trim unit's smaller effect.

**By corner** (`python3 bench/offset.py --corner C [--wl 2]`):

| corner | worst after trim | sigma after | above 12 mV | worst at j = 4 | sigma before | codes | CPU-s |
|---|---|---|---|---|---|---|---|
| tt | 45.25 mV | 12.74 mV | 61 | 13.75 mV | 20.84 mV | 12-45 | 591.7 |
| ss | 43.75 | 12.09 | 55 | 7.25 | 21.97 | 12-45 | 561.4 |
| ff | 42.75 | 13.03 | 62 | 17.25 | 20.47 | 13-44 | 432.9 |
| ss, wl 2 | 53.25 | 13.03 | 62 | 12.25 | 22.70 | 9-48 | 455.3 |

The trim range is not the limit: no seed ended at code 0 or 63. The trimmed bisection's window is +-64 mV:
the worst seed at ss with wl 2 sits 11 mV inside it.

## Attempt 2: a sign-and-magnitude trim (cause 1)

Draft cell in build/drafts_sacmp/sacmp.sp (note "sacmp: sign-and-magnitude trim"): no unit switches between
codes 31 and 32, bit 4's carry at +-16 units; the trim code at zero offset is 31. The core's device lines and
their draws are unchanged, the trim's lines take new draws (the bench draws in line order). Commands:
`BADSINC_DRAFTS=build/drafts_sacmp python3 bench/offset.py --corner C [--wl 2] --jobs 2`, 2026-12-20.

| corner | worst after trim | sigma after | above 12 mV | worst by position j = 1..7 | sigma before | codes | CPU-s |
|---|---|---|---|---|---|---|---|
| tt | 46.75 mV (45.25) | 10.02 (12.74) | 40 (61) | 46.8 / 29.3 / 11.3 / 7.8 / 13.3 / 28.8 / 31.8 | 21.26 | 17-44 | 1013.9 |
| ss | 42.75 (43.75) | 9.69 (12.09) | 43 (55) | 42.8 / 27.8 / 10.8 / 7.8 / 17.3 / 27.3 / 32.8 | 22.61 | 17-45 | 957.5 |
| ff | 44.75 (42.75) | 10.02 (13.03) | 40 (62) | 44.8 / 30.8 / 12.3 / 6.3 / 11.3 / 30.3 / 31.8 | 21.12 | 17-43 | 964.4 |
| ss, wl 2 | 53.25 (53.25) | 10.91 (13.03) | 47 (62) | 53.3 / 37.3 / 18.3 / 9.3 / 13.3 / 23.3 / 29.3 | 22.92 | 15-48 | 1105.4 |

(In brackets: the committed binary trim, the table above.) Rms after trim by position at tt: 12.7 / 12.7 /
5.5 / 3.3 / 6.0 / 11.4 / 17.0 mV (15.0 / 14.7 / 7.6 / 3.9 / 9.3 / 15.4 / 19.8 before). The middle
positions gained (j = 3..5 now 6-18 mV worst), the sigma fell by a fifth and a third fewer seeds lie above
12 mV, but the row's figure, set at positions 1, 2, 6 and 7 by cause 2, did not improve: worse at tt and
ff, equal with wl 2. The bench's CPU rose with the device lines (45 -> 90): 958-1105 CPU-s a corner.

Every seed at position 4 (`--position 4 --seeds 1-200`, tt): worst 10.75 mV (22.75 with the binary trim),
sigma 1.87 mV (3.3), mean -2.53 mV, none above 12 mV (4), 1062 CPU-s: cause 1 is gone where it acted. The
run at the default 16 decks stopped: one deck's operating point left gmin stepping for source stepping
(singular at a kick capacitor's inner drain node), which the bench counts as a failed run; it ran with
`--decks 15` (the same seeds and draws, other deck groupings). The spread runs at tt, ss, ff and ss wl 2
converged at 16 decks, but the larger cell makes such a stop likelier: a risk for the row's run.

## Attempt 3: the outer positions (cause 2)

Note "offset: why the code found in CAL misses at the outer flash positions": at position 1 the pairs'
weighting leaves 12.9 mV rms that no trim seen at zero reference can remove, and the trim unit's gain falls
to 0.56 of position 4's. Unit gates that follow the reference taps brought the gain to 1.05-1.3 but not the
offset (position 1, seeds 1-56: worst 55.25 mV against 47.25 for attempt 2); a 16-fin tail gave 45.25 mV
and breaks the CK-pin contract. The remedy is beyond the cell: calibrate each comparator at its own
threshold (architecture, section 3, has CAL tie the reference pair). The row stays unmet.
