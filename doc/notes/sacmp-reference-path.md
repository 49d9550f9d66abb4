# sacmp: a switch in series with REFP/REFN made the thresholds wrong by up to 45 %

**Seen.** The first CAL opened PMOS switches (nfin 2) from REFP/REFN to the reference gates and tied the
gates to the taps' midpoint, so the reference was exactly zero in CAL without loading the ladder. A
bisection with REFP/REFN at -90/+90 mV (comparator 1 at LSB 60 mV, threshold -180 mV) from ideal sources
(the method of `bench/blocks/sacmp.py`, figure `sacmp.threshold_err_j1_mv`) tripped 80.3 mV off
(comparator 7: -80.2 mV; comparator 2: 55.9; comparator 3: 27.3), and 71 mV with INP/INN held on 10 fF.
Transmission gates instead gave 46 mV (nfin 4) and 25 mV (nfin 8); REFP/REFN wired straight to the gates
gave 0.1 mV.

**Cause.** As the evaluation starts, the reference devices take gate charge (tens of uA for a few ps). Through
the switch's resistance that is a drop of tens of mV on the gate, and the switch's resistance differs between
a 0.36 V and a 0.54 V tap, so the two reference gates move by different amounts.

**Fix.** REFP and REFN drive their gates directly; CAL ties REFP to REFN through an NMOS and a PMOS in
series (nfin 4), as the contract states. That tie cannot give zero on a biased ladder (note "ladder: CAL
residual"). With INP/INN held on 10 fF the thresholds were still 7 % small (note "kick compensation").
