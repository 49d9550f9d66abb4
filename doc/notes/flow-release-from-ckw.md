# Flow: the release from CKW into each CKR domain

**Seen.** After the clock tree on the logic of commit ab91573 (note "Flow: the clock trees of the CKR
domains after CTS") the slow corner's setup missed by up to 119.9 ps on the release chain's hops and on the
load's decode inside a CKR domain. First step, on a scratch copy (2026-12-21, `tclsh flow/flow.tcl cts`,
NUM_CORES 6): every flop of the CKR domains made a plain falling-edge flop (the chain's flops cleared by a
zero running down the chain instead of an asynchronous reset, the head synchronised on CKW). The CKR trees
then had no inverted branch: depth 2 each, no delay buffers; after the clock tree's repair the slow corner's
setup was -37.0 ps on 10 endpoints, all the chain's hops: `u_des3/rel` -> `u_des2/rel` -37.0 (CKR3's tree
reached that flop at 139.5 ps, CKR2's at 89.9: a 187.5 ps hop less 50 ps of skew between two trees, a
platform flop's 109 ps clock to output, a placement buffer, setup and 15 ps of uncertainty), `rel_end`
(CKR0) -> `rel_ckw` (CKW) -19.7 (CKR0's tree 117 ps against CKW's 65 ps), and `u_desK/rel` -> the load's
decode (-7.1, -35.0).

**Cause.** A hop from one CKR domain into another, or from a CKR domain into CKW, loses whatever the
launching tree's latency exceeds the capturing one's; four trees of ~150 sinks spread over the block differ
by tens of ps, and the CKR trees come later than CKW's (9 sinks). The chain has five such hops.

**Fix.** No hop between two CKR domains and none from a CKR domain into CKW: the release is synchronised on
CKW's rise (`rst_ckw`, two flops, asynchronous reset from `rst_n`: `rel_w`) and passed into each CKR domain
by one hop from CKW, on the edge that leaves it the most time at trim 32 (CKW's rise to CKR2's and CKR3's
fall, 158.7 and 221.2 ps; CKW's fall, `rel_wf`, to CKR0's and CKR1's fall, 160.7 and 223.2 ps, in the lane's
clocks at tt). A later CKR tree now lengthens the hop. The dividers' presets become 1, 1, 0, 0 for slices
0..3 and CKW's divider, released by `rel_w`, 7, so every slice reaches each state at the same time after
`rel_w` as through the chain, and clk_w's rise stays where it was: the logic bench's read window is
unchanged (`read_after_load_min_ps` 1001.52, `read_before_load_min_ps` 755.54), the shortest hop is 158.7
ps (`release_hop_min_ps`; case s2_order now wants >= 150: a plain flop's clock to output and setup at the
slow corner and the SDC's 23.2 ps from CKW into a CKR domain), and the load's decode no longer takes `rel`
(while it is low the divider holds its preset, 0 or 1, which no decoded state matches). `python3
bench/logic.py` (every case): 0 failures in 251 checks, reset_unknown 0.

**In the flow.** `tclsh flow/flow.tcl` on a scratch copy (2026-12-21, NUM_CORES 8), each run the one after
the change named:

| logic and flow | setup at the slow corner after the clock tree's repair | hold buffers |
|---|---|---|
| release from CKW (commit 3aeadbb) | -15.95 ps, 2 endpoints: `rst_ckw[1]` (reset flop, 94.6 ps to its inverted output, an inverter) -> `rel_wf` in CKW's 123 ps high time; `rst_ckw[1]` -> `u_des2/rel` -14.5 | 936 |
| `rel_w` a plain flop after the synchroniser; the platform's x4 plain flops (DFFHQx4, DFFLQx4, 104-131 ps to their output) on the flow's don't-use list, so plain flops map onto the x1 flops with an inverted output (69-90 ps); clk_w's root inverter sized x1 -> x4 before the tree (note "Flow: clk_w's root inverter") | -3.80 ps, 1 endpoint: `rel_w` -> `rel_wf` (88.2 ps to the inverted output, an INVx2 21.2 ps, CKW's fall leaf 22 ps earlier than the rise's); next: `u_des3/ld[2]` -> `u_des3/hold_raw[18]` +0.89 | 553 |
| (the same, run to the end: after routing, from the final database) | -4.1 ps: `rel_w` -> `u_des2/rel` (-3.25 in the flow's own final report; `rel_w` with four loads); hold +7.5 ps at the fast corner, setup +51.8 at the fast corner, hold +40.7 at the slow, 0 DRC violations, 34,042 cells, 44 minutes and 10,433 CPU-s beside other runs | 553 |
| `rel_wf` held inverted, so the flop on CKW's fall takes `rel_w`'s inverted output with no inverter | -7.58 ps, 1 endpoint: `rel_wf` -> `u_des0/rel` (a 41.5 ps placement buffer on `rel_wf`, which drove slices 0 and 1); `rel_w` -> `rel_wf` +16.5, `rel_w` -> `u_des2/rel` +34.1 | 559 |
| slice 1 takes `rel_wf2` (`rel_wf` a CKW period later, preset 2), slice 2 its own launching flop `rel_w2` | -4.89 ps, 1 endpoint: `rel_wf` -> `u_des0/rel`, no buffer now but a long wire: the flop (upsized to x2) 126 ps to its output with a 64 ps slew, the capturing flop's setup 23.9 ps; the CKW flops sit together (the half period between them) and `u_des0/rel` beside its divider | 540 |
| each slice's release flop drives only a second flop (`rel_q`) of its domain, from which the divider works, so the placement can put it beside CKW's flops; CKW's preset 6 for the period this adds | -0.89 ps, 1 endpoint: `rel_wf` -> `u_des0/rel` through a 38.3 ps placement buffer (`rel_wf` also fed `rel_wf2`, placed towards slice 1) | 556 |
| `rel_wf2` made from its own copy of `rel_w` a period later (`rel_wd`, then CKW's fall, held inverted), so `rel_wf` drives `u_des0/rel` alone | +1.49 ps (`rel_wf` -> `u_des0/rel`, still a long wire: 121 ps to the output, 25.5 ps setup); after global routing's repair no setup or hold violation | 575 |

The last row's run went to the end (`tclsh flow/flow.tcl`, NUM_CORES 8, 2026-12-21 06:12-06:53, another
flow beside it for its first 25 minutes): from the final database, setup +9.9 ps at the slow corner (22.8
without the derate; `rel_wf` -> `u_des0/rel`), hold +7.2 ps at the fast corner, setup +67.3 at the fast,
hold +42.3 at the slow, 0 DRC violations after the sixth iteration of the detailed router, 33,792 cells,
4,334 um2 of cells in 8,142 um2 of core; 9,495 CPU-s, 41 minutes. The run before it (`rel_wf` feeding
`rel_wf2`) had +1.68 ps after global routing's repair; it was stopped in detailed routing. The hop into
CKR0 is the one path left near zero: the placement keeps CKW's flops together (CKW's half period ties
`rel_w` to `rel_wfn`) and `u_des0/rel` apart, so its wire, not its logic, takes the margin.
