# Lane: the operating point under KLU

**Seen.** With `.options noopiter klu` the lane deck's operating point (deck 0, tt, all cells transistors)
printed `Warning: singular matrix: check node n.xafe.xs3.xc1.nkn#t` and three more OSDI `#t` nodes during
gmin stepping, which bench/common.py treats as a failed run (known traps: KLU can fail on an operating
point). Without `noopiter` the plain Newton step gave the same warnings; `gminsteps=20` ended in `spice3 gmin
stepping failed`; `rshunt=1e12` moved the warning to `xafe.xs0.xph.ab` and `rxp`; `gmin=1e-10` changed
nothing. The default solver's operating point is clean (doc/notes/lane-op-singular.md).

**Cause.** The OSDI BSIM-CMG instances carry a thermal node `#t` with no conductance of its own (the kit's
cards set shmod = 0), so the Jacobian has near-zero pivots there until the stepping has moved far enough;
KLU reports the pivot as singular where the default solver goes on.

**Fix.** `.options noopiter gminsteps=0 klu`: no gmin stepping, straight to source stepping, which converges
without a warning at tt, ss and ff, wl 1 and 2 (deck 0 of each). A failed source stepping still prints
`source stepping failed`, which fails the deck.

The two methods find different but equally valid operating points in one place only: the 28 comparators'
SR latches. Gmin stepping leaves each latch at its balance point (OUTP = OUTN = 0.322 V); source stepping
leaves it resolved (OUTP 0 V, OUTN 0.70 V). Every other node of the deck agrees within 0.1 mV, and the
latches are rewritten at the first evaluation, long before the checker locks: the whole transient matches
the 1 ps run of the committed deck within 1.6 mV on slice 0's held values (doc/notes/lane-cost.md).

With every cell behavioural the same options fail (`source stepping failed`, `singular matrix: check node
vhi#branch`), so decks with any behavioural cell keep the earlier `.options noopiter` and the 1 ps step
(bench/lane.py, SPICE_OPTIONS_BEHAVIOURAL).

The operating points were run alone: the deck that `python3 bench/lane.py --corner C [--wl 2] --decks 0`
writes, with `op` in place of its `tran` line and each `.options` line above (exploration folders under
build/cost/x, not kept). In the bench the same lines are given as `--options "..."`.
