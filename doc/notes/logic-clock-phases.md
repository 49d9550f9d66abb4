# Logic: the clock phases of the lane, and the release's hop into CKW

**Seen.** The logic bench's clock model and the flow's SDC both placed CKRk's rise at (k+1) UI + 50 ps after
PH0, high for 125 ps, and CKW's rise 25 ps (bench) or 0 ps (SDC) after PH0. Neither came from the lane. The
repaired release chain took the chain's end (`u_des1/rel`, CKR1's fall) on CKW's rise; in the bench's
clocks that hop was 225 ps, in the SDC's 171 ps, and which one held depended on a phase nobody had measured
(note "Flow: the reset release from CKR1 into CKW has 75 ps less the trim span", "Fixed" paragraph).

**Measured.** The lane's own clock-path deck (`python3 bench/lane.py --clock-path --corner C`: two ckbufs,
phgen and its slice loads, PH through 100 ohm and 6 fF) with one more measure, PH(k+1)'s fall to CKR's
fall, and a small deck of CKW's two inverters (spice/rx_afe.py's sizes, PH0 through 100 ohm and 6 fF, 6 fF
of wire and 2 fF of logic on CKW); scratch script, 2026-12-20, code 32 unless said:

| corner | PH(k+1) rise to CKRk rise (ps), codes 0 / 32 / 63 | PH(k+1) fall to CKRk fall (ps), code 32 | CKR high (ps) | PH0 to CKW rise / fall (ps) |
|---|---|---|---|---|
| tt | 118.7 / 143.6 / 174.3 | 124.1 | 105.5 | 27.9 / 25.9 |
| ss | 157.3 / 184.1 / 215.1 | 157.5 | 98.3 | 38.7 / 33.4 |
| ff | 95.8 / 119.2 / 145.7 | 104.1 | 109.9 | 21.1 / 20.5 |

So CKRk rises (k+1) UI + 143.6 ps after PH0 at tt, 94 ps later than either model had it, and 0.88 ps a code.
At trim 32 (the trims' reset value, so their value at every release), modulo 250 ps, CKR1 falls at
124 / 157 / 104 ps (tt / ss / ff) and CKW rises at 28 / 39 / 21 ps: from CKR1's fall the next CKW rise is
154 / 131 / 167 ps away and the next CKW fall 27 / 1 / 42 ps. The hop needs ~186 ps at the flow's slow corner
(clock to output, an inverter and setup, 96 + 37 + 43 ps, and 10 ps of uncertainty). CKR0 falls at
62 / 95 / 42 ps: the next CKW rise is 216 / 194 / 230 ps away.

**Cause.** The clock models were placeholders written before the lane's clock path existed.

**Fix.** rtl/rx_logic.sv: the end of the chain comes back to CKR0's fall (`rel_end`, one more three-UI hop,
187.5 ps like the others) and CKW's rise takes it from there (`rel_ckw`); CKW's divider preset 3 -> 4 so
clk_w's rise sits in the middle of the holding registers' window. The logic bench's clocks and the Icarus
reset test's are the lane's at tt (CKRk rise (k+1) UI + 143.6 ps + 0.88 ps a code, high 105.5 ps; CKW rise
27.9 ps), and the flow's SDC takes the same phases (flow/rx_logic.sdc). Case s2_order then gives
`release_hop_min_ps = 216.3` and the read `read_after_load_min_ps = 1001.52`,
`read_before_load_min_ps = 755.54` over trims 32, 0 and 63 and a release in each UI
(`python3 bench/logic.py --cases s2_order,train_tt`, 0 failures). The same case on the chain that ended on
CKR1 (the repair before this one, on a scratch copy with the new clocks): hop 153.8 ps, 12 failed checks.
The corner spread of the CKR-to-CKW phase (+22 ps at ss, -13 ps at ff against tt) stays an uncertainty in
the SDC; the bench runs the tt phase only.
