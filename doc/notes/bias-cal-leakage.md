# bias: slvt CAL switches leaked into VCMH at ss

**Seen.** First cut of rx_bias's CAL: use switch NU1 and CAL switch NK1 (upper end of the string) and the
collapse switches NCT, NCB as pmos_slvt. An operating point of rx_bias with the four ladders at ss, LS 11,
CAL low and high (scratch `build/bias/scratch/leak.py`): VCMH 426.851 mV in use, 426.002 mV in CAL, a
0.85 mV shift; the off NK1 carried 66 nA in use and the off NU1 66 nA in CAL. The ladder bench on that
draft (`BADSINC_DRAFTS=build/bias/drafts python3 bench/blocks/ladder.py --corner ss --cal-only`, run folder
build/bias/cal1_ss) gave `ls3.cal_vcmh_shift_mv = 1.0032`, half the 2 mV budget.

**Cause.** An off PMOS there has its gate at vdd and its source at ~0.56 V, only ~0.1 V of reverse drive,
and slvt at 100 C leaks ~0.5 nA a fin. The leak enters VCMH in both states, but through ~10 kohm in use (the
20 kohm halves of the VCMH tap) and ~2.4 kohm in CAL (the string), so VCMH differs. The NMOS switches of
the lower end are off with 0.29 V of reverse drive and leak 0.1 nA.

**Fix.** NU1, NK1, NCT, NCB are pmos_lvt (NU1, NK1 nfin 192, ~45 ohm at tt; RA0 retuned to 1265 ohm):
0.18 mV in the same operating point (scratch `build/bias/scratch/dc.py ss`); ladder bench at ss
(`python3 bench/blocks/ladder.py --corner ss`) `ladder.cal_vcmh_shift_mv = 0.3285`.
