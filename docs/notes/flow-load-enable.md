# Flow: the holding registers' load enable

**Seen.** The flow on the RTL with the F1 repairs (note "Flow: three setup misses left after the F1
repairs"): every CKR group's worst setup path was `u_desK/cnt` -> `u_desK/hold_raw[*]`, -135 to -174 ps at
the slow corner: `rel && cnt == 7` decoded (about 110 ps) and fanned out through two buffers (120 ps) to the
enables of 56 flops, behind an asynchronously reset flop's clock to output (81-99 ps), in one 250 ps
period.

**Cause.** The decode and the fan-out of one enable to 56 flops sat in the same 4 GHz cycle.

**Fix (rtl/rx_deser.sv).** The load is decoded one cycle early (`load_next`, from the release and the
divider's next value) into four registered copies, each enabling 14 of the 56 holding flops, so the
enable's path is a flop, a mux and the flop's setup. Yosys merges identical flops, so two copies hold the
complement and two have an asynchronous reset (`ld0`, `ld1_n`, `ld2`, `ld3_n`: four distinct cells, checked
with `yosys` `synth` on rx_deser alone: 28 `$_DFFE_NN0P_`, 28 `$_DFFE_NN0N_`, and the four enable flops);
in reset every copy reads "no load". The logic bench after it and the DFE's pipelined sums (`python3 bench/logic.py`, 2026-12-20 22:58): 0 failures in 247 checks, `reset_unknown = 0`, the read window and the release hop unchanged.
