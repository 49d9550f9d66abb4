# Flow: where the CPU goes

**Seen.** Run CI-a09c977 (the sign-off on a clean clone of commit a09c977, 2026-12-22, the flow at eight
threads beside the other benches) spent 13,857 CPU-s on the flow bench (its two figures' sessions included)
against the 4,500 CPU-s and 25 minutes of the issue "The sign-off's CPU, part 2"; the step logs of its flow
folder (`Elapsed time ... CPU time user ... sys ...`, the step's whole OpenROAD or Yosys process):

| step | CPU-s | minutes | in it |
|---|---|---|---|
| synthesis | 174 | 2.9 | |
| floorplan (four steps) | 120 | 1.9 | |
| global placement without and with the pins | 194 + 723 | 0.9 + 4.6 | |
| pin placement, resize, detailed placement | 15 + 98 + 101 | 0.3 + 1.3 + 1.5 | |
| clock tree | 493 | 5.4 | the hold repair 92 s of wall |
| global route | 1,516 | 7.4 | pin access 1,091 CPU-s (18:11); the routing itself 6 s |
| detailed route | 9,955 | 31.8 | pin access again 910 CPU-s (15:10); iterations 0 to 6: 3,433 / 3,402 / 1,343 / 467 / 9 / 6 / 217 CPU-s, with 7,199 / 606 / 306 / 3 / 1 / 1 / 0 violations; 11.3 GB at most |
| fill, final report | 26 + 338 | 0.5 + 3.7 | extraction, the metrics report, IR drop analysis, the pictures |
| the steps in all | 13,753 | 62.2 | |

Global routing had no overflow and 15.6 % usage (M2 36 %, M3 31 %, M4 8 %, M5-M7 under 3 %). The 7,199
violations after the router's iteration 0 are not congestion: 5,259 of them are on M2 (end-of-line
keep-out 2,598, shapes to check again 1,575, shorts 504, end of line 417, spacing 165), 1,446 on M3, 239 of
metal spacing on M1, the rest on V2-M5. Every cell's pins are on M1 and reached through V1 onto M2 (108,227
vias up from M1 and 183,059 from M2 after iteration 0, for 41 mm of M2 and 58 mm of M3 wire), so M2 is
crowded around the pins whatever the global route does. The router's first two iterations each route the
whole block (57 CPU-minutes each at eight threads); the violations set only the cost of the iterations after
them (about 34 CPU-minutes in all).

**What was measured.** Each run named; run2 changed two levers together, for want of time.

| lever | run | figures | CPU |
|---|---|---|---|
| the detailed router takes global routing's pin access (`-no_pin_access`) in place of computing it again | run1: scratch copy of run CI-a09c977's flow folder, its detailed route run again with the option, six threads, 2026-12-22 07:39-08:08 | the same iterations, 7,199 / 606 / 306 / 3 / 1 / 1 / 0 violations, the same 119,054 um of wire | detailed route 9,955 -> 9,033 CPU-s (the pin access, 910 CPU-s, gone), 31.8 -> 28.7 minutes, 10.8 GB at most |
| the core at 40 % utilisation and placement density 0.50 (from 50 % and 0.60), and global routing's layer adjustment 0.5 on M2-M3 (0.25 elsewhere, the platform's), together | run2: scratch copy of commit 71ad4a0 (the RTL and flow of commit a09c977, with the configuration changed), six threads, 2026-12-22 08:30-09:02, stopped after the router's iteration 0 (a second copy of the same flow ran in its folder for about a minute of its global placement, started by mistake and stopped) | core 10,164 um2 against 8,142; after iteration 0, 6,375 violations (7,199) and 127,906 um of wire (120,009; 21.6 mm on M4 and 11.9 mm on M5 against 16.7 and 3.7); after global routing setup -6.7 ps at the slow corner on `u_des0/rel` (the release's hop into CKR0), which the repair did not close | iteration 0 51:17 CPU-minutes and 9:13 (54:49 and 9:35 in run1 at six threads); global placement 723 -> 376, clock tree 493 -> 205, global route 1,516 -> 1,190 CPU-s (eight threads in run CI-a09c977, six here; the metrics reports also off) |
| no stage's metrics report (`SKIP_REPORT_METRICS`), no IR drop analysis and no pictures in the final report | run3 and run4 below (the final RTL) | no figure reads them: the figures come from flow/figures.tcl on 6_final.odb, .spef and .sdc | see the table below |

