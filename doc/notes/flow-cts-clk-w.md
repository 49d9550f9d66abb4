# Flow: the clock tree builder and clk_w

**Seen.** First run of the logic's flow (`tclsh flow/flow.tcl`, 2026-12-20): the CTS step stopped with
signal 11 in `TritonCTS::setupCharacterization` (`sta::Sta::checkFanoutPreamble`), with one corner loaded
as with two. In a session on the placed database, `clock_tree_synthesis` alone built every tree; preceded by
the flow's `repair_clock_inverters` it crashed, also with clk_w moved onto the divider flop's QN (`-invert`).

**Cause.** clk_w = CKW / 8 is the generated clock on the inverter behind the divider flop `wdiv[2]` (its QN
drives an inverter whose output is the port clk_w and the clk_w tree); a clock on the flop's own output is a
known crash of the tree builder. `repair_clock_inverters` clones clock inverters next to their loads and
removes the original, so the generated clock is left on a pin that no longer exists.

**Fix (flow/pre_cts.tcl, PRE_CTS_TCL).** `repair_clock_inverters` is replaced by a no-op before the CTS
step calls it: the synthesised clock inverters stay (clk_w's, and those that clock the asynchronously reset
flops of the CKR domains on the falling edge, which the builder treats as clock nets of their own). The
trees were then built for ckw, ckr0..3, pclk and clk_w.

**Seen next.** With the inverters kept, the builder skipped clk_w (CTS-0105: 'Net "net3738" already has
clock buffer output3739'): the placement's port buffering had put a buffer between the inverter and the
output port clk_w, and the builder took it for a tree. The 3,777 clk_w sinks were left on one net, and the
setup slack after CTS fell to -4834 ps (it was -1525 ps after placement).

**Fix (flow/pre_cts.tcl).** Before the tree is built, the buffer that drives the port clk_w is removed
(`remove_buffers`); the port is then one sink of the clk_w tree. In a session on the placed database the
builder then made clk_w's tree: 3,977 sinks, 206 leaf buffers, depth 3-4.
