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