Run2's larger core saved 6 % of the router's first iteration and 11 % fewer violations, for 7 % more
wire and a setup miss on the path with the least slack (+9.9 ps in the run of record): not taken. The
layer adjustment was measured only together with it, and is not taken either.

**The same layout at two and eight threads.** Runs 3 and 4 (below) wrote bit-identical databases through
synthesis, placement and the clock tree (the same md5 of 1_synth.odb, 3_3_place_gp.odb, 3_place.odb and
4_cts.odb; 592 hold buffers in both). Placement's threads cost CPU without saving wall time:

| step | eight threads (run3) | two threads (run4) |
|---|---|---|
| global placement without the pins | 206 CPU-s, 0.7 minutes | 36 CPU-s, 0.4 minutes |
| global placement | 574 CPU-s, 2.5 minutes | 169 CPU-s, 2.0 minutes |
| global route's pin access | 1,072 CPU-s (17:52), 2.8 minutes | 1,076 CPU-s (17:56), 10.9 minutes |

**After: the final configuration on the final logic.** Run3: commit b0f0f09 (the logic of commit 84c2930,
this configuration), `BADSINC_FLOW_DIR=/tmp/flow-speed/run3 NUM_CORES=8 tclsh flow/flow.tcl`, 2026-12-22
09:02-09:44, beside run4 (the same at two threads) and the other helpers' runs, so about ten threads on
eight cores for most of it. Every row met: setup +7.3 ps and hold +42.3 ps at the slow corner, hold +6.7 ps
and setup +60.2 ps at the fast corner, 0 violations; 30,688 cells (33,792 in run CI-a09c977), 592 hold
buffers. The steps, against run CI-a09c977 (whose logic was the larger one of commit a09c977, so the two
changes are mixed in this table):

| step | CI-a09c977: CPU-s, minutes | run3: CPU-s, minutes |
|---|---|---|
| synthesis | 174, 2.9 | 159, 2.5 |
| floorplan | 120, 1.9 | 54, 0.8 |
| global placement without the pins, pin placement | 194 + 15, 1.2 | 206 + 7, 0.8 |
| global placement | 723, 4.6 | 574, 2.5 |
| resize, detailed placement | 98 + 101, 2.8 | 34 + 28, 0.9 |
| clock tree | 493, 5.4 | 136, 1.0 |
| global route (its pin access) | 1,516 (1,091), 7.4 | 1,271 (1,072), 4.1 |
| detailed route | 9,955, 31.8 | 10,634, 27.6 |
| fill, final report | 26 + 338, 4.2 | 26 + 30, 0.9 |
| the two figures' sessions | 104 | 123 |
| the flow (flow.tcl's cpu_s, wall_s) | 13,857 | 13,283, 42.4 |

The steps other than the router fell from 3,798 to 2,525 CPU-s (the metrics reports, the IR drop analysis
and the pictures off; the smaller logic). The router's second pin access is gone (910 CPU-s), but its
iterations cost more: 58:52 / 65:51 / 30:44 / 13:19 CPU-minutes for iterations 0-3 (57:13 / 56:42 / 22:23 /
7:47 in run CI-a09c977), with 7,781 / 691 / 424 / 3 violations after them (7,199 / 606 / 306 / 3) on 106.6 mm
of wire (119.1), 11.0 GB at most. Two causes are mixed there: the new logic's iteration 0 left 8 % more
violations (M2 again: 5,610 of 7,781), and the CPU a pass takes grows with the machine's load (run4's router
at two threads takes less CPU for the same work, below). The flow is over its budget by three times:
the router alone is 2.4 times the 4,500 CPU-s, and its first two passes over the whole block (about two
CPU-hours) are what the block's size and the platform's M1 pins set; no setting measured here moves them by
more than a few per cent.

