# Model: the build's CPU and its own offset and noise runs

Issue 23, items 2 and 3; architecture, sections 6 and 7; design review P13. Runs of 2026-12-22 on this
machine, the other helpers' lane decks sharing it (load average 4-9 on the 8 cores): CPU-seconds here move
by up to 2 times with the load, so cuts are given by ngspice's counts (`rusage all`), which the load does
not move, and by runs side by side.

**Seen.** Bench model cost 433.8 CPU-s at tt by hand (commit 9896193 in its own worktree, run `base`, 01:53,
load 4-6: `cpu_s_blocks` 364.5, the rest Python) and 453-502 CPU-s in the clean-clone sign-off; the lane's
and the eye map's builds 7.4 CPU-minutes there. Where it went:

| part | transient iterations | time points | CPU-s in run `base` |
|---|---|---|---|
| aperture run (clock path, integrator, ladder, seven sacmp; 61 cycles at 1 ps) | 56 594 | 17 380 | ~295 |
| slice 0's clock path over the 64 codes (132 periods at 2 ps) | 61 347 | 18 331 | ~53 |
| clock-path estimate at code 32 (6 periods) | 2 893 | 809 | ~10 |
| the channel's .ac (12 drives, 1 000 points) | | | 7-14 |
| the CTLE's .ac and .noise (three runs) | | | 1.7 |
| Python: the statistical eye (`figures()`, 76 error-rate evaluations) | | | ~69 (99 under `cProfile`) |
| Python: centre codes, pattern eyes, the build's arithmetic | | | ~9 |

(counts: each deck rerun as written with `rusage all`; the estimate's counts are this tree's, same deck
but for its B sources.) In the aperture run 90 % of ngspice's time is `Matrix load time` (673 OSDI
devices, 3.3 iterations a point); in the Python `stateye.pdf_sum` took 71 s and `stateye.f1` 27 s.

**Cuts taken (item 2)**, each old against new, same corner, seeds and bits:

1. *The statistical eye (Python, bench model only).* `pdf_sum` takes each row's four shifted copies as
   contiguous slices of the zero-padded PDF (the same numbers as the modular gather, which it keeps for a
   grid that would wrap); `f1` sums only over the bins where some row's PDF is not 0. On run `base`'s
   outputs: PDFs bit for bit equal, error rates within 5e-16 relative, every figure equal; `figures()` 99
   -> 37 CPU-s (the second under heavier load).
2. *KLU in the aperture run and the code sweep,* the operating point by source stepping (note "Lane: the
   operating point under KLU"): on the old aperture deck at tt every held value within 0.56 uV and every
   operating figure within 0.001 % of the default solver's, 4.6 % less CPU at the same moment. At ss with
   wl 2 (old build `bo` and this tree's `boK` side by side, 03:39-03:48, load 5-7) the centre codes 42 41
   43 43 and every slice's open run of codes are the old ones; ngspice 365.5 against 387.2 CPU-s (aperture
   288.1 against 305.2, code sweep 63.0 against 63.5). At ff its operating point met `singular matrix` at
   xbias.selb0 inside source stepping, which then completed (bench/common.py takes that as a step of the
   stepping). At tt (this tree's build `boK`, 03:49-03:54, rebuilt with the stated table against run
   `base`): eye width 0.312 / 0.344 UI equal, eye heights within 0.0003 mV, centre codes 19 18 18 19,
   pattern eyes within 0.001 mV, noise total equal to 1e-6 mV; the slice table's header equal and its
   cursors within 0.001 mV (so the logic's trained codes are those of the old table).

**Tried, kept out of the build:**

- *Fewer aperture cycles.* At tt the pulses from INT's estimated rise - 24 ps to - 9 ps and from CKC's
  estimated rise - 2 ps to + 12 ps each held 0.00-0.01 % of the aperture's sum (the estimated read lies
  7 ps after the real one), at ss 0.003-0.072 mV of ~20 mV: 61 -> 55 cycles, 56 594 -> 50 977 iterations
  with KLU. With the grid cut with the pulses, a window moved 31 ps by code 63 lost the aperture's tail
  (cursors 6.65 mV off in a first try), so the trial kept the aperture on the old span's grid (its `AP_SPAN`, removed with the trial).
  Its figures at tt (run `new1`, below) and at ss (build `boA`: block figures within 0.09 %, centre codes
  49 49 49 49, pattern eyes +0.13 / +0.29 mV) met the tolerances, and the logic's training on its tt table
  gave the old trims; but the baseline's fit moved the gain 0.2 % at tt, and at ss with wl 2 (build `boA`)
  slice 2's open run became 22..63 against 23..63 and its centre code 42 against 43 (the lane prints 42 41
  43 43 there in run CI-fa1d85c). Not taken.
