# sacmp: too slow at ss after the trim was added

**Seen.** With 12-fin inputs, tail nfin 4 and 4 fF on A and B, the ss bisection tripped at +2.3 mV after a
0 and -45.5 mV after a 1, and the resolve run at +-2 mV never toggled: A and B fell to 0.2 V only ~100 ps
after CK rose and did not reset. Without the 4 fF, `python3 bench/blocks/sacmp.py` gave 57.5 ps (tt) and
79.9 ps (ss) for a 2 mV input (budget 60 ps at ss); tail nfin 8 gave 65.5 ps.

**Cause.** A timing of the ss waveforms (CK at 50 % to A/B down 250 mV, X down 100 mV, X at 50 %, OUTP at
50 %) gave 8.7, 12.7, 33.8 and 64.7 ps: 31 ps went into the NAND latch, whose nfin 1 pull-up flips the latch
against its feedback and the 1 fF load.

**Fix.** NAND pull-ups nfin 3 (OUT at +50 ps) and latch NMOS nfin 4 (+49.5 ps at ss). Adding 2 fF back on
A and B for noise and tail nfin 8 gives `sacmp.resolve_2mv_ss_ps = 58.50` (tt 42.47 ps). The margin is
small: wl = 2 has not been run.
