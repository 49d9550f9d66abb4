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
