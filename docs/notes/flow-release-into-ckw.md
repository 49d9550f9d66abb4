# Flow: the reset release from CKR1 into CKW has 75 ps less the trim span

**Seen.** First run of the logic's flow (slow corner, ideal clocks at floorplan): `u_des1/rel` (CKR1's
fall) -> `rel_ckw` (CKW's fall) misses setup by 158 ps (path group ckw). CKR1 falls 3 UI + 50 ps + half a
period after PH0 (50 ps modulo 250 ps), CKW falls at 125 ps: 75 ps, less the 57 ps that TRIM1 can move CKR1
(an inter-clock uncertainty in the SDC), less clock to output (96 ps), an inverter (37 ps) and setup (43 ps).

**Cause.** The end of the release chain is taken on the CKW edge that follows CKR1's fall most closely; the
three-UI hops of the chain (187.5 ps) are met, but this last hop is only 75 ps at trim 0 and 18 ps at trim 63.

**Fix (proposed, rtl/ is not the flow's to edit).** Take `rel_ckw` on the CKW edge a hop later (CKW's rise,
200 ps after CKR1's fall at trim 0, 143 ps at trim 63) and move the CKW divider's preset by the half cycle so
clk_w's rise stays in the middle of the holding registers' common window; the bench's case s2_order then has
to confirm the windows (>= 1072 ps after the last load, >= 684 ps before the next).
