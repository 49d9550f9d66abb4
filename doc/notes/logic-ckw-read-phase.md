# Logic: clk_w read the holding registers 212 ps before slice 0 reloaded them

**Seen.** `python3 bench/logic.py --standin --cases s2_order` (first version of rx_logic, CKW divider preset
0): every reset release gave `s2_read_after_ps = 1600` and `s2_read_before_ps = 212.5` at trim 32
(183.7 ps at trim 0): clk_w rose 1.6 ns after the last slice loaded and only ~0.2 ns before slice 0's
holding register loaded again. The words were right in the bench's timing, but a 2 ns multicycle path read
0.2 ns before its source changes leaves no room for the trim span, the flop's hold and clock skew in the
flow (design review, R6).

**Cause.** The CKW divider was released from the end of the reset chain with no preset: its first rise
landed five CKW periods after the chain's last hop, near the end of the holding registers' common window
(the four slices load within 3 UI + the trim difference, then hold 2 ns).

**Fix (rtl/rx_logic.sv).** The CKW divider is preset to 2, so clk_w rises two CKW periods earlier: the
read now comes 1072-1128 ps after the last slice loads and 684-740 ps before slice 0 loads again over
trims 0, 32 and 63 and a release in each of the four UIs (the same command: `read_after_load_min_ps =
1072.1`, `read_before_load_min_ps = 683.7`). The bench fails a read less than 750 ps after the last load or
less than 250 ps before the next.
