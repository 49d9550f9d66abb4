# Flow: CTS's hold repair crashes after setup repair on the repaired RTL

**Seen.** Runs of the flow on the repaired RTL (2026-12-20, SETUP_SLACK_MARGIN 0, TNS_END_PERCENT 5):

1. `signoff sim signoff/lane.toml flow` on a scratch copy. CTS step: setup repair ended at -1175 ps (288
   endpoints; 25 buffers, 48 resized, 63 pin swaps); hold repair found 657 endpoints short (worst
   -248.7 ps at `raw0[95]`, the holding registers' read), inserted 259 buffers and stopped with
   `[ERROR ODB-1200] InsertBufferBeforeLoads: Load pin '_56760_/SN' is not connected to net '_07856_'`.
   The sign-off printed every flow row as not measured ("the command of bench flow exited with 1").
2. The same run folder again from its placement with SKIP_PIN_SWAP = 1 (`BADSINC_FLOW_DIR=... tclsh
   flow/flow.tcl`): setup repair -1175 ps with no pin swap (22 buffers, 55 resized), then the same
   ODB-1200 on the same pin and net, after 13.5 minutes of CTS (1752 s user, 481 s system).

**Cause.** Not found. In the placed database `_56760_` is a full adder (FAx1): its CON drives `_07856_`
(one load, an inverter) and its SN drives `_07857_`; the hold repair took SN for a load of CON's net. Pin
swaps are not the cause (attempt 2). The first cut, with setup repair off, repaired hold with 2,963
buffers and no fault, so the fault follows the setup repair's moves on this netlist, in the installed
OpenROAD.

**Fix.** None yet; SKIP_PIN_SWAP was taken out again. Next to try, one run each (about 25 minutes to the
end of CTS at four threads): SKIP_GATE_CLONING = 1; the repairs split (SKIP_CTS_REPAIR_TIMING = 1 and in
POST_CTS_TCL hold repair first, then setup); and the RTL's own fix of the rx_dfe path (note "Flow: three
setup misses left after the F1 repairs"), which leaves the setup repair little to move.

**Command.** `signoff sim signoff/lane.toml flow`; `tclsh flow/flow.tcl` on its run folder.
