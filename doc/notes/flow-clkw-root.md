# Flow: clk_w's root inverter

**Seen.** On the logic of commit 3aeadbb (the release from CKW; `tclsh flow/flow.tcl` on a scratch copy,
NUM_CORES 8, 2026-12-21) the hold repair after the clock tree found 469 endpoints failing hold and inserted
936 buffers (982 on the run before), nearly all on the holding registers' read (`u_desK/hold_raw` ->
`raw0`, `codes0`/`word`; -96.5 ps before the repair). The worst path (fast corner): CKW's port to the flop
`wdiv[2]` 65 ps, its clock to output 109 ps, a buffer the placement put on its output 68 ps, then the
inverter that carries the generated clock clk_w, an INVx1 driving the root of clk_w's tree: 152 ps, then
four levels of the tree, 152 ps: clk_w's sinks ~556 ps after the CKW port, against 48 ps for the CKR0
flop that launches. The read's hold is timed against the next load, which comes only 533.7 ps after the
clk_w edge in the SDC's whole CKR periods (rx_logic.sdc), less 81 ps of uncertainty.

**Cause.** Synthesis left the clock's own inverter at x1; the tree builder starts at its output and the
resizer does not size a clock net's driver, so the x1 inverter drove the root buffer (and the port) alone.

**Fix.** flow/pre_cts.tcl sizes that inverter to INVx4 before the tree is built (`replace_cell`: the
instance and its pins, and so the generated clock, stay). The result is in note "Flow: the release from CKW
into each CKR domain" with the run that shows it.
