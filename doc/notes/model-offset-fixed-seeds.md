# Model: comparator 4's offset on seeds fixed before their results, and the lane's stated nominals

Issue "Offset after trim", item 4; architecture, section 6; design review P7, P13 and the fifth round.

**Seen.** Bench model estimated comparator 4's worst offset after trim of 200 seeds as the larger of a
normal fit of seeds 1-24 and the worse of seeds 41 and 136 (note "Model: the build's CPU and its own offset
and noise runs"). Seeds 41 and 136 were kept because a hand run of all 200 at position 4 found them worst on
the cell of that run: a choice made after reading results, which describes that cell only (architecture,
section 6). The lane and the eye map took the table OFFSET_NOISE, typed in from hand runs by corner (note
"Model: comparator 4's offset and the comparator's noise at the corner"), which section 6 rules out for them.

**Cause.** On that cell the worst at position 4 came from the binary trim's middle carry, a tail of a few
seeds in 200 that a normal fit of 24 seeds did not see; keeping the seeds that showed it covered the tail of
that cell only, and the table gave the lane and the eye map one cell's run figures as if they were the
design's.

**Fix.**

1. *Bench model's seed set.* Seeds 1-26 at position 4, in two decks of 13: the same count and decks as
   before, fixed before any of their results were read (the first 26 seeds; no seed chosen for what a run
   showed). OWN_WORST is gone. The estimate of the worst of 200 is the offset bench's `worst_of` over all 26:
   |mean| + 2.807 x sigma, sigma the 95 % upper confidence bound of the sample's (chi-square, 25 degrees of
   freedom), 2.807 the level a normal passes at either sign once in 200 draws; never below the set's own
   worst. Beside it the bench prints Grubbs' two-sided test at 5 % of the seed farthest from the set's mean
   (figures `offset_c4_grubbs_g` against `offset_c4_grubbs_crit`, 2.84 for 26 seeds; the seed and its code
   on the "# noise sources" line): a seed beyond the level shows a tail heavier than the fit's, which the
   estimate then understates. The figures `offset_c4_seeds`, `offset_c4_worst_mv`, `offset_c4_sigma_mv`,
   `offset_c4_mean_mv` and `offset_c4_reruns` replace `offset_c4_fit_*` and `offset_c4_worst_seeds_mv`.
   The trimmed offset of a seed is the offset bench's since the lead's change to it (merged here): the
   nearer of the trips at the search's code c and at c + 1.