**Two threads against eight.** Run4: the same commit and command at NUM_CORES=2
(`BADSINC_FLOW_DIR=/tmp/flow-speed/run4`), started with run3 at 09:02; its make was held stopped from 09:24
to 09:35, after global routing, so that two routers did not start together, and its wall time carries those
11 minutes. Its databases are bit-identical to run3's through global routing (the same md5 of 5_1_grt.odb
and route.guide, after those of synthesis, placement and the clock tree), and its router's iteration 0 left
the same 7,781 violations, in 55:52 CPU-minutes and 29:26 (58:52 and 9:30 in run3): the router's CPU hardly
depends on its threads, so a two-core machine takes about four times run3's 27.6 minutes of routing.
Run4 had not finished when this note was written (its router in iteration 1 at 10:20); its figures are
to be set beside run3's when it ends. Equal databases through global routing and an equal first iteration
point to the same layout; that is not yet shown for the routed database.

**The planted fault's cost.** bench/faults/flow_fast_corner_dropped.patch (the fast corner left out of
CORNERS) run once by hand as run5: a scratch copy of commit b0f0f09 with the patch applied, NUM_CORES 6,
2026-12-22 09:47-10:29 beside run4: hold -21.3 ps at the fast corner (row flow_hold_slack fails; 1 hold
buffer against 592), every other row met; 11,875 CPU-s and 41.7 minutes, as much as the flow itself.
Since the stop after the clock tree (note "Flow: the stop after the clock tree") the flow ends after the tree
with it: 301.1 CPU-s and 227.5 s at three threads (scratch copy of commit 878aae0, 2026-12-22 21:59-22:03).

**Tried and not taken, or not tried.**

- The larger core and lower density, with the layer adjustment (run2, above): a setup miss, little saved.
- The hold repair's margin (HOLD_SLACK_MARGIN 10 ps) and TNS_END_PERCENT (5): not tried. The clock tree's
  hold repair took 61-92 s of wall in these runs; at the fast corner the hold slack was +7.2 ps in the run of
  record, so a smaller margin risks row flow_hold_slack for about a minute.
- Ending the router early: never (row flow_drc is 0 violations).
- Fewer threads for the placement steps than for the router (flow.tcl running the stages up to the clock
  tree at two threads): measured above (about 575 CPU-s less at eight threads, the layout the same), not yet
  run as a configuration.

**Attempt 3: the machine's load, the placement's threads, the CKR trees' names.** Runs of 2026-12-22
(issue 24, the session after), each `BADSINC_FLOW_DIR=/tmp/ft/runN NUM_CORES=C tclsh flow/flow.tcl` on a
scratch copy of commit 6d6edb8 (the logic and configuration of run3, with placement at two threads and
flow/post_cts.tcl): run A8 at eight threads (14:30-14:48) and run B2 at two (14:30-15:24) side by side, then
the experiments below beside B2; no other work on the machine.

| step | run3 (commit b0f0f09, eight threads, a loaded machine): CPU-s, minutes | run A8: CPU-s, minutes |
|---|---|---|
| synthesis | 159, 2.5 | 68, 1.1 |
| floorplan | 54, 0.8 | 21, 0.3 |
| global placement without the pins, pin placement, global placement | 206 + 7 + 574, 3.3 | 18 + 4 + 101, 1.3 (two threads) |
| resize, detailed placement | 34 + 28, 0.9 | 19 + 13, 0.5 |
| clock tree | 136, 1.0 | 56, 0.5 |
| global route (its pin access the most of it) | 1,271, 4.1 | 476, 1.6 |
| detailed route | 10,634, 27.6 | 4,223, 12.1 |
| fill, final report | 56, 0.9 | 27, 0.4 |
| the figures' sessions and the equivalence check | 123 | 72 |
| the flow (flow.tcl's cpu_s, wall_s) | 13,283, 42.4 | **5,098.5, 18.6** |

The router did the same work in both: the same violations after each iteration (7,781 / 691 / 424 / 3 / 1 /
1 / 0) on the same layout, in 69:06 CPU-minutes against 177 (iteration 0: 23:39 against 58:52). The
whole difference is the machine: run3 shared it with run4 and the helpers' benches (about ten threads on
eight cores for most of it, above), A8 with B2 alone (ten threads as well). A compute-bound loop (30 million Python steps) took 3.48 CPU-s alone and 3.44-3.61 each with six
copies and B2 beside it, so the eight cores are not shared within the machine: the router's CPU grows with
what else runs on the host and with the memory traffic around it. A flow's CPU figure is therefore the
machine's as much as the flow's, and only runs side by side compare.

