# CI: where the CPU goes

**Seen.** Four clean-clone runs of the same benches (commits ba0c749, fa1d85c and 9896193) took 391-667
CPU-minutes and 53-92 minutes on 8 cores against the architecture's 330 CPU-minutes and 45 minutes (section
7; design review P14). The run of commit 9896193 with an empty HOME (run CI-9896193 below: 92.3 minutes, 667
CPU-minutes, every figure equal to run CI-fa1d85c's) spent, a run, each bench's printed CPU:

| bench | runs in CI | CPU-s a run, CI-9896193 | budget a run (section 7) |
|---|---|---|---|
| flow | 1 | 12,587 | 4,500 (the issue "The sign-off's CPU, part 2") |
| lane | 4 | 2,274-2,585: decks 1,766-2,040, model 412-449, training 92-96 | 960 |
| eyemap | 3 | 2,195-2,352 (decks 1,775-1,919) | 840 |
| offset | 6 + 3 (fault) | 455-487 | 420 |
| model | 3 + 3 (fault) | 453-502 | 300 |
| trim | 5 + 3 (fault) | 192-228 | 180 |
| flash | 3 | 183-217 | 120 |
| ladder | 3 | 122-140 | 90 |
| logic | 1 + 1 (fault) | 293 | 240 |

**Cause.** Nine tenths of every transistor bench's CPU is the kit's OSDI BSIM-CMG devices' evaluation:
ngspice evaluates every device at every Newton iteration (about 7 us a device alone on this machine, 1.4-1.7
times that with eight decks running, whose 12 kB a device overflow the shared cache), and a circuit with
clock edges in flight takes about 3.9 iterations a time point whatever the tolerances (a linear or a quiet
circuit takes 2). So a bench's CPU is close to time points x iterations a point x devices, and only fewer
time points (breakpoints, steps, simulated time) or fewer devices cut it; the steps already sit at the
largest that keeps the figures (notes "Lane and eye map: where the decks' CPU goes", "The short benches'
CPU", "Model: the build's CPU and its own offset and noise runs").

**Fix, attempt 2 (issue 23).** Each cut was run old (commit 9896193) against new at one corner, same seeds
and bits, and taken only with every figure equal or within the issue's tolerances:

| cut | figures old against new | CPU old -> new (hand runs, 2026-12-22, the machine shared) |
|---|---|---|
| the statistical eye's PDF by contiguous slices, the error rate summed where a PDF is not 0 (model) | PDFs bit for bit, error rates within 5e-16, every figure of bench model equal (tt) | `figures()` 99 -> 37 CPU-s |
| KLU in the model's aperture run and code sweep, operating point by source stepping | held values within 0.56 uV; eye width, centre codes, slice table (cursors within 0.001 mV) and the logic's trained codes equal at tt; centre codes and open runs equal at ss wl 2 | ngspice 387.2 -> 365.5 CPU-s at ss wl 2, side by side (0.94) |
| the sacmp noise pass's sources without breakpoints (a change of the measurement) | another draw of the same estimate: 1.859 / 2.274 / 1.781 mV at tt / ss / ff against 1.745 / 2.054 / 1.820; eye width 0.312 / 0 / 0 UI equal | the pass 209.8-395 -> 61.8 CPU-s; 30,761 -> 6,558 time points |
| the training's testbench with case train_tt alone, Verilator's C++ at -O1 in one unit | trims 21 21 21 22, centres, 23 checks equal | 102.8 -> 38.8 CPU-s (0.383, three paired whole-process runs) |
| the logic bench: one synthesis for the cell count and the netlist cases, the same build options | every figure, 252 checks, 0 failures, reset_unknown 0, every case log byte for byte | 228.4 -> 172.9 CPU-s (0.757, two paired whole-process runs) |
| the lane's and the eye map's decks print their Newton iterations and time points | the decks' data byte for byte | counts that no machine load moves, for the next cuts |

Added: bench model's own block runs for comparator 4's offset after trim (26 seeds at position 4) and the
comparator's noise at the corner (issue 23 item 3; design review P13), about 90 and 60-100 CPU-s a run.

Tried and not taken (each in its note): tolerances reltol 1e-2, vntol 0.1 mV, abstol 1 nA on the lane's
and eye map's decks (-6.3 % iterations; the lane within 0.18 mV, but two tied decisions of the eye map at tt
code 40 flip its miss), a 3 ps step (1.5 mV), 4 ps and longer (fail); the model's aperture at 2 ps with
B-source clocks (0.48 of its iterations, but the logic's trained codes at tt move, 21 21 21 22 -> 21 20 21
21) and with 55 cycles (a centre code at ss wl 2 moves); flash with KLU (a trip at ff moves 10 uV); the
ladder's run after CAL 250 ns (its settling check would stop at 200 ns); the offset bench with KLU (0.967).

**Result (run CI-a09c977: `bash .ci/run` on a clean clone of commit a09c977 with an empty HOME, 2026-12-22
04:04-05:37).** 359 tests passed, SIGNOFF OPEN (every failing item on the pending list), wall 5557 s (92.6
minutes), 672.2 CPU-minutes (user 665.5, system 6.7); spec group 4908 s, faults 609 s. Every figure of the
specification's rows equal to run CI-fa1d85c's (values.csv: lane errors 0 and 564 bits at every corner, eye
76.97 mV at ss and 88.83 at ss wl 2, model gap 2.28 / 2.23 / 3.72 %, energy 0.1739 pJ a bit, offsets, trims,
flash, ladder, logic and flow as before), the model's eye width 0.312 / 0 / 0 UI now on its own runs. The eye
map at tt and ss was stopped by its 60-minute time-out (each deck at about 420 CPU-s; the sign-off printed
eyemap_misses as not measured at two corners); at ff it finished in 61 minutes. Its time-out is 90 minutes
since (commit d4e4eb8), and the two corners were run by hand on the final tree, side by side alone on the
machine (2026-12-22 05:37-05:56, `.venv/bin/python bench/eyemap.py --corner C`): misses 1 and 3, centres 19 / 19
and 48 / 49, as run CI-fa1d85c, 2,579 and 2,584 CPU-s.
Each bench's printed CPU, a run:

| bench | runs | CI-9896193 (before) | CI-a09c977 (after) | budget | status |
|---|---|---|---|---|---|
| flow (unchanged) | 1 | 12,587 | 13,857 | 4,500 | over (issue "The sign-off's CPU, part 2") |
| lane | 4 | 2,274-2,585: decks 1,766-2,040 (3.13-3.62 CPU-s a bit), model 412-449, training 92-96 | 2,393-2,637: decks 1,925-2,189 (3.41-3.88), model 408-435, training 36-41 | 960 | over |
| eyemap | 3 | 2,195-2,352 (decks 1,775-1,919) | ff 2,435 (decks 1,927); tt, ss stopped at 60 minutes | 840 | over |
| offset (unchanged) | 6 + 3 | 455-487 | 465-532 | 420 | over |
| model | 3 + 3 | 453-502, without its own runs | 623-699, with them | 300 | over |
| trim (unchanged) | 5 + 3 | 192-228 | 197-232 | 180 | over |
| flash (unchanged) | 3 | 183-217 | 169-187 | 120 | over |
| ladder (unchanged) | 3 | 122-140 | 113-121 | 90 | over |
| logic | 1 + 1 | 293 | 264 | 240 | over |
| whole `.ci/run` | | 667 CPU-minutes, 5539 s | 672.2 CPU-minutes, 5557 s | 330, 2700 s | over |

The benches whose code did not change (flow, offset, trim) cost 0-10 % more in this run than in run
CI-9896193, so this run's machine was as slow as the slowest of the four before or slower; the cuts that were
taken (the training 55 CPU-s a lane run, the model's build about 5 %, the logic about 30-60 CPU-s, the
statistical eye's Python 60 CPU-s a model bench) lie within that spread, and the model bench's own runs add
150-200 CPU-s a run. The load-independent counts now printed (the lane's decks: 78,365-90,642 Newton
iterations on 20,796 time points a run; the eye map's at ff 244,705 on 60,596) are the figures to compare the
next cuts by.

**Run CI-70b9ab1** (clean clone of commit 70b9ab1, 2026-12-22 15:28-16:20, empty HOME; the logic and the flow
of the issue "The sign-off's CPU, part 2", every other bench's code as in run CI-a09c977): 3092 s and 393.1
CPU-minutes, SIGNOFF OPEN. The decks did the same work (the lane's 78,365-90,642 Newton iterations on 20,796
time points a run, the eye map's 227,999-244,705 on 60,596, the same counts as before where both were
printed) for less CPU, and every figure is as before:

| bench | runs | CI-a09c977 | CI-70b9ab1 | budget | status |
|---|---|---|---|---|---|
| flow (smaller logic, run-time settings) | 1 | 13,857 | 5,981 (24.7 minutes) | 4,500 | over |
| lane | 4 | 2,393-2,637 | 1,532-1,714: decks 1,283-1,453 (2.27-2.58 CPU-s a bit), model 230-243, training 18-20 | 960 | over |
| eyemap | 3 | ff 2,435 | 1,508-1,606 (decks 1,237-1,324) | 840 | over |
| offset (unchanged) | 6 + 3 | 465-532 | 255-284 | 420 | met in this run |
| model (unchanged) | 3 + 3 | 623-699 | 319-333 | 300 | over |
| trim (unchanged) | 5 + 3 | 197-232 | 99-121 | 180 | met in this run |
| flash (unchanged) | 3 | 169-187 | 110-117 | 120 | met in this run |
| ladder (unchanged) | 3 | 113-121 | 71-92 | 90 | over at ff |
| logic (smaller logic) | 1 + 1 | 264 | 146 | 240 | met |
| whole `.ci/run` | | 672.2 CPU-minutes, 5557 s | 393.1 CPU-minutes, 3092 s | 330, 2700 s | over |

The unchanged benches took 0.5-0.7 of their CPU in run CI-a09c977 for the same iterations: the machine, not
the code (the benches but the flow 441 -> 293 CPU-minutes). On run CI-a09c977's machine this sign-off would
take about 590 CPU-minutes, the flow about 150 of them. The wall time fell more than the CPU: the flow, which
set the spec group's end before, ran 15:38-16:03, ten minutes before the lane's and the eye map's decks
ended (16:11-16:14), and the faults took 16:14-16:20. A CPU budget read off one run is that run's
machine's; the load-independent counts (iterations, time points) compare cuts, and a budget is held only
when a second run meets it too (the pending rows of the offset, trim and flash benches say so).
Run CI-0fb8633 (commit 0fb8633, 2026-12-22 18:00-18:45) met them again (offset 213-234, trim 92-106, flash 94-104
CPU-s), with every figure as run CI-70b9ab1's, in 2706 s and 344.3 CPU-minutes: their rows left the pending list.

**What is left.** No analog bench is within its budget; each stands in the pending list with its figure and
attempt (budget_lane_cpu, budget_eyemap_cpu, budget_model_cpu, budget_offset_cpu, budget_trim_cpu,
budget_flash_cpu, budget_ladder_cpu, budget_ci_time; the logic bench's 264 against 240 under
budget_ci_time). The budgets of section 7 rest on design review P14's floor of about 1 CPU-s a checked bit for
a lane deck; on this machine and simulator a lane deck costs 2.6-2.8 CPU-s a bit alone and 3.4-3.9 in the
sign-off, and no numerical setting cuts it without moving a figure. What would: fewer devices in the decks
(about 740 of the lane's 2,539 never switch with a static code, 432 of them the clock buffers' thermometer
decoders; the eye map's load slices), fewer model builds (13 a sign-off, about 7 CPU-minutes each), a cheaper
aperture run (2 ps with B-source clocks, 0.48 of its iterations, once the lane runs on the codes it trains),
and the flow's share (issue "The sign-off's CPU, part 2"). The order of the sign-off matters too: the eye map
starts with the flow, whose eight threads at normal priority leave the decks at nice 10 about a sixth of a core
each.

    bash .ci/run        # on a clean clone beside ../shared, HOME empty: the run above (its log's last lines)
    grep -E "^(cpu_s|model_cpu_s|train_cpu_s|cpu_s_per_bit|bits_checked|deck_cpu_s|deck_iterations|deck_timepoints) =" \
        build/signoff/lane/spec/*/*/command.log          # each bench's printed CPU and counts, in that clone

## Run CI-b3cf160 (issue "Offset after trim, 1": the steered trim)

`bash .ci/run` on a clean clone of commit b3cf160, 2026-12-23 04:26-05:23, empty HOME, the machine to itself:
392 tests passed, **SIGNOFF OPEN**, wall **3422 s (57.0 minutes)**, **406.7 CPU-minutes** (user 401.2, system
5.5) against 45 minutes and 345; spec group 2670 s, faults 716 s (the offset fault not run: its row fails
without it). Each bench's printed CPU a run:

| bench | runs in CI | CPU-s a run, CI-b3cf160 | run CI-bf8ad35 | budget |
|---|---|---|---|---|
| flow | 1 | 5,623 (1383.7 s) | 5,623 (1497.7 s) | 4,500 (25 minutes) |
| lane (model, training, four decks) | 4 | about 1,520-1,630 (2.10-2.38 CPU-s a bit on 566 bits; model 235-255; training 20-24) | about 1,400-1,600 | 960 |
| eye map | 3 | 1,361-1,418 | 1,394-1,446 | 840 |
| offset | 6 (the fault's 3 not run) | 410-619 (ff 618.6 with the first deck's 2 reruns; range deck 24-25 of each) | 310-428 | 420 |
| model | 3 (+ 3 for its fault) | 345-432 (ff: 3 reruns of its comparator-4 decks) | 318-351 | 300 |
| trim | 5 | 108-130 | - | 180 |
| flash | 3 | 92-102 | - | 120 |
| ladder | 3 | 62-75 | - | 90 |
| logic | 1 | 146 | - | 240 |

Against run CI-bf8ad35 the steered trim moved the offset bench's CPU at ff by about half (every ff deck stops
on a step too small at 4.5 and 3.6 ps and runs at 2.88 ps: note "Offset bench: faults of the first decks and
the run's cost") and the model's at ff by its reruns; sacmp's 45 device lines (40 before) did not move the
lane's CPU a bit by more than the runs' spread.

## The sign-off's runs before issue "Offset after trim, 1" (moved from the README's results)

The README's results opened with these paragraphs and tables until this issue; they are kept here as they stood (each figure names its run).

Run **CI-70b9ab1**: `bash .ci/run` on a clean clone of commit 70b9ab1, started 2026-12-22 15:28 with an empty
HOME: the tests of the project's own measurements (tests/, 369 passed), then `signoff run signoff/lane.toml`
(every bench at tt, ss and ff, the lane, offset and trim benches also with every wire load doubled; every
cell in transistors; the lane's trims from the logic trained on the model at each corner; the model's eye on
its own runs of comparator 4's offset after trim and the comparator's noise at the corner; the eye map at tt,
ss and ff; the logic's bench with its Icarus reset test; the logic's flow with its equivalence check; then the
planted faults). Verdict **SIGNOFF OPEN** (every failing item stands in the pending list with its reason;
only SIGNOFF PASS is signed off); wall **3092 s (51.5 minutes)**, **393.1 CPU-minutes** (user 388.0, system
5.1), against the architecture's 45 minutes and 330 CPU-minutes (section 7; CI's limit is 120 minutes);
spec group 2667 s, faults 391 s. The lane's, model's, offset, trim, flash, ladder and eye map's figures are
those of the table below (runs CI-a09c977 and CI-fa1d85c); against run CI-fa1d85c, whose tables the
datasheet held before, the model's gap to the transistors' eye moved in its fifth digit and the training at ss
with wl 2 no longer fails its h1 check (pending row dfe_h1_resolution: the model's table moved, not the
logic). Changed in this run: the logic is smaller (20,184 generic cells after synthesis, 24,890 before; note "logic: the size
of the logic") and its flow faster (placement at two threads, the router on global routing's pin access, no
metrics reports or pictures; note "Flow: where the CPU goes"): 5,981 CPU-s and 24.7 minutes against 13,857
CPU-s in run CI-a09c977, every row met, the routed netlist proven equivalent to the synthesised one (row
flow_equiv: 0 of 17,949 points differ), and the same layout to the bit at two threads and eight (hand runs B2
and A8, the same 6_final.odb as this run's); the CKR clock trees' parasitics now reach the figures (setup at
the slow corner +10.0 ps). The other benches' code did not change, yet each took 0.5-0.7 of its CPU in run
CI-a09c977: this run's machine was faster, and the CPU figures below are this machine's. The faults:
prbs7_seed_zero and the trim bench's caught; the offset bench's and the model bench's not catchable while
their rows fail; the layout's (the flow's fast corner dropped) caught by hand and listed for its cost.
Failing and listed in `signoff/pending`: the comparator offset after trim (offset_trimmed,
offset_trimmed_2x; three attempts recorded), the model's eye width at ss and ff (model_eye_width), the
flash's thresholds at ss and ff (flash_thresholds, the project's own row; three attempts) and the two planted
faults whose rows fail without them. The datasheet (doc/datasheet.md) is generated from this run.

Run **CI-0fb8633** (`bash .ci/run` on a clean clone of commit 0fb8633, started 2026-12-22 18:00, empty HOME; the same benches, plus the calmux cell and its block bench, which the sign-off does not run): 369 tests passed, verdict **SIGNOFF OPEN** with the same failing items, every bench's figures equal to run CI-70b9ab1's but CPU and wall (30 runs compared); wall **2706 s (45.1 minutes)**, **344.3 CPU-minutes** (user 339.4, system 4.8) against 45 minutes and 330; spec group 2372 s, faults 304 s. Its CPU a run: flow 5,429 (22.0 minutes), lane 1,377-1,528, eye map 1,327-1,374, model 305-312, offset 213-234, trim 92-106, flash 94-104, ladder 64-71, logic 125. Over their own budgets in this run: the flow, the lane, the eye map and the model.

**Where the sign-off's CPU goes** (each bench's printed CPU a run in run CI-70b9ab1, against the budgets of
architecture section 7 and run CI-a09c977, on a slower machine; notes "CI: where the CPU goes", "Flow: where
the CPU goes"). Every bench still over its budget stands in the pending list (budget_*_cpu, budget_ci_time):

| bench | runs in CI | CPU-s a run, CI-70b9ab1 | CI-a09c977 | budget |
|---|---|---|---|---|
| flow | 1 | 5,981 (24.7 minutes) | 13,857 | 4,500 (25 minutes) |
| lane (model, training, four decks) | 4 | 1,532-1,714 (decks 1,283-1,453 = 2.27-2.58 CPU-s a bit; model 230-243; training 18-20) | 2,393-2,637 | 960 |
| eye map | 3 | 1,508-1,606 (decks 1,237-1,324) | 2,435 at ff | 840 |
| offset | 6 + 3 (fault) | 255-284 | 465-532 | 420 |
| model (with its own offset and noise runs) | 3 + 3 (fault) | 319-333 | 623-699 | 300 |
| trim | 5 + 3 (fault) | 99-121 | 197-232 | 180 |
| flash | 3 | 110-117 | 169-187 | 120 |
| ladder | 3 | 71-92 | 113-121 | 90 |
| logic | 1 + 1 (fault) | 146 | 264 | 240 |
| whole `.ci/run` | | 393.1 CPU-minutes, 3092 s | 672.2, 5557 s | 330, 2700 s |

Nine tenths of every transistor bench is the kit's devices' evaluation, about 3.9 Newton iterations a time
point whatever the tolerances, so the decks need fewer devices or time points, not settings (notes "Lane and
eye map: where the decks' CPU goes", "Model: the build's CPU and its own offset and noise runs", "The short
benches' CPU"). The offset, trim and flash benches met their budgets in this run and again in run CI-0fb8633
(above), and left the pending list.

Between runs CI-1dbff4a and CI-f2f324f: the integrator's window now starts ~8 ps after INT rises
(note "integ: the aperture ran wider than INT"), so its aperture is about one UI wide instead of 65 ps; the
model's eye at ff opened from 0 to 0.256 UI, the lane's eye grew at every corner (98.0 / 72.9 / 52.2 mV to
135.8 / 89.0 / 71.4 mV), and the held CM spread over the corners, which took the flash's outer thresholds
further off at ss and ff (25.32 / 31.26 mV to 56.08 / 72.70 mV).

The lane's cost (design review V1): 3.92 against 13.49 CPU-s a bit at tt, four decks of this tree and of
commit c4a6178 started together, 0.29 of the old cost (note "Lane: the transistor lane's CPU cost (design review V1)"). Nothing here is `SIGNOFF
PASS`, the only verdict that is signed off; what is unmet or unbuilt stands in `signoff/pending`, which CI
prints after the verdict.