2. *The lane's and the eye map's nominals.* They build the model for held values and centre codes only,
   skip the comparator's runs, and take two stated values, the same at every corner (model/__init__.py):
   - `NOMINAL_OFFSET` = 2.0 mV: half of sacmp's largest trim step (step at most 4 mV, architecture section
     2), what the nearer-code search leaves at comparator 4, where calibration and use agree (section 3,
     "The nearer code", and the budget of a threshold after calibration). It enters only the statistical
     eye: the eye map's printed `model_log10_ber_c<k>`; no row reads it.
   - `NOMINAL_NOISE` = 1.5 mV rms: sacmp's noise budget, referred to the held node (section 2: sacmp and
     "Signal"). It is a bound that the design must meet, not a figure of one cell; the cell today is above
     it (1.78-2.27 mV in bench model's own runs, pending row budget_sacmp_noise). It enters the centre rule's
     3-sigma margin (`Model.centre_codes`, the lane's `model_centre_code_s<k>` and the eye map's centre and
     load codes), the slice table's `noise_mv` line, whose Gaussian noise the logic's training adds to each
     held value, and the eye map's error rates.

## The trained codes, old against new

The lane's model-and-training step (what `bench/lane.py --train-only` runs) on one build a corner, once
with the nominals and once with the former table's values in their place: `model.build`, then
`export_logic.write_table` at PHASE_PS 36 and `train.train` (the logic, case train_tt, noise seed 1), with
the model's sigma recomputed for each noise value from the same build's CTLE and integrator terms. Script
build/codes/compare.py (below), 2026-12-22 21:47-22:24, on commit 8c7a578's cells (those of commit aa519ac),
run twice (the second with the open runs printed; every code equal in both):

| corner | noise: old -> new (mV; sigma at the held node) | model_centre_code old -> new | trim codes (logic, seed 1) old -> new |
|---|---|---|---|
| tt | 1.745 -> 1.5 (2.020 -> 1.813) | 19 18 18 19, equal | 21 21 21 22, equal |
| ss | 2.054 -> 1.5 (2.267 -> 1.780) | 49 49 49 49 -> 49 **48** 49 49 | 46 46 47 47 -> 46 46 **46** 47 |
| ff | 1.820 -> 1.5 (2.275 -> 2.028) | 24 23 22 23 -> 24 23 22 **24** | 26 25 26 27 -> 26 **26** 26 27 |
| ss, wl 2 | 1.856 -> 1.5 (2.122 -> 1.819) | 42 41 43 43 -> 42 41 **42** 43 | 40 39 39 40, equal |

The old column repeats the codes of the lane's earlier runs (tt 19 18 18 19 and 21 21 21 22; ss wl 2
42 41 43 43). At ss wl 2 the training with the new table printed one failed check, train_h1_thresholds
(h1 0.500 LSB picks code 5, the model's 0.334 picks 4), the tie of pending row dfe_h1_resolution; it is
printed, READY was reached, and no row holds it.

**Why the model's centre codes move.** The rule takes the middle, rounded down, of the widest run of codes
open by 3 sigma. At ss, ff and ss wl 2 that run reaches an end of the trim span (it is wider than the span
can scan), so its middle moves by half of whatever its inner edge moves, and 3 sigma falls by 0.7-1.5 mV:

| corner | open runs s0..s3 at 3 sigma, old | new | slice that moves |
|---|---|---|---|
| ss (bit assignment 1) | 35..63 35..63 35..63 36..63 | 35..63 34..63 35..63 35..63 | s1: (35 + 63) // 2 = 49 -> (34 + 63) // 2 = 48 |
| ff (assignment 0) | 0..49 0..47 0..45 0..47 | 0..49 0..47 0..45 0..48 | s3: 23 -> 24 |
| ss, wl 2 (assignment 1) | 22..63 21..62 23..63 23..63 | 22..63 20..62 22..63 23..63 | s2: 43 -> 42 |

At tt the runs do not reach an end and every centre stays. The eye map takes slice 0's centre (equal at every
corner) and slices 1-3's as its load slices' codes: at ss slice 1's load moves from 49 to 48 and at ff slice
3's from 23 to 24.

**Why the trained codes move.** The logic's training adds the table's noise as Gaussian draws from a fixed
seed. Run on the same tables with seeds 1-8 (build/codes/seeds.py, below, 54 CPU-s), the trained codes
spread by one code at every corner with either table, the noise level unchanged:

| corner | old table: codes (seeds of 8) | new table |
|---|---|---|
| tt | 21 21 21 21 (6), 21 21 21 22 (2) | the same, seed for seed |
| ss | 46 46 46 47 (3), 46 46 47 47 (5) | 46 46 46 47 (8) |
| ff | 26 25 26 27 (2), 26 26 26 26 (2), 26 26 26 27 (3), 26 26 27 27 (1) | 26 25 26 27 (1), 26 26 26 26 (1), 26 26 26 27 (5), 26 26 27 27 (1) |
| ss, wl 2 | 39 39 40 40 (3), 40 39 39 40 (2), 40 39 40 40 (3) | 39 39 40 40 (4), 40 39 39 40 (3), 40 39 40 40 (1) |

So the one-code moves at ss (slice 2) and ff (slice 1) lie within what the noise draw alone does to the
trained code: those slices' codes sit on a tie of the eye scan's vote, and the nominal settles which side
seed 1 takes. The lane's decks at ss and ff run those codes; the lane was not run here.

