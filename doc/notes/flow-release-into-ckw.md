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

**Fixed (rtl/rx_logic.sv).** `rel_ckw` takes `u_des1/rel` on CKW's rise, then `rel_div` on the next
rise, and the CKW divider's preset goes from 2 to 3: the release reaches the divider one CKW period later
and the preset's extra count gives it back, so clk_w rises where it did. Case s2_order now measures this
hop at each release and wants at least 186 ps (the clock to output, inverter and setup above, 176 ps,
and 10 ps of uncertainty). It also changed: the reset is released with the clocks at trim 32, the trims'
reset value and so their value at every release, and the clocks then walk one code a clk_w cycle to trim
0 or 63 before the words and the read window are checked there; before, the clocks were forced to trim
0 or 63 during the release itself. `python3 bench/logic.py` (every case) on a scratch copy with rtl/
from the last commit: the hop is 100 ps at every release, 12 failed checks; on the repaired RTL it is
225 ps at every release and s2_order passes, the window unchanged (`read_after_load_min_ps = 1072.1`,
`read_before_load_min_ps = 683.7`).

Not settled by the bench. The bench's clocks put CKR1's fall 25 ps after CKW's rise at trim 32 (CKW 25 ps
into the cycle, CKRk at trim 32 at (k+1) UI + 50 ps); the flow's SDC puts it 79 ps after (CKW at 0, CKRk
at code 0 at (k+1) UI + 50 ps). In the flow's clocks the hop is 171 ps at trim 32, short of the 186 ps
above, and 143 ps with the trim span taken as uncertainty. Run with the case's old form (clocks forced to
trim 0 during the release, a scratch copy of the testbench, `--cases s2_order`), the bench's CKW rise
comes 3.8 ps after CKR1's fall, the zero-delay simulation takes the release one CKW period early, and
the read moves to 878.8 ps after the last load and 933.7 ps before the next at trim 0 (4 hop checks
failed). Which CKW edge is safe depends on the lane's real phase between CKR1 and CKW, which neither
model has measured.

**Settled.** The lane's phases were then measured (note "logic: the clock phases of the lane"): at trim 32
CKW's rise follows CKR1's fall by only 131-167 ps over the corners, so the chain's end now comes back to
CKR0's fall (`rel_end`) and CKW's rise takes it 194-230 ps later (216.3 ps in the bench's clocks, which are
now the lane's at tt); CKW's preset is 4.
