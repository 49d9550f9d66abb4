# Residue: the held CM moves with mismatch, and the outer thresholds move with it

**Seen.** The residue bench at tt (`python3 bench/residue.py --corner tt --seeds 1-4 --jobs 2`,
2026-12-20, 16:44-17:01, on the integrator without its source lift, as commit 0f58c28 holds it; run again
17:01-17:17 with the same cells and the same figures to the last digit; table in
build/residue_s1-4_tt/residue_table.tsv): comparator 4 within 4.8 mV
at every seed, the outer comparators up to 96 mV off. The held CM at CKC's rise during the bisections,
read from each deck's waveform, was 428.8 / 516.5 / 516.8 / 456.8 mV for seeds 1-4 (VCMH 450 mV), and
the residues follow it: seeds 2 and 3 (CM ~66 mV high) have every outer threshold pulled toward zero
(j = 1: +91.7 and +95.8 mV; j = 7: -84.5 and -88.1 mV) and a held-over-input gain of 0.55-0.59; seed 1
(CM 21 mV low) has them pushed out (j = 1: -25.5, j = 2: -36.7 mV), gain 0.92; seed 4 (CM 7 mV high) stays
within 24.7 mV. Seed 1 on the integrator before (with its source lift, commit 3fc6ec5;
`python3 bench/residue.py --corner tt --seeds 1`, 16:36-16:44) held its CM at 481.9 mV and its outer
thresholds were compressed by 25-55 mV.

**Cause.** The held CM is set by the integrator's CM detector (sense devices of 2 fins, reference device
of 4 fins): their threshold mismatch (26 mV / sqrt(2) = 18 mV a sense device) moves the detector's balance,
and so the held CM, by tens of mV from seed to seed; source degeneration does not reduce it (it divides
the current, not the offset in volts). The calibration does not see it: in CAL every reference pair is at
VCMH and the code zeroes each comparator at zero signal whatever the held CM. In use a held CM above the
ladder's centre makes the signal pair stronger than the reference pair, so each threshold is scaled by
less than one (compressed); below it, by more than one. The outer comparators carry the most: here about
1.3 mV of residue a mV of held CM at j = 1 and 7, the same order as the flash bench's ~1.6 (ss) to ~4.2
(ff) mV a mV (note "flash: the held CM at the decision still moves with the corner").

**Fix.** Not in this bench: the held CM's spread under mismatch is the integrator's (larger detector
devices, a sense that follows VCMH more tightly), or the ladder's centre would have to follow the held
CM; the lead's call with the integrator's owner. The bench prints held_cm_mv and ctle_cm_mv (means over
the seeds) beside the residue so that the effect stays visible; the table keeps each seed's codes, trips
and residues.

**Without mismatch** (`python3 bench/residue.py --corner tt --seeds 1 --sigma-mv 0`, and the same with
`--ctle 0.5`, ideal CTLE outputs; 17:17-17:24, commit 0f58c28's cells): held CM 456.3 mV (456.0), IOS 15,
every OS code 32, residue 3.5 / 9.6 / 24.7 / 1.6 / 14.6 / 6.6 / 0.9 mV for j = 1..7 (3.2 / 10.0 / 24.9 /
1.6 / 14.9 / 5.7 / 0.5 with the ideal CTLE). The CTLE adds nothing here; the 24.7 mV at j = 3 and 14.6 mV
at j = 5 without any mismatch are not explained yet (the flash bench was not run on these cells by this
bench's author; a bisection that keeps a decision made one step after a large input jump would give such
a figure, and the bench does not yet test for it).