With main's logic of commit ae614aa merged (offset_cal's nearer code, note "logic: the nearer code"), the
same tables trained at seeds 1-8 (`build/codes/seeds.py cellA_logic2 8`, the tables copied, 40 CPU-s)
give at seed 1, old -> new: tt 21 21 21 22, equal; ss 46 46 46 47, equal; ff 27 25 26 27 -> 27 **26** 26
27; ss wl 2 40 39 39 40, equal. Over the eight seeds each table again spreads by one code on one to four
slices (tt slice 3: 21 or 22 with either table; ss slices 0 and 2; ff all four; ss wl 2 slices 0
and 2), so the move at ff is again one the noise draw alone makes.

**On the new cell** (commit e89bcf9: sacmp-trim's cell and main's logic of commit b2d550c, with offset_cal's
nearer code), the same comparison (`build/codes/compare.py C W cellB`, 23:47-00:04, the noise seeds by
`build/codes/seeds.py cellB 8`, 77 CPU-s):

| corner | model_centre_code old -> new | trim codes, seed 1, old -> new | trim codes over seeds 1-8, old; new |
|---|---|---|---|
| tt | 19 18 18 19, equal | 21 21 21 22, equal | the same eight codes with either table |
| ss | 49 49 49 49 -> 49 **48** 49 49 | 46 46 46 47, equal | slices 0 and 2 spread 46-47; the same |
| ff | 24 23 22 24, equal | 26 26 26 27, equal | slices 1-3 spread by one; slices 0, 2 and 3 |
| ss, wl 2 | 42 41 42 43, equal | 40 39 39 40 -> **39** 39 39 40 | slices 0 and 2 spread 39-40; slices 0 and 2 |

