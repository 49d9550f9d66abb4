# badsinc logic flow (flow/)

`tclsh flow/flow.tcl [TARGET]` runs rx_logic (rtl/) through the ASAP7 platform of OpenROAD-flow-scripts
(synthesis with read_slang at the slow corner, repair on slow and fast NLDM corners, floorplan at 50 %
utilisation, place, CTS, route, finish) in build/flow/, two threads, and prints `flow.setup_slack_ps`
(slow), `flow.hold_slack_ps` (fast), `flow.cells`, `flow.cell_area_um2`, `flow.core_area_um2` and
`flow.drc_violations`. Files: `flow.tcl` (the driver), `config.mk` (the design configuration),
`rx_logic.sdc` (clocks and crossings in ps and fF, after architecture, section 5 and the logic's README),
`pre_cts.tcl` (before the clock tree: the clk_w port buffer removed, the clock inverters kept; note
"Flow: the clock tree builder and clk_w"). PCLK is constrained at 300 MHz, the configuration crossing's ceiling (the bench runs 100 MHz).
LVS is not run: the ASAP7 platform as installed sets no `KLAYOUT_LVS_FILE`, so the flow's `make lvs` only
writes "LVS not supported on this platform" (the Makefile's rule, read, not run).

State (2026-12-20): a first cut, run by hand through CTS only (the last run was stopped at global routing);
not yet a sign-off bench (signoff/lane.toml has no `flow` bench). After CTS (`tclsh flow/flow.tcl figures
4_cts`, no DRC count yet): setup slack -1575.2 ps at the slow corner, hold slack +10.0 ps at the fast
corner, 35,537 cells, 4618 um2 of cells in 8147 um2 of core. Setup repair is off (SETUP_SLACK_MARGIN in
config.mk) while three RTL paths fail by design of the RTL (the notes "Flow: ..."): the setup figure is
reported as it is, not repaired.
