# ladder: the CAL transient stopped with "timestep too small" at rx_bias's string taps

**Seen.** The ladder bench's CAL deck (rx_bias, four ladders, 28 sacmp, `.tran 0.1n 620n`) stopped at
15.9 ns, before the first CAL edge, with `Timestep too small ... trouble with node "xb.t3"`; with a 0.5 ns
or 0.1 ns maximum step it stopped at 20.0 ns or 15.9 ns. rx_bias and the ladders alone ran.

**Cause.** Not settled. The string's tap nodes carry only their 0.15 fF of wire between kilohm
resistors and 64-fin switches; with the comparators' OSDI devices in the matrix the trapezoidal steps
ring there (the run is quiet until it stops).

**Fix.** The CAL deck uses `.options method=gear` and a 0.5 ns maximum step: it runs at every corner and
LS code (about 20-40 CPU-s a deck of 420 ns). With gear and no maximum step a 620 ns deck took 166 CPU-s,
with the 0.5 ns step 45 CPU-s (scratch decks in build/bias/try1 and try2).
