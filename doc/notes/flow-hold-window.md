# Flow: hold repair ran out of buffers on the holding registers' read

**Seen.** Third run of the logic's flow (2026-12-20), CTS step: hold repair at the fast corner found 636
endpoints short, worst -355 ps, nearly all the clk_w flops that read the holding registers (`word[*]`, that
is codes0, and `raw0[*]`); it inserted 6,902 hold buffers (+11 % area), reached -149 ps and stopped with
RSZ-0060 (max buffer count).

**Cause.** The SDC timed the read as one clk_w period in the usual way for a fast-to-slow crossing
(setup 8, hold 7 CKR periods, `-start`): the hold check then assumes a load on the CKRk fall just before
clk_w's rise. The holding registers load only once every eight falls, and the bench holds the next load at
least 684 ps after the read; with clk_w's tree several hundred ps later than the CKR trees, the check asked
for delay that the design never needs.

**Fix (flow/rx_logic.sdc).** The read is timed against the window the bench measures, rounded inwards to
whole CKR periods: setup and hold multicycles of 4 CKR periods (`-start`), a launch at least 762.5 ps before
clk_w's rise for setup (the bench: >= 1072 ps) and at most 487.5 ps after it for hold (the bench: >= 684 ps).
If the RTL moves clk_w's phase (the divider presets), the bench's window and these numbers move together.