The open runs at ss are those of the former cell (assignment 1: 35..63 35..63 35..63 36..63 -> 35..63
34..63 35..63 35..63), so slice 1's centre moves from 49 to 48 for the same reason; at ss wl 2 slice 0's
trained code moves by one, within what seeds 1-8 give with either table. At ss wl 2 both tables' trainings
print train_h1_thresholds (h1 0.500 LSB, the model's 0.341), READY reached.

## Bench model and the hand runs

**On the cells of commit aa519ac (sacmp with its binary trim, before the trim without gaps).** By hand,
2026-12-22, the other helpers' runs sharing the machine (load average about 3): `.venv/bin/python
bench/model.py --corner C --tag cellA`, at tt on commit a995b58 (22:07-22:13) and at ss and ff on commit
5a81c8d (22:33-22:39; the two differ only in the printed tail check, not in the estimate); then the offset
bench on every seed at position 4 at tt (commit 5a81c8d, 22:27-22:32):

| corner | seeds 1-26: worst (seed, final code), sigma, mean (mV) | estimate (mV) | Grubbs G / level | noise sacmp, total (mV) | eye width (UI), height (mV) | centre codes | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | 9.25 (3, 31), 2.48, -1.12 | 10.21 | 3.29 / 2.84 | 1.859, 2.119 | 0.448, 65.9 | 19 18 18 19 | 371.6 |
| ss | 8.75 (3, 32), 2.60, +0.06 | 9.62 | 3.34 / 2.84 | 2.274, 2.468 | 0.296, 33.4 | 49 49 49 49 | 354.5 |
| ff | 8.75 (3, 31), 2.57, -0.94 | 10.38 | 3.04 / 2.84 | 1.781, 2.244 | 0, 0 | 24 23 22 23 | 387.8 |

(At tt the run printed the former check, the fit's level once in 26 seeds; G is computed here from the hand
run's seeds 1-26, whose worst, sigma, mean and estimate repeat the build's to the digits printed: the
same decks, 1-13 and 14-26.)

All 200 seeds at position 4 (`.venv/bin/python bench/offset.py --corner C --position 4 --seeds 1-200
--jobs 3 --dir build/p4_C_cellA`; tt on commit 5a81c8d, 22:27-22:32; ss and ff on commit 82267c1,
23:05-23:12):

| corner | worst (seed, search's code -> final, step c -> c + 1) | next worst | sigma, mean | above the estimate | cpu_s |
|---|---|---|---|---|---|
| tt | 21.75 mV (136, 31 -> 32, 44.5 mV) | 9.25 (32 and 3) | 2.57, +0.00 | 1 of 200 (est. 10.21) | 676.3 |
| ss | 20.75 (136, 31 -> 32, 43.5) | 8.75 (3) | 2.52, +0.16 | 1 (est. 9.62) | 555.0 |
| ff | 22.75 (136, 31 -> 32, 46.5) | 8.75 (3) | 2.66, -0.16 | 1 (est. 10.38) | 627.4 |

At every corner one seed of 200 lies above the estimate, seed 136 in the gap at the trim's middle carry,
and the estimate understates the worst of 200 by half. Seed 3, the set's own worst, sits at the same carry
(step 20.5-22 mV), and Grubbs' test flagged the set at every corner: what the basis below says of a trim
with gaps. The nearer code (the lead's offset bench) already takes the worst at position 4 from 22.75 /
22.75 / 23.75 mV (note "Model: comparator 4's offset and the comparator's noise at the corner") to 21.75 /
20.75 / 22.75 mV and no further: seed 136's zero falls near the middle of a 43.5-46.5 mV gap (at tt
-22.75 mV at code 31, +21.75 at 32), so either code leaves about half of it.

**On the new cell (sacmp-trim's commit 6bea6f8: the offset trim of resistor units, 40 device lines),
merged with main's b2d550c (the offset bench's compiled loop) as commit e89bcf9.** By hand, 2026-12-22,
one run at a time, other helpers' runs sharing the machine: `.venv/bin/python bench/model.py --corner C
--tag cellB` (tt 23:25-23:28, ss 23:28-23:31, ff 23:31-23:35), then `.venv/bin/python bench/offset.py
--corner C --position 4 --seeds 1-200 --jobs 3 --dir build/p4_C` (tt 23:38-23:40, ss 23:40-23:42, ff
23:42-23:44).

Bench model:

| corner | seeds 1-26: worst (seed, final code), sigma, mean (mV) | estimate (mV) | Grubbs G / level | noise sacmp, total (mV) | eye width (UI), height (mV) | lane lags (UI) | centre codes | cpu_s (offset decks) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.25 (17, 34), 1.13, -0.42 | **4.58** | 2.36 / 2.84 | 2.076, 2.307 | **0.480**, 66.8 | 0.504 | 19 18 18 19 | 331.3 (47.6) |
| ss | 4.75 (12, 33), 2.09, 0.00 | **7.67** | 2.27 / 2.84 | **8.405**, 8.460 | **0**, 0 | 0 | 52 51 51 52 | 319.3 (41.5) |
| ff | 2.25 (2, 43), 1.23, -0.48 | **5.01** | 1.43 / 2.84 | 1.590, 2.085 | **0.208**, 16.5 | 0.256 | 24 23 22 24 | 380.3 (57.3) |

Main cursor 148.5 / 119.3 / 96.6 mV, integrator gain 0.833 / 0.601 / 0.681. No set has an outlier by
Grubbs' test. The comparator's noise at ss is the bench's decision-based estimate with P(1) 0.510 at +1.5
mV and 0.370 at -1.5 mV over 100 decisions a side (at tt 0.760 / 0.230, at ff 0.860 / 0.210; on the former
cell at ss 0.730 / 0.240, 2.274 mV): 8.4 mV, four times the other corners', closes the ss eye whatever the
offset. It was not looked into here (it is the comparator's figure, not the offset's); with 100 decisions a
side the estimate is loose at that slope (each fraction moved by one binomial standard error, towards or
away from the other, gives 4.9 to 28 mV).

All 200 seeds at position 4, against the estimate from seeds 1-26 (the hand run's seeds 1-26 repeat the
build's worst, sigma, mean and estimate to the digits printed: the same decks and cell):

| corner | hand run's worst (seeds, search's code -> final, step c -> c + 1) | estimate | seeds above it | sigma, mean (200) | largest step c -> c + 1 | cpu_s |
|---|---|---|---|---|---|---|
| tt | **5.25** mV (98: 31 -> 32, 13.5; 83: 31 -> 31, 10.5) | 4.58 | 2 of 200 | 1.42, -0.24 | 15.0 | 343.3 |
| ss | **5.25** (98 at 31 -> 32, and 94, 81, 71, 28 at codes 33-40) | 7.67 | 0 | 2.32, +0.04 | 21.0 | 319.7 |
| ff | **5.75** (98: 31 -> 31, 13.0) | 5.01 | 1 | 1.31, -0.14 | 13.0 | 335.5 |

So on the new cell the worst at position 4 is 5.25 / 5.25 / 5.75 mV (against 21.75 / 20.75 / 22.75 on the
former cell with the same bench), and the estimate from the fixed set is 0.67 mV short at tt and 0.74 mV
short at ff, 2.42 mV above at ss. The seeds above it are those at the trim's middle carry (codes 31/32,
steps 10.5-13.5 mV, about 3-4 nominal steps): the carry still opens a small gap (note in sacmp-trim's
commit: "the 31/32 carry still spreads over the mismatch run"), and over all 200 Grubbs' test flags it at tt
(G 3.86) and ff (4.29) against 3.61, not at ss (2.28). 26 seeds held none of those seeds.

**What the shortfall costs at ff, and what closes ss.** The model of the same cell, built as the lane builds
it and its statistical eye taken with given values (`EYES=... build/codes/compare.py C 1 cellB`, 23:51-00:00;
the block runs are bench model's, so the eye repeats its figures at its own values):

| corner | offset, comparator noise (mV) | eye width (UI), height (mV) | lane lags (UI) |
|---|---|---|---|
| ff | 5.014, 1.590 (bench model's own) | 0.208, 16.5 | 0.256 |
| ff | **5.75** (the hand run's worst), 1.590 | **0.176**, 16.5 | 0.240 |
| ss | 7.671, 8.405 (bench model's own) | 0, 0 | 0 |
| ss | 7.671, 2.076 (the new cell's own figure at tt) | 0.344, 34.6 | 0.376 |

At ff the row model_eye_width (0.2 UI) is met on the estimate and missed on the worst of 200 seeds: the
estimate's 0.74 mV shortfall is the difference. At ss the comparator's noise figure alone closes the eye.

## What the basis assumes

The fit treats the 26 trimmed offsets as normal draws. With a trim without gaps and the nearer code, a
seed's trimmed offset lies within about half the step around its trip plus the decision's memory (at most
0.5 mV), so the offsets are bounded and the normal fit with its bound is conservative: a uniform spread of
half-width h has sigma 0.58 h, and the fit's level, 2.807 x sigma's upper bound (1.31 x sigma for 25 degrees
of freedom), lies near 2.1 h. A gap at a carry leaves the seeds whose zero falls in it with up to half the
gap: a tail of a few seeds in 200 that 26 seeds seldom hold, which the fit does not see. Grubbs' test
flags such a seed when the set holds one; when it holds none, only the hand run of all 200 at position 4
after each change of sacmp (section 6) checks the estimate.

On the new cell that is what happened: its 31/32 carry still steps 10.5-15 mV at tt and ff (architecture
section 3's "no gap" asks for at most twice the nominal step), a few seeds in 200 fall in it, none of seeds 1-26 did, and
the estimate came out 0.67-0.74 mV short there; at ss the steps spread more evenly (sigma 2.32 mV over 200)
and the fit lies 2.42 mV above the worst. So for this cell the estimate is not a bound at tt and ff, and
model_eye_width at ff rests on that shortfall (0.208 UI on the estimate, 0.176 at the worst of 200). A
carry that meets "no gap" removes the tail that the fit misses. Not changed here: a larger fixed set
(the offset decks cost about 45-57 CPU-s for 26 seeds now) or a basis that bounds the worst by the
largest step around each seed's code; the lead's choice, with the cost in budget_model_cpu.

Not run: bench model and the hand run at ss with wl 2 (the estimate there is not a sign-off figure); the
lane's decks and the eye map's decks on the new codes; the comparator's noise at ss beyond bench model's
own pass.

**Commands.**

    .venv/bin/python bench/model.py --corner C --tag cellA|cellB          # one at a time; 320-390 CPU-s
    .venv/bin/python bench/offset.py --corner C --position 4 --seeds 1-200 --jobs 3 --dir build/p4_C   # cellA runs: build/p4_C_cellA
    .venv/bin/python build/codes/compare.py C W RUN     # C W: tt 1, ss 1, ff 1, ss 2; 250-300 CPU-s a corner
    EYES="5.01446:1.59004,5.75:1.59004" .venv/bin/python build/codes/compare.py ff 1 cellB   # the eye at given values
    EYES="7.67121:8.40519,7.67121:2.07591" .venv/bin/python build/codes/compare.py ss 1 cellB
    .venv/bin/python build/codes/seeds.py RUN 8         # the training at seeds 1-8 on compare.py's tables

build/codes/compare.py and build/codes/seeds.py (kept outside the repository; their whole text as run for
cellB; the cellA runs had neither the open runs' line nor EYES, the cellA2 run had the open runs' line):

    # The lane's model-and-training step (bench/lane.py before its decks) on one build at the corner, once with
    # the stated nominals (this tree) and once with the former hand table's values in their place.
    import copy
    import os
    import sys
    from pathlib import Path

    import numpy as np

    ROOT = Path.cwd()
    sys.path.insert(0, str(ROOT / "bench"))
    sys.path.insert(0, str(ROOT))
    import model  # noqa: E402
    import common  # noqa: E402
    import lane  # noqa: E402
    import train  # noqa: E402
    from model import export_logic  # noqa: E402

    OLD = {("tt", 1.0): (22.75e-3, 1.745e-3), ("ss", 1.0): (22.75e-3, 2.054e-3),
           ("ff", 1.0): (23.75e-3, 1.820e-3), ("ss", 2.0): (21.75e-3, 1.856e-3)}   # the former OFFSET_NOISE
    c = common.corner(sys.argv[1], float(sys.argv[2]))
    cn = export_logic.corner_name(c)
    wd = ROOT / "build" / "codes" / sys.argv[3] / cn
    m = model.build(c, wd / "model", log=lambda *x, **y: None)
    var_rest = m.sigma ** 2 - model.NOMINAL_NOISE ** 2
    for tag, (off, noise) in (("new", (model.NOMINAL_OFFSET, model.NOMINAL_NOISE)), ("old", OLD[(c["name"], c["wl"])])):
        mm = copy.copy(m)
        mm.offset, mm.sigma, mm._fig = off, float(np.sqrt(var_rest + noise ** 2)), None
        table = wd / tag / f"slice_{cn}.tsv"
        centres = export_logic.write_table(mm, lane.PHASE_PS, table)
        tr = train.train(table, wd / tag / "train")
        thr = (np.arange(1, 8) - 4) * mm.lsb
        maps = {o: [mm.scan_map(lane.PHASE_PS, k, o=o) for k in range(4)] for o in (0, 1)}
        runs = {o: [model.centre_code(model.open_codes(lo1, hi0, thr, 3 * mm.sigma)) for lo1, hi0 in maps[o]]
                for o in (0, 1)}
        print(f"{cn} {tag}: open runs at 3 sigma " + "; ".join(
            f"assignment {o}: " + " ".join("none" if r is None else f"{r[0][0]}..{r[0][1]}" for r in runs[o])
            for o in (0, 1)), flush=True)
        print(f"{cn} {tag}: offset {off * 1e3:.2f} mV noise_sacmp {noise * 1e3:.3f} mV sigma {mm.sigma * 1e3:.4f} mV "
              f"model_centre_code {' '.join(map(str, centres))} trim_code {' '.join(map(str, tr['trims']))} "
              f"ready {int(tr['ready'])} failures {len(tr['failures'])} {'; '.join(tr['failures'])}", flush=True)
    # EYES="OFF_MV:NOISE_MV,...": the statistical eye's figures (bench model's figures()) with those values
    for pair in filter(None, os.environ.get("EYES", "").split(",")):
        off, noise = (float(x) * 1e-3 for x in pair.split(":"))
        mm = copy.copy(m)
        mm.offset, mm.sigma, mm._fig = off, float(np.sqrt(var_rest + noise ** 2)), None
        f = mm.figures()
        print(f"{cn} eye at offset {off * 1e3:.3f} mV, noise_sacmp {noise * 1e3:.3f} mV (sigma {mm.sigma * 1e3:.4f} mV): "
              f"eye_width_ui {f['eye_width_ui']:.3f} eye_height_mv {f['eye_height_mv']:.2f} "
              f"eye_width_lane_lags_ui {f['eye_width_lane_lags_ui']:.3f}", flush=True)

    # The logic's training (bench/train.py's case train_tt) on the tables compare.py wrote, at the logic's noise
    # seeds 1..N: the trained codes' spread with the noise draw alone.
    import sys
    from collections import Counter
    from pathlib import Path

    ROOT = Path.cwd()
    sys.path.insert(0, str(ROOT / "bench"))
    import logic  # noqa: E402
    import train  # noqa: E402

    run, n = sys.argv[1], int(sys.argv[2])
    base = ROOT / "build" / "codes" / run
    wd = base / "seeds"
    wd.mkdir(parents=True, exist_ok=True)
    exe = logic.build(wd, defines=train.TRAIN_ONLY)
    for cn in ("tt", "ss", "ff", "ss_wl2"):
        for tag in ("old", "new"):
            table = base / cn / tag / f"slice_{cn}.tsv"
            _, _, _, _, eye_centres = logic.prepare(table)
            got = []
            for seed in range(1, n + 1):
                _, rc, text, _ = logic.run_case(exe, wd, train.CASE, str(table), 0, eye_centres[0], None, seed=seed)
                checks, figs, ended = logic.parse_case(train.CASE, text)
                ok = rc == 0 and ended and any(r[0] == "PASS" and r[1] == "train_ready" for r in checks)
                got.append(" ".join(str(int(figs[f"trim_apb_s{k}"])) for k in range(4)) if ok else "no READY")
            print(f"{cn} {tag}: " + "; ".join(f"{k} x{v}" for k, v in sorted(Counter(got).items()))
                  + f"  (seeds 1-{n}: {', '.join(got)})", flush=True)

## On the cell as committed (the 4-fin precharge, commit d66362f), run CI-bf8ad35 and the hand check

Bench model in run CI-bf8ad35 (clean clone of commit bf8ad35, 2026-12-23; seeds 1-26 at position 4, the
offset bench with the nearer code; at ff its aperture deck's operating point converged on the rerun of note
"Decks whose operating point failed under noopiter"):

| corner | seeds 1-26: worst, sigma, mean (mV) | estimate (mV) | Grubbs G / level | noise sacmp, total (mV) | eye width (UI), height (mV) |
|---|---|---|---|---|---|
| tt | 1.25, 0.97, -0.21 | 3.77 | 1.51 / 2.84 | 1.710, 1.987 | 0.496, 67.8 |
| ss | 2.75, 1.49, -0.63 | 6.11 | 1.42 / 2.84 | 2.776, 2.940 | 0.320, 29.1 |
| ff | 2.25, 1.16, +0.06 | 4.31 | 1.99 / 2.84 | 1.552, 2.060 | 0.224, 16.2 |

The hand check, all 200 seeds at position 4 on this tree (commit bf8ad35), beside that run, 2026-12-23
01:10-01:30: `.venv/bin/python bench/offset.py --corner C --position 4 --seeds 1-200 --jobs 2 --dir
build/p4_final_C` (ss with `--jobs 3`):

| corner | worst (mV) | seeds above the estimate | sigma, mean (mV) | largest step c -> c + 1 (mV) | cpu_s |
|---|---|---|---|---|---|
| tt | 5.75 (seed 98, 31 -> 32) | 2 of 200: 83 (-4.25 at 31), 98 (+5.75 at 32) | 1.24, -0.03 | 13.5 | 348.3 |
| ff | 5.75 (seed 98, at 31) | 1: 98 (-5.75 at 31) | 1.28, -0.08 | 13.0 | 336.9 |
| ss | 5.75 (seed 54, 31 -> 32) | 0 | 1.72, -0.22 | 18.0 | 308.7 |

So the fixed set's estimate is 2.0 / 1.4 mV short of the worst of 200 at tt / ff, the shortfall being the
seeds at the 31/32 carry, which seeds 1-26 do not hold. With 5.75 mV in place of the estimate the ff eye
would be narrower than 0.224 UI: not run on this cell; on the 3-fin draft 5.75 mV gave 0.176 UI, below the
row. The row is judged on the bench's own estimate, as section 6 asks; this check says by how much that
estimate falls short, and the pending list keeps it (model_offset_estimate).

## On the steered trim in cells of four units (2026-12-23)

The hand check again, all 200 seeds at position 4 on the steered trim (note "sacmp: a trim without gaps",
section "Steered units"), by hand 2026-12-23 04:12-04:30, beside a lane run at tt and each other:
`.venv/bin/python bench/offset.py --corner C --position 4 --seeds 1-200 --jobs 2 --dir build/p4_C`.

| corner | worst (mV) | sigma, mean (mV) | seeds 1-26 alone: worst, sigma, mean | largest step c -> c + 1 (mV) | seeds at an end code | cpu_s |
|---|---|---|---|---|---|---|
| tt | 1.75 (seed 7, code 32) | 0.92, -0.08 | 1.75, 0.96, -0.10 | 4.00 | 0 | 384.7 |
| ss | 2.75 (seed 22, code 29) | 1.25, -0.08 | 2.75, 1.17, -0.35 | 6.50 | 0 | 406.1 |
| ff | 1.75 (seed 6, code 47) | 0.92, -0.14 | 1.75, 1.11, -0.27 | 4.00 | 0 | 543.2 (2 reruns) |

On this cell the worst of 200 at position 4 lies within the fixed set's own worst at each corner: the
carry's seeds that the set did not hold (83 and 98 on the cell before) are gone with the carry's spread.
The bench's estimate from seeds 1-26 (a normal fit's level passed once in 200, never below the set's own
worst) is then at least the worst of 200 here. In run CI-b3cf160 (clean clone of commit b3cf160, 2026-12-23)
bench model gave 3.61 / 4.66 / 4.02 mV at tt / ss / ff (seeds 1-26: worst 1.75 / 2.75 / 1.75, sigma 0.96 /
1.17 / 1.09 mV; Grubbs G 1.73 / 2.21 / 1.63 against 2.84), above the hand check's 1.75 / 2.75 / 1.75, and
model_eye_width 0.504 / 0.384 / 0.248 UI on it (the stretch 0.3 missed at ff); the pending row
model_offset_estimate is removed.
