# Flow: the stop after the clock tree

**Seen.** The layout's planted fault (bench/faults/flow_fast_corner_dropped.patch: the fast library corner
left out of flow/config.mk's CORNERS) was caught only by the routed figures: run5 (a scratch copy of commit
b0f0f09 with the patch, 2026-12-22) routed the whole block to find hold -21.3 ps at the fast corner, in
11,875 CPU-s and 41.7 minutes, so the fault stayed out of the sign-off (the pending list's row faults). A
stop on "timing fails at either corner" after the tree would have ended good runs on setup, and a stop
that read the repair's own timing would never see the fault (design review Q1).

**Cause.** The flow's repairs time only the corners in CORNERS; without the fast corner the clock tree's
hold repair inserts 1 buffer against 592, and nothing times the fast corner until the figures at the end.

**Fix.** flow/flow.tcl, after the clock tree, times the fast corner alone in a session of its own on
4_cts.odb (flow/cts_timing.tcl: 4_cts.sdc with its derate, clocks propagated, wires from the placement) and
stops when its worst hold slack is below zero, printing it as `hold_slack_ps` with `stopped_after_cts = 1`
and exiting 0, so that row flow_hold_slack fails on its figure. Setup never stops it. A session that cannot
run or a line it cannot read fails the run. The fault is now in the sign-off (signoff/lane.toml, fails =
"spec:flow_hold_slack").

**Runs** (flow/README.md, "The stop after the clock tree", has the table).

- A good run after the tree (good0, commit aa519ac, 2026-12-22 21:44-21:49, place at two threads, the tree
  at three; `after_cts` with the draft of commit 8e9a471, which required six clocks, not seven): slow setup
  +5.8 / hold +39.1 ps, fast setup +59.4 / hold +9.9 ps; the stop's margin is the fast corner's +9.9 ps, the
  tree's hold repair's 10 ps margin. Run run1 (commit
  878aae0, `BADSINC_FLOW_DIR=build/flow-run1 NUM_CORES=3 tclsh flow/flow.tcl`, 21:53-21:59): the same
  4_cts.odb, the stop printed 9.9 ps on stderr and the flow went on into global routing, stopped there by hand.
  The stop's session alone on run1's 4_cts.odb, as flow.tcl runs it (by hand, 22:08): 24.5 CPU-s, 16 s.
- The fault (scratch copy of commit 878aae0 with the patch, whose config.mk comment has since been
  reworded; `NUM_CORES=3 tclsh flow/flow.tcl`, 2026-12-22 21:59-22:03): `hold_slack_ps = -21.2`,
  `stopped_after_cts = 1`, exit 0, 301.1 CPU-s (the stop's session 26.2) and 227.5 s.
- Not run: the fault through `signoff` itself (its help names no way to run one fault alone, and `signoff
  run` was not to be run here), and a whole good flow to the routed layout on this commit (the lead's CI).

**Command.** `NUM_CORES=3 tclsh flow/flow.tcl` (the whole flow, with the stop), `tclsh flow/flow.tcl
after_cts` (up to the tree and both corners' slack after it); the fault on a copy: `patch -p1 <
bench/faults/flow_fast_corner_dropped.patch`, then the same command.