- *The code sweep's PH source and trim lines as B sources* (no breakpoints): 61 347 -> 55 047 iterations,
  delays within 0.04 ps at tt; run only together with the cycles' cut at ss with wl 2. Not taken.

**Result of the tried cuts at tt** (run `base` of commit 9896193 against this tree's run `new1`, 02:10,
which ran the cut cycles, KLU and the B-source code sweep; its model rebuilt from its run folder with the
stated offset and noise, as the lane builds it; scratch script, no simulation; run `final`, 03:14, with its
own offset and noise printed the same figures):

| figure | old | new |
|---|---|---|
| eye_width_ui, eye_width_lane_lags_ui | 0.312, 0.344 | equal |
| eye_height_mv, lane lags | 66.73, 73.11 | 66.99, 73.37 (+0.27, +0.26 mV) |
| worst lags, eye centre from peak | 0.5 0.5 0.5 0.5, 0.94 ps | equal |
| centre_code_s0..s3 | 19 18 18 19 | equal |
| pattern_eye_code32_mv, pattern_eye_centre_mv | 77.44, 133.34 | 77.75, 133.65 (+0.31 mV each) |
| ph_to_int_code0/32/63_ps | 52.258 / 77.249 / 108.475 | 52.271 / 77.248 / 108.483 |
| window_ps, int_to_ckc_code32_ps | 64.313, 34.749 | equal to 0.001 % |
| integ_gain, long run, offset | 0.8173, 0.7831, -1.237 mV | +0.21 %, +0.10 %, +0.09 % |
| main_cursor_mv | 145.56 | 145.93 (+0.26 %) |
| noise ctle, integ (reset, tail, pair), total | 0.4416, 0.9171 (0.508, 0.649, 0.402), 2.0202 | +0.27 %, +0.05 % (0.00, 0.00, +0.27 %), +0.02 % |
| integ_node_cap_ff, cin_window, cin_hold | 31.874, 0.4365, 0.3354 | +0.00, +0.17, +0.07 % |
| integ_residue_pct | 0.0110 | 0.0107 (a 1e-4 share) |
| ctle gain and CM, lsb, pad pulse | | equal |

Its slice table for the logic kept its header (noise 2.02 mV, centre codes 19 18 18 19), its cursors moved
by at most 0.40 mV, and the logic's training on it (bench/train.py, case train_tt) reported trims 21 21 21
22, as on commit 9896193's table (which equals bench/logic/slice_tt.tsv byte for byte). The eye map's picked
codes at tt (its `pick_codes` on the two models) were 0, 19, 40, 41 with the open span 0..40 in both.

**Tried and not taken: the aperture run at 2 ps.** With B-source clocks (no breakpoints) the 1 ps run
moved every held value by at most 0.018 mV, but the window's pair gm, tail gm and tail current by -4 %:
they were the mean of their values at the time points in the window, and PULSE corners (PH0 falls inside
the window) bunch the points there (ngspice restarts at a tenth of the step after each breakpoint). As time
averages (trapezoid, ends interpolated; `aperture_read(..., time_avg=True)`) they no longer depend on the
points, and the run at 2 ps lies within 0.4 % of the 1 ps run on every one of them:

| figure (tt) | point mean, 1 ps PULSE | time average: 1 ps PULSE | 1 ps B source | 2 ps B source | 4 ps B source, trtol 1 |
|---|---|---|---|---|---|
| gm_in (mS) | 1.0656 | 1.0234 | 1.0233 | 1.0230 | 1.0236 |
| gm_tail (uS) | 404.0 | 391.1 | 391.0 | 392.3 | 406.9 |
| id_tail (uA) | 124.1 | 120.1 | 120.1 | 120.0 | 119.2 |
| c_in_window (fF) | 0.4372 | 0.4394 | 0.4396 | 0.4382 | 0.4025 |
| c_in_hold (fF) | 0.3356 | 0.3253 | 0.3260 | 0.3266 | 0.2542 |
| transient iterations (55 cycles, KLU) | 50 977 | | 46 484 | 27 144 | 16 559 |

