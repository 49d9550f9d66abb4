# Flow: the sign-off read none of the flow's figures

**Seen.** The first cut of flow/flow.tcl printed its figures as `flow.setup_slack_ps = ...`, after the rows'
figure names. A command bench named `flow` in a scratch copy of the sign-off configuration, printing
`flow.setup_slack_ps = 5.0` and `hold_slack_ps = 6.0` (`signoff sim signoff/lane.toml flow`, 2026-12-20),
gave "row flow_setup_slack, not measured: ... no line 'setup_slack_ps = number' was printed" and met
flow_hold_slack with 6 ps: the dotted name was not read at all.

**Cause.** The sign-off names a command bench's figure `BENCH.name` itself (bench/logic.py prints
`failures = N` for the row's `logic.failures`); a name with a dot in it is no figure. It also reads
stderr with stdout, so any `name = number` line in the flow tools' own output could be taken for one.

**Fix (flow/flow.tcl).** The figures are printed bare (`setup_slack_ps = ...`, read as
`flow.setup_slack_ps`), and the flow's make, OpenROAD and KLayout output goes to `flow.log` in the run
folder, never to stdout or stderr; a failure prints one `flow: ...` line naming the log. The whole bench,
`signoff sim signoff/lane.toml flow` on a scratch copy, ran flow.tcl in `$SIGNOFF_DIR/flow` and, when the
flow stopped in CTS (note "Flow: CTS's hold repair crashes after setup repair on the repaired RTL"),
printed every flow row as not measured with that one line; a run that reaches its figures has not been
through the sign-off yet.
