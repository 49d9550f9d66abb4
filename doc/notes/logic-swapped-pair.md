# Logic: a swapped pair sat in EYE_SCAN for 167 ms without an error

**Seen.** With the far end's pair swapped, or one slice stuck, training stayed in EYE_SCAN with no error
for as long as the default time-out, 0xFFFFFF PCLK cycles (167 ms at 100 MHz), where training takes
about 20 us (design review, third round, F3).

**Cause.** Inverted PRBS7 never satisfies the checker's prediction (each inverted bit is the inverse of
the XOR of the inverted bits six and seven before it), so the checker never locks and the eye scan's
coarse search goes round for ever; nothing in the logic could invert the decisions, and the time-out
defaults were the largest the fields hold.

**Fix (rtl/rx_regs.sv, rtl/rx_logic.sv).** CTRL[8] RXPOL (default 0), taken into clk_w through two flops
(`rxpol_s1`, `rxpol`), inverts every decision on the holding registers' read, before the count: code c
becomes 7 - c in `codes0`, and so in `word`, the DFE, the checker and the eye scan's histograms; the
offset calibration's raw decisions (`raw0`) are not inverted. The time-out defaults are at most ten and at
least two times each state's training time at 100 MHz PCLK (case train_tt, `python3 bench/logic.py`):

| state | training time (PCLK cycles) | default (PCLK cycles) |
|---|---|---|
| BIAS_WAIT (the far end answers within 0.5 us) | 50 | 400 |
| OFFSET_CAL (SETTLE 256) | 116.4 | 1000 |
| EYE_SCAN | 1327.8 | 12000 |
| DFE_ADAPT | 409.8 | 4000 |
| CHECK | 51.4 | 500 |

Together 17900 cycles, 179 us: a failed bring-up is reported within a millisecond. Case s1_v4, which holds
the sequencer 20 us in BIAS_WAIT on purpose, now sets TO_BIAS itself; every other case runs with the
defaults or sets the one time-out it tests.

**Command.** `python3 bench/logic.py` (every case), on a scratch copy of the repository with rtl/ from the
last commit and on the repaired RTL. Case pol_swap sends inverted PRBS7 with the default time-outs: on the
old RTL the sequencer was still in EYE_SCAN 2080 us after START, and with the bit written (which the old
CTRL drops) it never reached READY, 4 failed checks; on the repaired RTL it ends in ERROR, cause 3, 122.8
us after START without RXPOL, and reaches READY with it, the checker locked and error-free for 4 us. The
train_tt checks of the defaults fail on the old RTL (five defaults of 16777215 cycles) and pass on the new.
