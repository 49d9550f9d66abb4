# phgen: window width drifting with corner and wire load

**Seen.** `python3 bench/blocks/phgen.py --corner ss --wl 2 --codes all` gave width_min_ps = 59.84,
width_err_ps = 2.66 (limit 3), with A->INT 32.4 ps against B->INT 29.7 ps; at tt the two paths matched
within 0.1 ps and at ff the width was 63.3 ps.

**Cause.** The A path (A rise -> Ab fall -> INT rise through the NOR's 3-fin PMOS pair) was set by a weak
PMOS stack driving INT; the B path (Bb fall, Bt rise through 3 fins, INT fall through 3 NMOS fins) by
lighter edges. The PMOS stack slows most at ss and with more wire, so the window shrank there.

**Fix.** Each path is now set by one NMOS fall and one PMOS rise of like weight: the NOR's PMOS pair 4
fins each, Bt's PMOS 2 fins, the NOR's B-side NMOS 6 fins, the A-side keeper NMOS 4 fins (which also
loads Ab as Bt loads Bb). A sweep with ideal inputs put the width within 0.7 ps of 62.5 ps at tt, ss (wl 1
and 2) and ff. With the ckbufs, `python3 bench/blocks/phgen.py --codes all` gives width_err_ps 0.37 (tt),
0.21 (ss), 0.51 (ss, wl 2), 0.70 (ff), 0.65 (ff, wl 2).
