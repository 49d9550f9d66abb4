# Lane: the pads' and supplies' window fell short of whole PRBS7 periods

**Seen.** The test of the window's mean (tests/test_lane_energy.py, `1 + cos` over one PRBS7 period on a
2.5 ps grid not aligned with the window, 2026-12-21) gave 0.9996849 against 1 with the window of commit
32073ff (`.venv/bin/python build/lane_tests/head_findings.py`, a scratch script, not committed, that runs
that commit's bench/lane.py from `git archive HEAD`): an error of 3.2e-4 of the swing.

**Cause.** `analyse` averaged over the samples inside [t_b - n x 127 UI, t_b] and divided by their own span,
so the window began up to one time step late and ended up to one step early (0.2 to 2.3 ps at each end of
7937.5 ps on the saved decks). The pads carry a 0.2 V swing, so the missing edges moved a deck's mean
differential by up to 0.07 mV; the supplies' ripple moved the power by 17 to 180 ppm.

**Fix (bench/lane.py).** `window_mean` integrates over exactly [t0, t1], the values at both ends interpolated
between the samples around them; the pads, the power and the LSB use it. Re-analysed on the saved decks of
run CI-32073ff (no simulation: `.venv/bin/python build/lane_tests/reanalyse.py OUT.json`, scratch, calling
bench/lane.py's `read_table`, `analyse` and `figures` on /work/ref/ci-32073ff/spec/lane/<corner>/deck0..3/lane.txt
with each corner's printed trims), against the run's printed figures:

| corner | energy_pj_per_bit | pad_mean_diff_mv | pad_cm_err_mv |
|---|---|---|---|
| tt | 0.17386 -> 0.173881 | 2.90223 -> 2.86156 | 0.0639518 -> 0.0631043 |
| ss | 0.175554 -> 0.175557 | 3.11827 -> 3.07449 | 0.0800268 -> 0.0801159 |
| ff | 0.211274 -> 0.211312 | 2.64118 -> 2.60956 | 0.0608835 -> 0.0604084 |
| ss, wl 2 | 0.179831 -> 0.179836 | 3.13265 -> 3.08672 | 0.0667067 -> 0.064813 |

Every other printed figure is unchanged to its six digits, and with the old window put back in the scratch
script (its `old-window` argument) all 25 figures of each corner equal the run's.

**Checked, not changed.** A whole number of PRBS7 periods is not a whole number of 4 GHz clock periods
(127 UI = 31.75 T_CK). Sliding a 127 UI window over one clock period moves the mean power by at most 1.1 uW
on VDDA and 0.7 uW on VDDCK at tt (1.5 and 0.7 uW at ff), at most 0.07 % of either (deck 0 of the same run,
scratch `build/lane_tests/window_clock.py`).

**Command.** `.venv/bin/python -m pytest -q tests/test_lane_energy.py tests/test_lane_pads.py`