Every row met in A8: setup +10.0 ps and hold +42.3 ps at the slow corner, hold +6.7 ps and setup +60.2 ps at
the fast corner, 0 violations, 30,688 cells, 4,030.7 of 7,619.7 um2, 0 of 17,949 points differing from the
synthesised netlist. The setup slack at the slow corner moved from run3's +7.3 ps to +10.0 ps with nothing
changed but the CKR trees' names: 6_final.spef now reads back onto those nets (no STA-1648 or STA-1650
warning, 1,368 in run3), so their wires are in the figures.

**Two threads against eight, to the end.** Run B2 (two threads) wrote the same files as A8 at every step:
the same md5 of 1_synth, 3_place, 4_cts, 5_1_grt, route.guide, 5_2_route, 5_route and 6_final.odb, of
6_final.def and 6_final.v; 6_final.spef differs only in its `*DATE` line, 6_final.gds only in the dates of
its BGNLIB and BGNSTR records (the same md5 over the file with those dates left out); the router's
violations were the same after every iteration, and so were all ten figures. B2 took 5,350 CPU-s and 53.8
minutes (the router's iteration 0 23:49 CPU-minutes in 13:27 at two threads, A8's 23:39 in 3:52 at eight).

**Tried in attempt 3 and not taken.**

| lever | run | figures | CPU |
|---|---|---|---|
| OpenMP threads that sleep when idle (`OMP_WAIT_POLICY=PASSIVE`), the router alone on A8's global route | A8p, eight threads beside B2, stopped after iteration 0 | the same 7,781 violations | iteration 0 26:34 CPU-minutes against A8's 23:39: the threads did not spin |
| one site of padding each side of every cell in detailed placement (`CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`), from A8's global placement | E1, eight threads beside B2 | every row met: setup +11.0 / hold +41.2 ps slow, hold +9.3 / setup +60.5 ps fast; 0 violations (7,683 / 618 / 334 / 1 / 0); 30,685 cells | global route 476 -> 115 CPU-s (the pin access), the router 4,223 -> 4,595; the steps in all 5,026 -> 5,042 CPU-s |
| yosys-abc's area script (`ABC_AREA = 1`) | synthesis alone, one thread, 14:17 | 29,313 -> 28,771 cells, 3,824 -> 3,579 um2 | the router's work follows the nets: about 2 % |

**Where it stands.** In the sign-off (run CI-70b9ab1, eight threads beside the lane's and the eye map's decks) the
flow took 5,981.4 CPU-s and 24.7 minutes with every row met, its 6_final.odb the same as A8's and B2's. On a
machine to itself it takes 5,098 CPU-s and 18.6 minutes at eight threads:
within the wall budget (25 minutes), 13 % over the CPU budget (4,500). The router is 4,223 CPU-s of it, and
its two passes over the whole block (iterations 0 and 1: 49:46 CPU-minutes, 2,986 CPU-s) are set by the
block's nets and the platform's M1 pins, not by any setting measured here; the other steps take about
800 CPU-s. The budget needs a smaller block (about 15 % fewer nets, if the router's CPU follows them), the eye map's store being the
largest part left (note "logic: the size of the logic"). In the sign-off the flow runs beside the lane's
and the eye map's decks, and its CPU there is that run's.

**Fix.** flow/flow.tcl runs synthesis to placement at two threads (attempt 3); flow/post_cts.tcl names the
CKR trees without brackets; flow/config.mk: `-no_pin_access` in DETAILED_ROUTE_ARGS (the platform's other arguments kept),
SKIP_REPORT_METRICS 1, PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES empty (no IR drop analysis), and
flow/post_report.tcl (POST_FINAL_REPORT_TCL), which stops the final report drawing its pictures.

**Command.** `BADSINC_FLOW_DIR=/tmp/flow-speed/runN NUM_CORES=C tclsh flow/flow.tcl`; the step table from
the logs in `logs/asap7/rx_logic/base/*.log` of the run folder (each ends with ORFS's `Elapsed time` line).
