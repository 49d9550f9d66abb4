# badsinc logic flow (flow/)

`tclsh flow/flow.tcl` takes rx_logic (rtl/) through the ASAP7 platform of OpenROAD-flow-scripts, from
synthesis (read_slang, slow corner) to the routed and filled layout, and prints the figures of the run as
`name = number` lines. It is the sign-off's command bench `flow` (signoff/lane.toml), which reads them as
`flow.NAME`; its rows sit at tt with `no_corners`, because the flow times its own library corners.

| file | what |
|---|---|
| `flow.tcl` | the driver: runs the flow's make, the stop after the clock tree, the figures, the DRC count and the equivalence check; `plot` makes the layout picture |
| `cts_timing.tcl` | after the clock tree: the worst setup and hold slack of one corner, in a session on 4_cts.odb |
| `config.mk` | the design configuration: both library corners, setup and hold repair, the floorplan |
| `rx_logic.sdc` | clocks, crossings and the 5 % derate, in ps and fF (architecture, section 5; rtl/README.md, "What the flow must time") |
| `pre_cts.tcl` | before the clock tree: the clk_w port buffer removed, the clock inverters kept (note "Flow: the clock tree builder and clk_w"), clk_w's root inverter sized up |
| `post_cts.tcl` | after the clock tree: the CKR trees' buffers and nets named without the port's brackets, so that the final report's parasitics read back onto them |
| `post_report.tcl` | at the end of the final report, after 6_final.spef is written: no pictures drawn (no figure reads them) |
| `figures.tcl` | the figures of one corner, in a session on the final database |
| `equiv.tcl` | the routed netlist against the synthesised one (Yosys and yosys-abc), in place of LVS |
| `layout_png.py` | the routed block as doc/plots/logic_layout.png (KLayout) |

Commands, from the repository's root:

- `tclsh flow/flow.tcl` the whole flow, then the figures; it stops after the clock tree when the fast corner's
  hold is below zero there (below, "The stop after the clock tree"). The run folder is `$SIGNOFF_DIR/flow` under the
  sign-off, else `$BADSINC_FLOW_DIR`, else build/flow. NUM_CORES (default: every core, `nproc`) sets the flow's threads: the sign-off starts it after the benches with corners.
- `tclsh flow/flow.tcl figures` the figures, the DRC count and the equivalence check of a run already made.
- `tclsh flow/flow.tcl after_cts` the flow up to the clock tree as the whole flow runs it, then the slack after
  the tree at both corners, each in its own session; it stops there whatever the slack.
- `tclsh flow/flow.tcl STAGE` one stage of the flow's make (synth, floorplan, place, cts, route).
- `tclsh flow/flow.tcl plot` writes doc/plots/logic_layout.png from the run's 6_final.gds.

The flow's own output goes to `flow.log` in the run folder (the equivalence check's Yosys log to
`equiv.log`); stdout has only the figures, and any failure (a stage, a missing report or figure, an
unparsed line) prints one `flow: ...` line and exits 1.

## What the flow does

- Synthesis at the slow corner (SS NLDM); repair on both corners (CORNERS = slow fast, SS and FF NLDM).
- Setup repair on (SETUP_SLACK_MARGIN 0) on the worst 5 % of the failing endpoints beyond the worst
  (TNS_END_PERCENT 5, for run time); hold repair with a 10 ps margin (HOLD_SLACK_MARGIN).
- A 5 % derate, early 0.95 and late 1.05 on cell and net delays, set in the SDC and so in every repair and
  every stage's written SDC (note "Flow: the 5 % derate in the repair and in the figures").
- Floorplan at 50 % utilisation, square, 2 um margin, placement density 0.60.
- The platform's x4 plain flops (DFFHQx4, DFFLQx4, the only plain flops with a true output) join its
  don't-use list, so synthesis maps plain flops onto the x1 flops with an inverted output, 35-40 ps faster
  from clock to output at the slow corner (note "Flow: the release from CKW into each CKR domain"); the
  platform sets that list after the design's configuration, so flow.tcl reads it (`make print-DONT_USE_CELLS`)
  and passes it, with the two, on make's command line.
