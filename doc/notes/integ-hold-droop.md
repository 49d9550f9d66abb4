# integ: held difference moved 7.4 mV in hold when the input flipped

**Seen.** `python3 bench/blocks/integ.py` (first full version): `droop_kick_mv = 7.39`, in the cycles whose
input flips from +250 to -250 mV at the end of the window; with a steady input the drift was 1.5-3 mV.

**Cause.** After INT falls the pair's source nodes float. The device whose gate rises in hold charges its
source node, and the whole degeneration network behind it, up towards Vg - Vth, taking that charge from its
held output (the network rose 0.2 -> 0.5 V; scratch `build/integ_tune/t6.py`, `t7.py`). Neutralising
capacitors for Cgd (0.2 fF) changed nothing, so coupling through Cgd is not the main path.

**Fix.** Less capacitance on the floating source net and more on the outputs: the INT switch moved above
the tail current source, so the source node no longer carries the current source's drain and channel in
hold; the fixed degeneration resistor is one resistor (no mid-node); smaller G switches; 24 fF instead of
20 fF per output (the CM loop raises the tail current to match). Now `droop_kick_mv = 4.42` at tt
(`--corner ss` 3.93; `--corner ff` 6.69, outside 5 mV at ff).
