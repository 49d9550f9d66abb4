# integ: the block bench read the held value inside the window's tail

**Seen.** The integrator's block bench read the held value, and started its CKC in the `--sacmp` case,
15 ps after INT's completed fall (a constant, 86.9 ps after the window start). With the integrator's local
drivers the window ends when its own tail line INTI has fallen, and INTI completes its fall 78.2 / 80.3 /
83.9 ps after the window start at ff / tt / ss (the lead's window draft): the read came only 3-9 ps after
the window's end, inside the R4 guard (design review, R4).

**Fix.** The bench saves every instance's INTI and reads each instance's held value in each cycle 15 ps
after that INTI's completed fall (where the line through its falling 90 % and 10 % crossings reaches
zero; for INT's ideal trapezoid that is the end of its ramp, the old constant). Droop + kickback runs
from that point to the start of the reset edge. In the `--sacmp` case CKC's rise starts 15 ps after the
tail line's completed fall in the main run (worst over its settled cycles; figure `inti_done_ps`), and the
run stops if the deck's own INTI is later than that by more than 0.5 ps.

**What moved** (the integrator with the source lift of commit 3fc6ec5, dropped since: note "integ: the aperture ran
wider than INT"; old
read against new; `BADSINC_DRAFTS=<draft folder> python3 bench/blocks/integ.py --corner C`, the old bench
from the previous commit run the same way):
- tt: gains -0.4 to -0.6 % at +-250 mV (gain_g10 0.8795 -> 0.8752) and +0.4 to +0.7 % small-signal
  (gain_small_g10 0.9311 -> 0.9375); compression_1db_held_mv 311.4 -> 289.4; compression_at_240mv_db
  -0.592 -> -0.710; droop_kick_mv 48.41 -> 42.93; held CM within 1 mV. On this integrator the trim
  deck's operating point fails at tt with either bench (dynamic and true gmin stepping fail, singular at
  the VTB nodes set by .ic), so the figures after it are not printed.
- ss: gains +0.2 to +2.7 % (gain_small_g11 0.6143 -> 0.6306); compression_1db_held_mv 210.0 -> 197.4;
  droop_kick_mv 6.13 -> 6.60; the aperture's points up to 3.6 mV, its centre 53.95 -> 54.62 ps; trim
  steps within 0.01 mV; residue 0.726 -> 0.718 %.
- ff: gains -1.7 to -2.4 % at +-250 mV (gain_g10 1.0963 -> 1.0725), -0.1 to -0.3 % small-signal;
  compression_1db_held_mv 475.8 -> 434.2; droop_kick_mv 136.84 -> 120.88; held_cm_v 0.4333 -> 0.4362;
  the aperture's points up to 1.9 mV.
- tt on the attempt-3 draft (note "integ: a linear CM detector against an identical reference"), whose trim
  deck runs, with `--sacmp`: droop_kick_sacmp_mv 25.75 -> 23.96; droop_kick_mv 46.64 -> 41.42; gain_g10
  0.8458 -> 0.8418; compression_1db_held_mv 289.0 -> 269.0; trim steps 2.513-2.550 -> 2.499-2.535 mV;
  the aperture's points up to 2.7 mV, its centre 50.57 -> 50.98 ps.
- Unchanged: cm_settle_cycles, vtb_v, power_mw, the clock loads, aperture_width_ps, the input capacitance.

On the integrator as committed after it (no source lift; hand, 2026-12-20, `python3 bench/blocks/integ.py
--corner C`): the trim deck runs at tt; droop + kickback 4.42 mV at tt and 5.95 mV at ff; held CM at zero
input 0.464 V at tt and 0.435 V at ff; gain_g10 0.850 at tt and 1.064 at ff; INTI completes its fall 77.1 ps
after the window start at ff.
