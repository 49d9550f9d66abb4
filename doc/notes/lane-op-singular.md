# Lane: "singular matrix" in the lane deck's operating point

**Seen.** `python3 bench/lane.py --corner tt --behavioural all --decks 0` (all cells behavioural; the
rx_afe hierarchy still holds the CKW inverter pair and the behavioural rx_bias's VBCK diode, both OSDI
transistors) stopped with `run failed: 'singular matrix'`. The log read `Warning: singular matrix: check
node n.xafe.nckw1p#t`, then `Dynamic gmin stepping completed`, and the transient went on. The same deck
had passed before an unrelated edit of the behavioural sacmp; `.options rshunt=1e12`, `gmin=1e-10`,
`abstol`, `vntol` or `itl1` only moved the warning to another OSDI node.

**Cause.** The plain first Newton step of the operating point meets a zero pivot at an internal node of an
OSDI BSIM-CMG instance; ngspice recovers by gmin stepping, but bench/common.py treats the text as a failed
run (the same as doc/notes/ctle-op-singular.md found for the ctle and rx_bias benches).

**Fix.** The lane deck sets `.options noopiter`, so the operating point starts in gmin stepping; no lane run
has shown the warning since (all-behavioural, every swap, and the transistor lane at tt).
