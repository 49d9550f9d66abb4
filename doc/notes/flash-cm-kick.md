# flash: common-mode kick of the comparators compressed the outer thresholds (design review, V3)

**Seen.** `python3 bench/flash.py` (new: spice/slice.sp's integrator on ideal inputs at 0.50 V CM, its clock
path from PH0/PH1, its ladder on ideal ends at LSB 60 mV about VCMH = 0.45 V, seven comparators at code 32,
each trip bisected on the input, one decision a step, the held difference read at CKC's rise). With the
committed sacmp and phgen:

| run | threshold_err_mv | j1 / j4 / j7 (mV) | held_cm_mv | ckc_rise_ps |
|---|---|---|---|---|
| `python3 bench/flash.py --corner tt` | 35.57 | +35.57 / +0.77 / -34.02 | 477.6 | 35.93 |
| `python3 bench/flash.py --corner ss` | 54.33 | +54.33 / -0.18 / -54.28 | 486.7 | 48.83 |
| `python3 bench/flash.py --corner ff` | 11.76 | +9.26 / -0.19 / -7.39 | 471.5 | 29.62 |
| `python3 bench/flash.py --corner ss --wl 2` | 26.39 | +26.39 / +0.11 / -22.32 | 463.7 | 55.53 |

The bit comparator is right and the outer ones sit inside their places, as in the lane (note "lane: swap
sacmp"). The held CM at CKC's rise was 14-37 mV above the ladder's centre. The bench costs 92-122 CPU-s a
corner (`cpu_s`, other runs sharing the cores).

**Cause.** The three candidates of the lane note, one at a time, at tt on comparators 4, 1 and 7
(`python3 bench/flash.py --corner tt --comparators 4,1,7`; j1 / j7 +27.3 / -30.0 mV):
- CKC's edge: phgen's CKC driver doubled (10-90 % 35.9 -> 22.3 ps) gave +27.8 / -31.1 mV. Not the cause.
- The reference pair's large-signal gain: with the ladder centred on the held CM of the decision
  (`--ladder-cm 0.474`) the thresholds went to -10.1 / +7.9 mV. The four input devices share the tail node,
  so the pair whose gates sit higher carries more current and more gm: the threshold's gain follows the CM
  difference between the held pair and the taps, about 1.5 mV of error at +-180 mV per mV at tt (more at
  ff). With equal CMs the two pairs' curvature cancels (the sacmp bench's `threshold_err_j1_mv` is 0.2 mV).
- The kick sets that CM difference. Over a cycle at tt the held CM was 455.7 mV before CKC, 476.9 mV at its
  rise and ~447 mV at the end of the hold: the kick-compensation capacitors (channel on CK) gave their charge
  back while CK rose through 0..0.2 V, ~15 ps before the input devices took theirs, so the held CM rose
  ~20 mV during the decision; the integrator's CM loop holds the hold's average near VCMH, so the
  comparators decided 20-27 mV above the ladder's centre. This dominates.

**Fix.** sacmp: the compensation capacitors' channel is on CKD, CK through Rckd = 30 kohm x rscale (their
source side on CKE, 10 ohm from CKD), so they give their charge back while the input devices take theirs;
the held CM then stays within a few mV through the decision. Tried on comparators 4, 1, 7: 20 kohm +9.3 /
-13.4 mV at tt (a +7 mV CM bump left); 40 kohm -4.5 / +0.8 mV at tt but a -9 mV dip and -28 / +31 mV at
ff (the RC does not speed up with the devices); 12 fins instead of 8 at 20 kohm +7.3 / -11.4 mV with a
net +14 mV CM step over the hold; an inverter pair from CK instead of the resistor -1.7 / +1.3 mV at tt
but -30 / +37 mV at ff; separate tails for the two pairs lost comparator 1's trip altogether (each pair's
current saturates at 180 mV). phgen: the CK-pin contract is one number in both headers, 1.16 fC (1.65 fF)
a pin on the rise at tt (`sacmp.ck_cap_ff`), so CKC carries 7 x 1.65 + 0.5 fF and its driver is 12 + 16
fins (was 6 + 8, sized for 0.8 fF a pin): `python3 bench/blocks/phgen.py` with that load, CKC 10-90 %
37.2 -> 23.8 ps, power 0.047 -> 0.050 mW.

| run (after) | threshold_err_mv | j1 / j4 / j7 (mV) | held_cm_mv | ckc_rise_ps |
|---|---|---|---|---|
| `python3 bench/flash.py --corner tt` | 8.71 | +8.71 / -0.38 / -6.80 | 456.5 | 25.58 |
| `python3 bench/flash.py --corner ss` | 32.91 | +32.91 / +0.37 / -31.91 | 466.5 | 36.05 |
| `python3 bench/flash.py --corner ff` | 25.02 | -22.89 / -0.40 / +25.02 | 447.9 | 21.01 |
| `python3 bench/flash.py --corner ss --wl 2` | 6.52 | +4.31 / -0.03 / +0.70 (j3 -6.52) | 448.5 | 40.45 |

(These runs took the new sacmp and phgen as drafts, `BADSINC_DRAFTS`, before they were installed in spice/
unchanged but for two comments.)

The sacmp block bench keeps its budgets where they were: `python3 bench/blocks/sacmp.py` (tt) resolve 2 mV
at ss 58.53 ps (58.50 before), trim -103.53 / +101.35 mV, steps 2.61-3.82 mV, monotonic, noise estimate
1.745 mV (1.820 before, +-15 %), hysteresis 0.15 mV, `threshold_err_j1_mv` / `j7` -1.75 / +1.93 mV; the
kick on a 10 fF held node falls from 13.7 to 5.42 mV (differential 0.61 mV), and `--corner ss --quick` /
`--corner ff --quick` give 4.93 / 6.32 mV, trim -105.3..+103.4 / -105.0..+102.7 mV. phgen
(`python3 bench/blocks/phgen.py --corner ss` / `ff`): width error 0.21 / 0.73 ps, INT to CKC 51.1 /
30.6 ps, CKC 10-90 % 34.1 / 18.1 ps, power 0.044 / 0.057 mW.

**Still open (the row's 15 mV at ss and ff).** What is left at ss and ff is the CM at which the
integrator holds, against the ladder's centre: its CM loop lands the hold at ~466 mV at ss and the decision
at ~440 mV at ff. With the ladder centred there the same cells give
`python3 bench/flash.py --corner ss --ladder-cm 0.4665` 11.26 mV and
`python3 bench/flash.py --corner ff --ladder-cm 0.440` 8.59 mV (at ss with wl 2 the loop lands at 448.5 mV
and the row is met). Each mV between the two CMs costs about 1.5 mV at the outer thresholds, and up to
11 mV remain with the CMs matched, so the row needs the held CM at the decision within a few mV of the
ladder's centre at every corner (the integrator's CM loop, or a ladder centred on what the loop holds), or
a comparator whose threshold gain does not follow the CM (slvt input devices, tried as a draft on
comparators 4, 1, 7, left 29 mV at ss and 18 mV at ff: not enough, and not measured on the block bench).