- Before the clock tree (pre_cts.tcl): the port buffer on clk_w removed, the clock inverters kept, and
  clk_w's root inverter (behind `wdiv[2]`, where the generated clock sits) sized from x1 to x4 (note "Flow:
  clk_w's root inverter").
- After the clock tree (post_cts.tcl): the tree builder names CKRk's buffers and nets after the port bit,
  brackets and all (`clkbuf_4_10_0_ckr[0]`); 6_final.spef writes them escaped and OpenSTA did not find them
  when it read the file back (STA-1648, STA-1650: 1,368 warnings in hand run3), so those nets' parasitics
  were missing from the figures. They are named `..._ckr_0` (136 names; no warning in hand run A8).
- Run time (note "Flow: where the CPU goes"): synthesis, floorplan and placement at two threads whatever
  the core count (the placer's threads bought no wall time and the databases are the same to the bit); the
  detailed router takes the pins' access points that
  global routing computed and stored in the database (`-no_pin_access`; the same routing, iteration by
  iteration); no stage writes its metric reports, and the final report runs no IR drop analysis and draws no
  pictures. The final report still extracts 6_final.spef and writes 6_final.odb, .v and .def.

## Figures

Read from the final database (6_final.odb, its extracted 6_final.spef and 6_final.sdc), each library
corner alone in its own OpenROAD session (`make open_6_final.odb CORNERS=C GUI_TIMING=1` fed
flow/figures.tcl), the derate set again and checked in effect:

| figure | row | from |
|---|---|---|
| `setup_slack_ps` | flow_setup_slack | worst setup slack, slow corner |
| `hold_slack_slow_ps` | flow_hold_slack_slow | worst hold slack, slow corner |
| `hold_slack_ps` | flow_hold_slack | worst hold slack, fast corner |
| `setup_slack_fast_ps` | flow_setup_slack_fast | worst setup slack, fast corner |
| `drc_violations` | flow_drc | "violation type:" lines of the detailed router's final report, 5_route_drc.rpt (empty when clean); it must be from this run's routing and agree with the router's last "Number of violations" |
| `equiv_differences` | flow_equiv | points where the routed netlist 6_final.v differs from the synthesised 1_2_yosys.v, 0 when proven equal ("LVS" below) |
| `equiv_points` | | the points compared: the block's output bits and each register's data, clock, set and reset |
| `cells`, `cell_area_um2`, `core_area_um2` | | instances less fillers and taps, their area, the core |
| `cts_hold_slack_fast_ps`, `cts_setup_slack_fast_ps` | | the fast corner's worst hold and setup slack after the clock tree (the stop's timing) |
| `stopped_after_cts`, `cts_check_cpu_s` | | 1 when the flow stopped after the clock tree, else 0; the stop's own session's CPU |
| `cpu_s`, `wall_s` | | the flow's CPU (user + system, every child) and wall time |

