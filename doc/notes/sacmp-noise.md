# sacmp: input-referred noise above its 1.5 mV budget (open)

**Seen.** `python3 bench/blocks/sacmp.py` (tt) estimates the noise from 100 decisions at +1.5 mV and 100 at
-1.5 mV with seeded gate-referred sources on the four input devices (4kT/gm, gamma 1, gm the peak in
evaluation; latch and trim units left out): 2.17 mV with tail nfin 6 and no node capacitors,
`sacmp.noise_sigma_mv = 1.820` now (2 fF on A and B, tail nfin 8). With 100 decisions a side the estimate
is good to about +-15 %.

**Cause.** The first phase integrates the input devices' noise on A and B only until the latch takes over;
the sizes that keep 2 mV within 60 ps at ss (58.5 ps now) leave little time and capacitance.

**Not fixed.** 3 fF with tail nfin 10 gave 1.54 mV in the same estimate; its resolve time was not run, and
2 fF with tail nfin 8 is already at 58.5 ps at ss. A faster latch or a preamplifier would free the budget.