At 2 ps the gain stayed within 0.03 % of 1 ps at tt, the held values within 0.76 mV, INT's rise 0.18 ps
later; at ss (run `new3` against the old 1 ps run read with time averages) the gain within 0.05 %, held
values within 0.29 mV, every operating figure within 0.21 %. The note "Model: a 2 ps time step raised the
integrator's gain by 5 %" had PULSE clocks at 2 ps. 4 ps moved the hold capacitance by 22 % and INT's rise
by 0.9 ps. With 2 ps bench model at tt (run `new2`, rebuilt with the stated table) kept the eye (0.312 UI,
66.77 mV), the centre codes and the pattern eyes (-1.59 / -0.20 mV), and at ss (run `new3`) centre codes
49 49 49 49 and pattern eyes within 1.2 mV; the measurement moved the integrator's noise terms by +2 % and
its node capacitance by -3.5 % at tt (0.1-0.4 % at ss). But the slice table's cursors moved by up to 0.81
mV and the logic's training on it reported 21 20 21 21 against 21 21 21 22 (also with its noise line held
at 2.02 mV): the lane's decks would run other codes. The setting is kept (`AP_BSRC = True`, `AP_MAXSTEP =
2e-12` in model/blocks.py) for when the lane is run on those codes; it would take the aperture to 0.48 of
the old iterations.

**Item 3: comparator 4's offset after trim and the comparator's noise from bench model's own runs.**
`model.build(c, wd, own=True)` (bench model) runs beside its block runs:

- comparator 4's offset after trim through the calibration as the offset bench runs it (bench/offset.py
  `run_deck`, every seed at position 4: the untrimmed bisection, the search from code 32 one decision a
  step, the trimmed bisection), 26 seeds in two decks of 13, and estimates the worst of 200 as the larger
  of (a) a normal fit of seeds 1-24: |mean| + 2.807 x sigma, sigma the 95 % upper confidence bound of the
  sample's (chi-square, 23 degrees of freedom), 2.807 the level a normal passes at either sign once in 200
  (offset.worst_of), and (b) the worse of seeds 41 and 136, the worst at position 4 in every hand run of all
  200 (22.75 / 22.75 / 23.75 mV at tt / ss / ff, 21.75 at ss wl 2; both end at OS code 31). The basis and
  the figures offset_c4_* are printed.
- the comparator's noise in one pass at the corner's temperature (bench/blocks/sacmp.py `noise_at_corner`:
  the trip at code 32 from the first of the block bench's trip decks, then `noise()` with kT at the corner).

Why (b): the trimmed offsets at position 4 are not normal. Seeds 1-24 at tt give a worst of 9.25 mV (seed
3, code 31), sigma 2.30 mV, mean -2.42 mV, so the fit alone estimates 10.98 mV against 22.75 mV over all
200: the tail is the trim's middle carry (note "Offset: what is left after the trim", cause 1), a few seeds
in 200, which 24 seeds seldom hold. With the fit alone the model's eye at tt opened from 0.312 to 0.456 UI
(run `new2`, seeds 1-26). Seeds 41 and 136 hold that tail for the committed cell; a changed cell needs them
found again by a hand run of all 200 at position 4 (command below), until which (a) alone stands.

| corner (run) | fit of seeds 1-24: worst, sigma, mean; estimate | seeds 41, 136 | taken | hand table | noise (hand table) |
|---|---|---|---|---|---|
| tt (new2 and a deck of 41 and 136) | 9.25, 2.30, -2.42 mV; 10.98 mV | 21.25, 22.75 mV | 22.75 mV | 22.75 | 1.745 mV (1.745) |
| ss (new3) | 13.25, 3.23, -3.33 mV | 22.75 (worse) | 22.75 mV | 22.75 | 2.054 mV (2.054) |

So bench model's figures at tt and ss with its own runs are those of the stated table (offset equal, noise
within 0.02 %), and row model_eye_width is judged on them: 0.312 UI at tt, 0 at ss. Not run: ff and ss wl 2
with the own runs.

The lane and the eye map build the model without these runs (`model.build(c, wd)`, unchanged): they take
the stated values of OFFSET_NOISE (the hand runs) for the centre rule's 3-sigma margin (Model.centre_codes),
the slice table's noise line (model/export_logic.py) and the eye map's error-rate column, and print one line
saying so.

**CPU.** ngspice's CPU by part (the decks' own accounting, `/usr/bin/time` around each ngspice; the hand runs'
own cpu_s also counts a shell that held them to two ngspice runs at a time, 10-60 s a run):

| run (load average) | aperture | code sweep | estimate, channel, CTLE | offset, 26 seeds | noise: trip, pass | Python |
|---|---|---|---|---|---|---|
| old `base` tt (4-6) | ~295 | ~53 | ~20 | - | - | ~78 |
| old build, tt (`bo`, 6-8, 02:56-03:14) | 449.0 | 102.8 | 25.3 | - | - | |
| cut cycles, B-source sweep: build, tt (`boA`, 6-7, 03:01-03:14) | 298.5 | 73.4 | 20.8 | - | - | |
| cut cycles, B-source sweep, tt (`new1`, 7-9) | 444.1 | 104.2 | 26.5 | 92.9 | 44.0, 339.1 | ~40 |
| commit 6f3c83d (cut cycles, B-source sweep), tt (`final`, 4-6, 03:14-03:21) | 262.0 | 46.5 | 17.2 | 53.1 | 23.1, 209.8 | ~28 |
| old build, ss wl 2 (`bo`, 5-7, 03:39-03:47) | 305.2 | 63.5 | 18.5 | - | - | |
| this tree (KLU only): build, ss wl 2 (`boK`, beside it) | 288.1 | 63.0 | 14.4 | - | - | |
| this tree (KLU only): build, tt (`boK`, 4-6, 03:49-03:54) | 245.4 | 56.4 | 13.9 | - | - | |
| old `base` ss (6-9, 02:39-02:56) | 486.0 | 115.7 | 24.0 | - | - | |
| cut cycles, B-source sweep: build, ss (`boA`, 6-7) | 329.0 | 77.8 | 16.6 | - | - | |
| the 2 ps trial, tt build (`bo`, beside old `bo`) | 185.7 | 91.3 | 25.0 | - | - | |
| the 2 ps trial, ss (`new3`, beside old `base` ss) | 246.1 | 106.3 | 30.7 | 101.8 | 44.6, 349.0 | |

The cut taken (KLU) leaves the build at 0.94 of the old ngspice CPU side by side (ss wl 2) and the Python
of bench model at about a third: the lane's and the eye map's build stays at about 7 CPU-minutes under the
sign-off's load against the 2 asked: **not met.** The cut cycles with the B-source sweep (runs `final`
against `base` at the same load: aperture 0.89, sweep 0.88; the build runs `boA` against `bo`, not at the
same moments: 0.66-0.71) would have taken it to about 0.9; the 2 ps trial to about 0.52-0.61 (aperture 0.41-
0.51 of the old CPU side by side), still about 4 CPU-minutes. What remains is the aperture's 24 settling
cycles at 1 ps (44 % of its cycles, note "Model: the integrator's CM loop takes ~30 cycles to settle with
the slice's flash"), its 673 OSDI devices (the two ckbufs 228 of them), and the code sweep's 132 periods;
each cut that moves the held values by tenths of a mV moves a centre code or a trained code at some corner,
so a cut there needs the lane and the eye map run on its codes.

Bench model with its own runs: **not met.** Run `final` (tt, load 4-6 as the old run `base`'s, with the
cut cycles and the B-source sweep): 642.4 CPU-s against 433.8; its build and eye 355 (old 443; Python 28
against 78), its own runs 286: the noise pass 209.8 (a transient of eight comparators over 26 cycles at
1 ps, 32 trrandom sources of 1 ps samples), the trip before it 23.1, the offset decks 53.1. At load 7-9 the
same runs cost 339-395, 42-45 and 80-102 (runs `new1`, `new2`, `new3`: 915-1 148 CPU-s in all). With KLU
alone the build is about 20 CPU-s dearer than in run `final` (0.94 of the old 365): about 660 CPU-s at load
4-6 against the 300 asked, 360 over, of which the noise pass with its trip is 233. Its figures in run `final`: eye_width_ui
0.312, eye_height_mv 67.00, centre codes 19 18 18 19, offset_residue_mv 22.75, noise_sacmp_mv 1.745,
noise_total_mv 2.020. Tried: the noise pass with 2 ps noise samples, 209 CPU-s at load 7-9, 2.01 mV at tt
against the 1.745 mV of the specified pass (another draw of the same estimate, whose spread is about 15 %):
not taken.

**The noise pass without breakpoints (a change of the measurement; lead, 2026-12-22).** The pass's 32
trrandom sources step every 1 ps, and each step is a breakpoint after which ngspice restarts at a fraction of
the step: the deck of run `final` took 30 761 time points over its 6.55 ns (4.7 a ps; a 2 ns check deck of one
trrandom source into an RC took 8 981). `noise()` now draws the same Gaussian samples (sigma
sqrt(4kT/gm/2ts), ts = 1 ps) from the corner's fixed seed with NumPy and joins them by straight lines in B
sources, which set no breakpoints (the lines' power spectrum is the steps' within 2 % below 75 GHz, where the
comparator's band lies), CK the same pulse as a B source, a 1 ps largest step: 6 558 time points and 17 877
iterations, 61.8 CPU-s for the pass at tt (load 4-5; a scratch copy of this tree, 03:45). It is another draw
of the same estimate, so its figure moves within the estimate's spread: three draws at tt (seeds 1, 2, 3 of
the sample generator) gave 1.859, 1.270 and 1.572 mV against the hand table's 1.745 (100 decisions a side,
P(1) 0.78-0.86 and 0.10-0.20). Bench model with it at tt / ss / ff (hand, this tree, 03:56-04:03, the three
corners and a lane training side by side, load 6-9): noise_sacmp_mv 1.859 / 2.274 / 1.781 (hand table
1.745 / 2.054 / 1.820), noise_total_mv 2.119 / 2.468 / 2.244, offset_residue_mv 22.75 / 22.75 / 23.75 (equal
to the table's), eye_width_ui 0.312 / 0 / 0 (equal), eye_height_mv 65.95 at tt (67.00 with the table's
noise), centre codes 19 18 18 19 / 49 49 49 49 / 24 23 22 23 (equal); cpu_s 524.8 / 527.6 / 532.6 against the
300 of the budget: **not met**, about 1.1 of the old bench's without its own runs.

**The offset bench: not cut.** 455-487 CPU-s a run in the sign-off against 420 (35-67 over). One deck of
13 seeds at tt (1 121 time points, 3 919 transient iterations): 41.3 s, of which `Matrix load time` 35.1
(45 OSDI devices a comparator), the operating point 4.4 (325 iterations of dynamic gmin stepping), factor
and solve 2.8. KLU with the operating point by source stepping gave every decision, trim bit and bisection
input of the 13 seeds the same (holds within 0.33 mV at the rails) for 0.967 of the CPU (whole-process
figures, three paired runs in turn, medians 22.28 against 23.79 s, 03:24-03:28, load 3-4), too little for
the budget and not run on all 200 seeds or at ff, where the note "Offset bench: faults of the first decks
and the run's cost" saw KLU's operating point fail; not taken. The bench's refactor (run_seeds, worst_of
for bench model) leaves its figures and table of seeds 1-13 at tt equal to commit 9896193's.

**Commands.**

    git worktree add /work/old-model 9896193                 # the baseline (a .venv link beside it)
    (cd /work/old-model && python3 bench/model.py --corner tt --tag base)      # and --corner ss, side by side:
    python3 bench/model.py --corner ss --tag new3                              # this tree
    python3 bench/offset.py --corner tt --position 4 --seeds 41,136 --decks 1 --jobs 1 --dir DIR
    python3 bench/offset.py --corner C --position 4 --seeds 1-200 --jobs 2    # the worst seeds, after a cell change
    python3 bench/offset.py --corner tt --seeds 1-13 --decks 1 --jobs 1 --dir DIR   # old and new trees: equal
    /usr/bin/time -v ngspice -b offset.sp -o o.log     # that deck, and with `klu gminsteps=0` on its .options
    python3 model/export_logic.py --corner tt --out T.tsv; python3 bench/train.py --table T.tsv --workdir DIR
    # counts: each deck of a run folder (aperture/ap.sp, clock_codes/clk.sp) rerun with `rusage all` before
    # its wrdata line; the 2 ps trial: AP_BSRC = True, AP_MAXSTEP = 2e-12 in model/blocks.py