The DRC count was checked against both forms of the report: on the flow's asap7 example (gcd, run here
2026-12-20) the final 5_route_drc.rpt was empty (0 bytes) and the router's log ended with "Number of
violations = 0" after 15, 9 and 8; with violations the router writes, for each, a line `violation type:
NAME` followed by its `srcs:` and `bbox = ... on Layer ...` lines (OpenROAD's detailed router, its DRC
report writer, read). A missing or stale report, or a count that disagrees with the log, fails the run.

## The stop after the clock tree

After the clock tree (4_cts.odb) the whole flow times the fast library corner in a session of its own:
`make open_4_cts.odb CORNERS=fast GUI_TIMING=1` fed flow/cts_timing.tcl, as the figures time 6_final.odb,
with the SDC the tree's step wrote (4_cts.sdc, its 5 % derate checked and set again), every clock propagated
through its tree and the wires estimated from the placement, as the tree's own repair had them. The repair's
own timing sees only the corners in its CORNERS, and with both corners in one session a divided clock's
latency mixes them; this session loads the fast corner alone. When the worst hold slack there is below
zero the flow stops: it prints that slack as `hold_slack_ps` (row flow_hold_slack) with `stopped_after_cts =
1`, the fast corner's slacks after the tree, `cts_check_cpu_s`, `cpu_s` and `wall_s`, says on stderr that it
stopped after the clock tree, and exits 0, so that the row fails on its figure (a crash would be no catch);
the other flow rows then have no figure. Setup never stops it (architecture, section 7; design review Q1). A
session that fails, a clock not propagated, a missing or stale 4_cts.sdc, a missing figure or an unparsed
line fails the run (exit 1 with a `flow: ...` line). At or above zero the flow goes on to the routed layout
and prints its figures as before, with `stopped_after_cts = 0`, the fast corner's slacks after the tree and
the stop's CPU beside them.

A good run's slack after the tree, each corner in its own session (`after_cts`), against the routed figures
of run CI-70b9ab1 (the same RTL and flow configuration; the flow writes the same databases run to run, note
"Flow: where the CPU goes"):

| corner | setup after the tree | hold after the tree | routed setup / hold (CI-70b9ab1) |
|---|---|---|---|
| slow | +5.8 ps | +39.1 ps | +10.0 / +42.3 ps |
| fast | +59.4 ps | **+9.9 ps** (the stop's margin) | +60.2 / +6.7 ps |

- Run good0, commit aa519ac (this RTL and configuration), 2026-12-22 21:44-21:49, beside other helpers' runs:
  `BADSINC_FLOW_DIR=build/flow-good NUM_CORES=2 tclsh flow/flow.tcl place` (282.2 CPU-s, 219 s), then the
  same with `NUM_CORES=3 ... cts` (73.5 CPU-s, 46 s; 592 hold buffers); then `NUM_CORES=3 tclsh flow/flow.tcl
  after_cts` on that folder with the draft of commit 8e9a471 (it differed only in requiring six clocks, not
  seven; the two sessions 46.1 CPU-s, 30 s): the four slacks above. The
  worst hold at the fast corner is on pclk's `u_regs.st_p[71]` (+9.9 ps), where the tree's hold repair
  (HOLD_SLACK_MARGIN 10 ps, both corners) left it.
- Run run1, commit 878aae0, 2026-12-22 21:53-21:59: `BADSINC_FLOW_DIR=build/flow-run1 NUM_CORES=3 tclsh
  flow/flow.tcl`, the whole flow: the same 3_place.odb and 4_cts.odb as good0 (md5), the stop's session
  printed 9.9 ps and the flow went on into global routing (its pin access under way at 21:59), where it was
  stopped by hand; it printed no figures.

The margin is the tree's hold repair's: the fast corner's hold after the tree sits at its 10 ps margin, and
in run CI-70b9ab1 it ended 3.2 ps lower on the routed layout, so the stop does not replace the routed figure:
it ends runs whose repair left the fast corner's hold below zero, as the planted fault's does. The stop's
session costs 24.5 CPU-s and 16 s on a good run's 4_cts.odb (run1's, the fast corner's session alone as
flow.tcl runs it, by hand at three threads, 2026-12-22 22:08) and 26.2 CPU-s in the fault's run below.

The planted fault (bench/faults/flow_fast_corner_dropped.patch, the fast corner left out of CORNERS; in the
sign-off as fault flow_fast_corner_dropped) on a scratch copy of commit 878aae0 with the patch applied,
`NUM_CORES=3 tclsh flow/flow.tcl`, 2026-12-22 21:59-22:03: the tree's hold repair inserted 1 buffer, and the
flow stopped after the tree with `hold_slack_ps = -21.2` (on `u_regs.ack_s[1]`), `stopped_after_cts = 1`, exit
0; 301.1 CPU-s (the stop's session 26.2) and 227.5 s, against 11,875 CPU-s and 41.7 minutes for the whole flow
it cost before (run5, note "Flow: where the CPU goes").

## The run of record

Run CI-70b9ab1 (the sign-off on a clean clone of commit 70b9ab1, 2026-12-22, eight threads beside the other
benches): setup +10.0 ps and hold +42.3 ps at the slow corner, hold +6.7 ps and setup +60.2 ps at the fast
corner, 0 DRC violations (the router's seventh iteration), 30,688 cells, 4,030.7 um2 of cells in 7,619.7 um2
of core, 0 of 17,949 points differing from the synthesised netlist; 5,981.4 CPU-s and 24.7 minutes, over the
architecture's 4,500 CPU-s (section 7; pending row budget_flow_cpu). Hand runs A8 (eight threads) and B2 (two)
of the same logic and configuration wrote the same 6_final.odb, .def and .v as that run and as each other
(note "Flow: where the CPU goes"): A8 on a machine to itself took 5,098.5 CPU-s and 18.6 minutes, B2 53.8
minutes. How it got there: notes "Flow: three setup misses left after the F1 repairs", "Flow: CTS's hold
repair crashes after setup repair on the repaired RTL", "Flow: the holding registers' load enable", "Flow: the
clock trees of the CKR domains after CTS", "Flow: the release from CKW into each CKR domain" (its table has
each run since), "Flow: clk_w's root inverter" and "Flow: where the CPU goes". doc/plots/logic_layout.png is
that run's routed block (`tclsh flow/flow.tcl plot` on its flow folder).

## LVS

The flow's `make lvs` fails as installed on this platform. Run once on the flow's own asap7 example
(gcd, `make DESIGN_CONFIG=designs/asap7/gcd/config.mk finish`, then `lvs`, 2026-12-20; no rx_logic run had
finished): `Error: cdl.tcl, 5 can't read "::env(CDL_FILE)": no such variable`, then `make: ***
[Makefile:715: .../6_final.cdl] Error 1`, exit 2. The asap7 platform sets neither CDL_FILE nor
KLAYOUT_LVS_FILE; had the netlist been written, the rule would only have written "LVS not supported on
this platform" into 6_lvs.lvsdb. It stays in the pending list as a 'tool:' row (flow_lvs).

The project's own check stands in (row flow_equiv): after the figures and the DRC count, flow.tcl runs `yosys -c flow/equiv.tcl`
on the synthesised netlist (1_2_yosys.v) and the routed one (6_final.v, which OpenROAD writes without its
physical-only cells), its CPU counted in `cpu_s`:

- each cell is read as its function in the platform's slow-corner Liberty (the libraries synthesis reads); a
  cell with no function there (a clock gate) fails the check, never a black box; taps, fillers and decaps
  are removed; a net undriven or driven twice, or a combinational loop, fails it;
- each register is cut where its state is, matched by instance name: its output is an input of the proof,
  its data, clock, set and reset are compared; a point with no namesake on the other side counts as a
  difference;
- yosys-abc pairs the two sides' points by name (`miter -m`) and solves each alone (`&sat -a`, up to
  1,000,000 conflicts a point); a point it cannot decide, a missing tool, an unread netlist or an unparsed
  answer fails the flow's run (exit 1 with a `flow: ...` line); the points that differ are listed in
  `equiv/differences.txt` of the run folder.

Buffers, resized cells, the clock trees' buffers and dummy loads, hold buffers and tie cells fall out of the
proof because their functions do. In run CI-70b9ab1: 17,949 points, 0 differences. On run CI-a09c977's netlists (copies, by hand, 2026-12-22): 18,361 points,
0 differences, 27-35 CPU-s and 0.9 GB; the routed copy with one NAND2 made a NOR2, or with one OA21's pins A1
and B swapped, gave 1. What it proves and what it does not (it is no layout-versus-schematic of the GDS):
note "Flow: the netlists' equivalence in place of LVS". tests/test_flow_equiv.py runs it on a pair of small
netlists made in the test (`make unit`).
