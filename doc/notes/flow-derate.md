# Flow: the 5 % derate in the repair and in the figures

**Seen.** The first cut timed the logic with no derate, while the flow's rows are judged "with a 5 %
derate" on cells and nets, early and late.

**Cause.** ORFS has no derate of its own for asap7 (the platform has no derate.tcl), so only the design's
SDC can carry one.

**Fix (flow/rx_logic.sdc, flow/figures.tcl).** The SDC sets `set_timing_derate -early -cell_delay
-net_delay 0.95` and `-late ... 1.05`. The flow reads that SDC at synthesis and floorplan and writes it
into every stage's SDC (`write_sdc` gives `set_timing_derate -early 0.9500` and `-late 1.0500`, cell and
net alike, in 1_synth.sdc, 2_1_floorplan.sdc and on to 6_final.sdc), so every repair (floorplan, CTS,
after global routing) times with it. The figures script fails unless 6_final.sdc carries both lines, sets
the same derate again, reads its slacks, then unsets the derate and checks that the setup slack gets
better without it; both are printed on stderr (flow.log of a sign-off run).

**Shown.** On the old RTL after CTS (`make ... open_4_cts.odb GUI_TIMING=1` with flow/figures.tcl reading
4_cts.sdc, each corner alone): worst setup slack -1744.7 ps with the derate and -1555.8 ps without at the
slow corner, -131.4 / -121.1 ps at the fast corner; hold +10.1 / +23.7 ps (slow) and +10.1 / +13.9 ps
(fast). No routed run has reached its figures yet (flow/README.md).
