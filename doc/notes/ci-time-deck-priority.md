# CI: the sign-off is bound by its CPU, not by the flow's start

**Seen.** Run CI-32073ff took 5055 s (84.3 minutes) against the 75 of the eye-map issue (architecture,
section 7: about 400 CPU-minutes on 8 cores). The sign-off starts its benches in the order of the
specification's rows, eight at a time: the lane's four runs (four decks each, from the start), then offset,
trim and model, the doubled-wire runs, and only then the channel, logic, flow and eye map. The flow started
22.6 minutes in and ran 48.8 minutes to 71.4, the last 20 of them nearly alone; the planted faults followed
(12.5 minutes). The whole run used 567.7 CPU-minutes (user and system time).

**Cause.** Two things, one behind the other. The lane's decks (16 from about 8 minutes in) kept the short
benches ahead of the flow at a third of a core each, so the flow started late; and the run needs about 560
CPU-minutes, which on 8 cores is 70 minutes however it is ordered, before the faults' 10 reruns.

**Fix, attempt 1 (CI time, commit 7bfdb49).** The lane's and the eye map's transistor decks run at nice 10
(bench/common.py run(..., nice=); bench/lane.py DECK_NICE), and the eye map's time-out in the sign-off's
configuration went from 45 to 60 minutes with it (a time-out of the run, not a limit of a figure: at a lower
priority its runs take longer; at tt it ran 53.4 minutes, from 18:05 to 18:59, and would have been stopped at
45); their decks are unchanged (run CI-ba0c749 printed
the lane's errors, eye heights, trim codes and model gaps and the eye map's misses and centres of run
CI-32073ff at every corner; the lane's energy and pad figures moved by the window's mending, note "Lane: the
pads' and supplies' window fell short of whole PRBS7 periods"). In
run CI-ba0c749 (clean clone of commit ba0c749, 2026-12-21 17:50): the model, offset and trim runs ahead of the
flow finished sooner (model 6.3-7.1 minutes against 10.3-11.0; offset with wl 2 3.6-3.8 against 7.1-10.5), the
flow started 14.2 minutes in and ended at 63.0 (48.8 minutes again: its synthesis and placement ran faster,
2.0 against 5.2 minutes of synthesis, but its detailed route took 20.4 minutes at 5.3 threads against 16.8 at
7.0, beside 28 lowered decks), the lane ended at 63.6-66.3 and the eye map at 67.5-68.5 minutes; spec 4112 s
against 4282, faults 654 s against 748; wall **4808 s (80.1 minutes)**, 578.6 CPU-minutes (the eye map's decks
cost 1763-1847 CPU-s a corner against 1437-1630, 28 decks sharing the cores). Not met: 80.1 against 75. The next run, CI-fa1d85c
(clean clone of commit fa1d85c, 19:45 the same day; the same benches in the same order, every figure equal),
took **4333 s (72.2 minutes)** and 539.9 CPU-minutes: flow 14.9-59.8 minutes, the lane to 62.4, the eye map to
63.8, spec 3830 s, faults 454 s. The target is met in one run of two, and the spread between two runs of the
same tree on this machine (8 minutes, 39 CPU-minutes) is larger than the margin.

**What is left.** The run is CPU-bound: 568-579 CPU-minutes against the architecture's 400, i.e. 72 minutes
of 8 cores before any idle core. Where the CPU goes (run CI-ba0c749): the flow 161 CPU-minutes (its
detailed route 108), the lane 4 x 39-43 (its decks ~3.5 CPU-s a checked bit against design review V1's 2), the
eye map 3 x 37-38 (its model build ~7 of it; section 7 allows 15), the model built 13 times a run (model,
lane, eye map, the model-row fault; 350-420 CPU-s each), offset 6 + 3 runs of 6-7 CPU-minutes. The next
attempts cut CPU, not order: the lane's decks toward 2 CPU-s a bit, the eye map's decks, the model's aperture
run (65 % of a build).

Timeline of run CI-ba0c749 (minutes after the sign-off's first bench started, from its run folders' file times;
start and end of each run):

| bench | runs |
|---|---|
| trim | ss 0.0-3.2, ff 0.0-3.7, tt 3.1-6.8, ff wl 2 11.3-14.1, ss wl 2 11.8-14.2 |
| offset | ff / tt / ss 0.0-5.0, tt wl 2 6.8-10.4, ss wl 2 10.4-14.2, ff wl 2 10.8-14.6 |
| model | tt 3.7-10.8, ss 4.9-11.8, ff 5.0-11.3 |
| lane | ss 0.0-63.6, tt 0.0-64.5, ff 0.0-66.3, ss wl 2 5.0-64.5 |
| logic, flow | logic 14.2-17.5, flow 14.2-63.0 |
| eye map | tt 14.3-67.7, ss 14.6-67.5, ff 17.5-68.5 |
| flash, ladder | flash 63.0-65.4 / 63.6-65.8 / 64.5-, ladder 64.5-66.2 |
| faults | 68.6 to the end (654 s) |

    bash .ci/run on a clean clone of commit ba0c749 (its log; the timeline from the run folders' times)
