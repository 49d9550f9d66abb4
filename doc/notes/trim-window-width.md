# Trim bench: the integration window is 1.3-2.0 ps wider than one UI in the integrator's load

**Seen.** `python3 bench/trim.py` gives the INT high time over the 64 codes as 64.22-64.36 ps at tt,
63.99-64.06 at ss, 64.25-64.47 at ff, 63.67-63.77 at ss with wl 2 and 64.22-64.40 at ff with wl 2:
width_err_ps 1.86 / 1.56 / 1.97 / 1.27 / 1.90. That is inside the window's budget (62.5 +- 3 ps,
architecture section 1), but the two edges (A to INT's rise, B to INT's fall) differ by as much, against
phgen's own 1 ps (architecture section 2). phgen's block bench gives width_err_ps 0.37 (tt) to 0.70 (ff)
(doc/notes/phgen-window-tracking.md).

**Cause.** phgen's block bench loads INT with 1.0 fF and RSTB with 1.5 fF (+ 0.5 fF of wire each); the
trim bench loads them with the slice's integrator. The same deck at tt, code 0, with those capacitors in
place of the integrator gives a 62.86 ps window: with the integrator, INT rises 0.7 ps earlier and falls
0.7 ps later (run by hand: the trim bench's clock-path deck at codes 0 and 63 with the integrator's line
replaced by `Cl_int int 0 1.0f` and `Cl_rstb rstb 0 1.5f`, build/bench/trim/tt/width_standin). The
tail switches' gates (NTP, NTN: 24 slvt fins on INT) do not load INT as a fixed capacitor.

**Fix.** None yet: no row binds the width, and the budget of the window holds at every corner run. To
take the edges back within 1 ps, phgen's edge balance (NIn2, NBtp, the NOR's PMOS pair) would be tuned
in the integrator's load, and phgen's block bench would carry the integrator on INT and RSTB as the trim
bench does (pending list: budget_phgen_window).
