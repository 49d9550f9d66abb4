# Flow: three setup misses left after the F1 repairs, with setup repair on

**Seen.** First run of the flow on the repaired RTL (rtl/ as of 2026-12-20 21:48, the three F1 repairs
in, logic bench passing), setup repair on (SETUP_SLACK_MARGIN 0), the 5 % derate in the SDC: the
floorplan's repair (sizing and pin swaps only, ideal clocks, no wires) ended at -1341 ps. The worst path
of each group, from the floorplan database at the slow corner alone
(`make ... CORNERS=slow open_2_1_floorplan.odb GUI_TIMING=1` with `report_checks -path_delay max`):

| group | path | slack |
|---|---|---|
| clk_w | `u_dfe/h1_acc[6]` -> `u_dfe/h1_acc[16]`: h1 into the 32 error signs, their sum as a chain of 7-bit adds, the leak and the accumulator, 3296 ps against 2000 | -1341 ps |
| ckr0..3 | `u_desK/cnt` -> `u_desK/hold_raw[*]`: `rel && cnt == 7` decoded and fanned out to the 56 enables in one 250 ps period (clock to output of the asynchronously reset flop 81-99 ps, decode about 110, two buffers 120, the enable's mux 60, setup 34) | -135 to -174 ps |
| ckw | `u_des1/rel` -> `rel_ckw`: CKR1's fall to CKW's rise, 200 ps less the 57 ps trim span, clock to output 96, inverter 38, setup 43 | -33 ps |

pclk (+1586 ps) and the recovery checks (+228 ps) are met.

**Cause.** All three are in the RTL. The DFE path is not new: rx_dfe was not touched by the F1 repairs,
and in the first cut it lay behind the checker's -1813 ps. The holding registers' enable was behind the
slices' count (-314 ps) and is now the CKR groups' worst. The release hop moved from CKW's fall (75 ps) to
its rise (200 ps) but the flop's slow clock to output, its inverter and the whole trim span still do not
fit; the SDC charges the full span although the RTL README now says the trims are at 32 at every release,
and at 32 the SDC's clocks still give about -15 ps (the logic bench's clock model gives this hop 225 ps,
the SDC's about 171 ps: the two clock models differ by some 50 ps here).

**Fix (proposed; rtl/ is not the flow's to edit).** rx_dfe: register the 32 error signs, sum them as a
tree (or `$countones`) in the next cycle and update the accumulators a word later (an adaptation loop
with a 1/64 step does not mind). rx_deser: compute the load a cycle early into a register (`load <= rel &&
cnt == 6`), duplicated so each copy drives 14 enables. The release hop: decide which clock model is right
(the trim bench's measured phase of CKR1 against CKW), then either time the release chain at trim 32 only
(an SDC exception that the flow would carry) or take `rel_ckw` a full CKW period later.

**Since.** The RTL of 22:20 adds a hop (`u_des1/rel` -> `rel_end` on CKR0's fall -> `rel_ckw`), and the
lead will set the SDC's clock waveforms from the lane's measured phases; with the SDC's present waveforms
`rel_end` -> `rel_ckw` would be 12.5 ps (CKR0 falls at 237.5 ps, CKW rises at 250), so that hop waits for
the new waveforms. Not run here.

**Command.** `tclsh flow/flow.tcl` on a scratch copy of the repository with that RTL (NUM_CORES 4); the
runs are listed in flow/README.md.

**Fixed (rtl/).** rx_dfe: the 32 signs of the LMS are registered and summed as a tree a word later (the
accumulators one word later; logic bench train_tt gives the same h1 and level: `h1_lsb = 0`,
`level_lsb = 1.5312`). rx_deser: the load is decoded a cycle early into four enable flops (note "Flow: the
holding registers' load enable"). The release hop: the clocks' phases were measured and the chain's end
now comes back to CKR0's fall (note "logic: the clock phases of the lane"); the SDC's clocks are the lane's.
The flow's result on this RTL is in flow/README.md.
