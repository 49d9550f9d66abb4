# ckbuf: starver bias disturbed by the other buffer's edges, then slow to settle

**Seen.** `python3 bench/blocks/phgen.py` (tt, codes 0, 32, 63) with the NMOS starvers' gates on the
shared VBCK line: window width 62.55 / 62.78 / 64.25 ps; the two ckbufs differed by 1.7 ps at code 63.
A first fix (100 kohm from VBCK to a local 40 fF node) brought the width to 62.55 ps at every code, but a
scratch run holding code 63 for 30 clock periods showed the delay creeping from 90.5 to 92.0 ps over
about 7 ns (and from 93.0 to 93.7 ps with the local diodes below and 100 fF).

**Cause.** Each starved edge kicks the starver gates through 100 fins of gate-drain capacitance. On the
shared line, buffer A's kick 62.5 ps before buffer B's edge changed B's current, and the other way round
with edges of the other polarity, so the two buffers differed. Behind a large resistor, the kicks'
average (rectified by the exponential device law) moved the local bias slowly.

**Fix.** Each ckbuf makes its own bias nodes from VBCK: a 5 uA leg into a PMOS diode (vbp), and a second
5 uA leg into an NMOS diode at VBCK's 5 uA a fin (vbn), each with 30 fF. VBCK drives one gate only. The
held-code run then settles to 0.01 ps within 8 periods (2 ns). The block benches start with 12 periods
at the first code. `python3 bench/blocks/phgen.py --codes all` gives width_err_ps = 0.37 at tt, 0.21 at
ss, 0.70 at ff. The lane's clock starts with its run, so its first ~2 ns of clocking sit up to ~1.4 ps
(code 63) off the settled delay.
