# Flow: the PRBS7 checker's sliding error window is twice the clk_w period at the slow corner

**Seen.** First run of the logic's flow (slow corner, ideal clocks at floorplan): worst setup slack
-1813 ps in the clk_w group, `u_chk/err_bits[0]` -> `u_chk/relocks[10]`: a 3767 ps path against 2000 ps;
3743 endpoints in all violated setup before placement (most of them this cone and the slices' counts).

**Cause.** `prbs7_chk` decides "more than 4 errors in any 32 consecutive bits" over the last two words in one
cycle: two chains of 32 saturating counts, bit by bit (`suf` over `err_prev`, `pre` over `err_bits`), then the lock, the seed and the relock counter behind
them, all at 500 MHz.

**Fix (proposed, rtl/ is not the flow's to edit).** `suf` depends only on `err_prev`, which is `err_bits`
one cycle late: compute it from `err_bits` and register it with `err_prev`. Or register the window's verdict (`too_many`) and act on it
a cycle later, and count the window as prefix sums in a tree rather than a chain; the lock then drops one
word later, which the checker's bench and the sequencer's CHECK state have to accept.

**Fixed (rtl/prbs7_chk.sv).** The window is counted as prefix sums over `err_bits` and suffix sums of the
same word, registered as `suf_q` for the next word, both trees of saturating adds (five levels); the
verdict is registered (`too_many_q`) and the lock drops on it, one word later than before; `err_prev` is
gone. The unlocked run count (`tail`) is a priority pick, no longer a chain of 32 increments. Case chk_tree
of the logic bench reads the flattened Yosys netlist: `u_chk/locked` must not depend through logic on the
error bits, and no register may be more than 40 cells behind them. `python3 bench/logic.py` (every case)
on a scratch copy with rtl/ from the last commit: chk_tree fails (`u_chk/locked` on all 32 error bits, 84
cells deep); on the repaired RTL it passes (33 cells, to `u_chk/too_many_q`). Case relock passes on both
(9 unlocked words in the burst before, 8 now); its check relock_drop_within_a_word, added after that run
(`python3 bench/logic.py --cases relock` on both), sees the lock down 1 clk_w edge after the word that
filled the window with 5 errors on the old RTL and 2 edges after on the new: one word later.
