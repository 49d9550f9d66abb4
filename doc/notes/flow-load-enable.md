# Flow: the holding registers' load enable

**Seen.** The flow on the RTL with the F1 repairs (note "Flow: three setup misses left after the F1
repairs"): every CKR group's worst setup path was `u_desK/cnt` -> `u_desK/hold_raw[*]`, -135 to -174 ps at
the slow corner: `rel && cnt == 7` decoded (about 110 ps) and fanned out through two buffers (120 ps) to the
enables of 56 flops, behind an asynchronously reset flop's clock to output (81-99 ps), in one 250 ps
period.

**Cause.** The decode and the fan-out of one enable to 56 flops sat in the same 4 GHz cycle.

**Fix (rtl/rx_deser.sv).** The load is decoded early into eight registered copies (`ld[0..7]`), one for
each decision's seven holding flops, so the enable's path is a flop and a mux. Yosys merges flops of equal
input, and neither `(* keep *)` on the variable nor a module with `(* keep_hierarchy *)` kept equal copies
apart (`yosys` `synth` on small test modules: one flop left each time). So copies 2m and 2m+1 are the load
and its complement decoded m cycles earlier (the divider's state 6 - m, m = 0..3) and passed down m flops: the
release only rises and the presets are 0 to 2, so every copy gives the same load at every edge, and each is
a different cell (`synth` on rx_deser alone: 56 holding flops, 8 copies and 12 pipe flops). The capture,
shift and holding flops lost their reset: the platform's asynchronously reset flop comes only at x1
(DFFASRHQNx1, clock to output 81-99 ps, setup 34 ps), and clk_w's own reset ends after every slice has
loaded its holding flops, so `word` stays known (case `reset`).

Attempts: four copies, two of them with a reset (the floorplan's repair ended at -34.4 ps: `ld2` ->
two BUFx3 -> OA21 -> `hold_raw[29]`); four copies through pipes without reset on holding flops with reset
(-33.1 ps: `ld[1]`, a DFFLQx4 at 114 ps, two buffers 90 ps, OA21 35 ps, setup 34 ps). Both at the
floorplan's repair (ideal clocks, no wires), `tclsh flow/flow.tcl` on scratch copies, 2026-12-20. With
the eight copies the floorplan's worst was the divider: `u_des1/cnt[0]` -> `cnt[2]`, -31.9 ps (the x1 reset
flop's clock to output 111 ps into five loads, the increment 127 ps, setup 34 ps), and `u_des0/rel` ->
`p2[1]` -10 ps (the reset flop `rel` into the chain and the local logic). So the divider and the decode now
run from `run`, a copy of `rel` without a reset, and the divider has no reset either: while `run` is low it
takes its preset on every edge, and the clocks run through the reset. With that the floorplan's worst was
still the binary divider's increment, -21.2 ps (`u_des1/cnt[0]` -> `cnt[2]`: a DFFLQx4 at 120 ps, three
gates 122 ps, setup 19 ps), so the divider is a Johnson counter (`jc`, four flops: each next bit is its
neighbour, the preset a mux) and each decoded state is one gate of two neighbouring bits.

**Runs.** The logic bench on this RTL and the flow: flow/README.md, "The run of record".
