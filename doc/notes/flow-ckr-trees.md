# Flow: the clock trees of the CKR domains after CTS

**Seen.** The flow on the logic of commit c9bbe79 (`tclsh flow/flow.tcl` on a scratch copy, NUM_CORES 4,
2026-12-21; the SDC with the lane's clock phases, note "logic: the clock phases of the lane"): every path
met the floorplan's and the placement's repair but for one hop of the release chain (-6.5 ps after
detailed placement: `u_des3/rel` -> `u_des2/rel`, the x1 reset flop's 104 ps and setup 41 ps in 187.5 ps).
After the clock tree, setup at the slow corner fell to -119.9 ps (CTS report) and -127.5 ps after global
routing's repair, on 18 endpoints, all of them CKR paths:

| path | slack after CTS (ps) | what the trees did |
|---|---|---|
| `rel_end` (CKR0's fall) -> `rel_ckw` (CKW's rise) | -119.9 | CKR0's clock reaches `rel_end` 223 ps after the port, CKW's reaches `rel_ckw` 57 ps after: the 216 ps hop keeps 50 |
| `u_desK/run` -> `u_desK/p1`, `p3` (one domain) | -24 | launch 249 ps after the port, capture 196 ps: 53 ps of skew inside one CKR tree |
| `u_des3/rel` -> `u_des2/rel`, `u_des0/rel` -> `u_des3/run` | negative | the trees of two CKR domains differ by more than the hop leaves |

The CTS report gives 62.8-73.4 ps of setup skew on the CKR clocks (13.7-26.1 ps on the others), and the
tree builder printed "Balancing latency for clock ckr0: inserted 8 delay buffers".

**Cause.** The chain's flops (`rel_pre`, `u_desK/rel`, `rel_end`) take CKR's fall with an asynchronous
reset; the platform has a reset flop only for the rising edge (DFFASRHQNx1), so each sits behind a clock
inverter. The synthesised clock inverters are kept (flow/pre_cts.tcl, note "Flow: the clock tree builder
and clk_w"), the builder makes a tree for each inverter's net and balances its latency against the rest of
the domain with delay buffers: about 250 ps of latency in CKR0's tree, a few tens of ps of skew inside
each CKR tree, and CKR0 late against CKW by ~170 ps. The hops were placed with ideal clocks.

**Fix.** Option (1), then the release's entry moved into CKW: every flop of the CKR domains is a plain
falling-edge flop and no hop runs from one CKR domain into another (note "Flow: the release from CKW into
each CKR domain", which has the runs). The CKR trees are then two levels deep with no delay buffers.
