# ctle and rx_bias benches: "singular matrix" in the operating point (recovered, but the bench failed)

**Seen.** `python3 bench/blocks/ctle.py --corner tt` stopped with `run failed: 'singular matrix'`; the log
read `Warning: singular matrix: check nodes n.xc.n9#t and vp#branch`, then `Dynamic gmin stepping
completed`, and the analysis went on. Later `python3 bench/blocks/rx_bias.py --corner ss` (and, after other
edits, `--corner tt`, LS 10) stopped the same way on `n.xc.n9#t`. N9 is the CTLE's CAL switch across INP-INN.
With its 5th (thermal) terminal tied to VSS the warning moved to `n.xc.n9#di`.

**Cause.** The plain first Newton step of the operating point meets a zero pivot at an internal node of
that OSDI BSIM-CMG instance (its source and drain sit at the same voltage by symmetry). ngspice recovers by
gmin stepping and reaches the same operating point, but `bench/common.py` rightly treats any
`singular matrix` text in the log as a failed run. Which deck and corner show it changes with unrelated
edits (switching N9 between slvt and lvt, its fin count, or adding `.options rshunt=1e12` moved it around
and did not remove it).

**Fix.** The rx_bias and ctle bench decks set `.options noopiter`: the operating point starts in gmin
stepping, and no run at tt, ss or ff shows the warning since. The results did not change (same figures to
five digits at tt). N9 stays pmos_lvt (lower off leakage than slvt). The lane decks hold the same switch and
may meet the same warning; the same option is the remedy there.
