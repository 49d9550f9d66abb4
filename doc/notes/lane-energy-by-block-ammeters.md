# Lane: zero-volt ammeters in the blocks' supplies left the first time step singular

**Seen.** For the datasheet's energy by block, each block's supply pin in slice (the two ckbufs, phgen, the
integrator, the seven comparators) and in rx_afe (rx_bias, the CTLE, CKW's inverters) was given its own net
behind a zero-volt source, the lane reading each source's current. The operating point converged, but the
transient stopped at its first step: at tt, deck 0, "Timestep too small; time = 1.25e-15 ... trouble with node
iref" (`python3 bench/lane.py --corner tt --tag amm_`, 2026-12-21). The same deck, 0.4 ns long, with ammeters in
slice alone, or in rx_afe alone, ran; with both it stopped; without rx_bias's ammeter it ran at tt, ss and ff
but stopped at ss with wl 2 ("trouble with node xafe.xbias.t1"), where the netlists without ammeters run.

**Cause.** Not settled. The lane's decks start from an operating point found by source stepping with the plain
Newton iteration off (KLU, reltol 2e-3: note "Lane: 'singular matrix' in the lane deck's operating
point"), and the first transient step from it is marginal: each added branch equation moves the stepping's
end point, and some sets of them leave the first step without convergence.

**Fix.** None kept: the ammeters were taken out again (no netlist changed), and the energy stays split by
supply (energy_vdda_pj_per_bit, energy_vddck_pj_per_bit); the split by block stays pending
(energy_split_by_block). Next: read the blocks' currents without new branches (the supply current of each
block from its devices' own terminal currents, or a short deck of its own with the default solver), or make
the lane's first step robust before any branch is added.

    scratch decks of deck 0 at tt, ss, ff and ss wl 2, 0.4 ns long, with and without each ammeter (2026-12-21)
