# Trim bench: the whole slice over the 64 codes cost 16 CPU-minutes a corner

**Seen.** The first trim bench ran spice/slice.sp whole (two ckbufs, phgen, the integrator, the ladder and
seven sacmp) over the 64 codes in one transient: two periods a code after a 12-period lead-in, PULSE
clocks, the default solver and a 1 ps largest step. At tt it cost 947 CPU-s (about 10 ngspice runs
sharing the 8 cores), against the 2 CPU-minutes a corner of architecture section 7; three codes alone
cost 129 CPU-s.

**Cause.** Every kit device is an OSDI BSIM-CMG instance: about 13 ms a time point for the ~350 devices of
the clock path with the integrator and rx_bias, and the slice holds 665 (the seven comparators are 315 of
them, the two ckbufs 228). Two periods a code are needed: a code set while an edge is in flight spoils
that edge (doc/notes/model-clock-sweep.md).

**Fix.** Two decks side by side (bench/trim.py):

- The sweep carries the clock path with the slice's integrator on INT and RSTB and rx_bias; CKC carries
  the CK-pin contract (7 x 1.65 fF) in place of the comparators, which do not load INT's edges: the
  whole slice gives the same delay at code 0 within 0.05 ps (`stand_in_err_ps`, every corner run).
- A short deck of the whole slice at codes 0 and 63 gives INT's fall to CKC's rise with the
  comparators' own CK pins. The contract capacitor reads that guard about 3 ps long at tt (38.1 against
  35.0 ps; the lane measures 34.9 ps).
- bench/lane.py's solver settings (KLU, source stepping, reltol 2e-3), a 2 ps largest step, the clocks
  and codes as B sources (no breakpoints), a 6-period lead-in (code 0 within 0.05 ps of 12 periods).
  Against the whole slice at a 1 ps step with the default solver and PULSE sources (tt): every step
  within 0.063 ps (rms 0.020), every delay within 0.31 ps, the window width within 0.11 ps. The
  looser tolerances alone, at ss with wl 2: steps within 0.044 ps, 12 % less CPU.

`python3 bench/trim.py --corner C [--wl 2]` then cost 250 (tt), 215 (ss), 295 (ff), 243 (ss, wl 2) and
294 (ff, wl 2) CPU-s, the sweep 184-253 of it and the slice 31-42, with ~10 ngspice runs sharing the 8
cores (3.2-4.4 minutes of wall time): about twice the architecture's 2 CPU-minutes a corner.

**Not taken.** (1) One period a code, each buffer taking the new code at its own PH's mid-fall (its
falling edge drives nothing that is read), the thermometer codes held two periods (`--scheme 1`): about
1.6x cheaper, steps within 0.065 ps at tt, but up to 0.21 ps off the two-period sweep at ss with wl 2 (codes
56 and 57, where up to 15 groups switch at once; not separated further), which a designer would read
as a real ripple. (2) The model's VBCK stand-in (10 uA into the contract's diode,
no 500 fF): 17 % cheaper and equal at code 0 within 0.3 ps, but slower at code 63, 0.5 ps at tt (range
56.1 against 55.6 ps) and 3.4 ps at ff (range 50.2 against 47.1 ps; the model's own sweep, which has
that stand-in, gives 50.3). Not separated further: rx_bias holds VBCK with 500 fF, the stand-in with
its 6 fF of wire, and the gap grows with the code. The bench keeps rx_bias, as the lane has it.

    python3 bench/trim.py --corner ff --vbck diode --no-slice --tag diode   # range_ps 50.21

    python3 bench/trim.py --corner tt --tag ref --sweep-load slice --maxstep-ps 1 \
        --options "noopiter rshunt=1e9" --sources pulse   # the reference (the check above: a 12-period lead-in)
    python3 bench/trim.py --corner ss --wl 2 --scheme 1 --tag s1   # the one-period sweep

**The operating point at ff with the integrator's local drivers.** With the integrator's local INT and
reset drivers (note "integ: the reset overlapped the window ...") the sweep deck's operating point at ff
failed: KLU's source stepping stopped on a singular matrix at `n.xckb.nc1th6n#t` and the transient
aborted at its first point (`python3 bench/trim.py --corner ff`, 2026-12-20). The same deck found its
operating point by gmin stepping under KLU, and by source stepping with the default solver (a 0.3 ns run of
each). Fix: a deck whose source stepping fails is run once more with gmin stepping (`OPTIONS_OP_RETRY`,
the same steps and tolerances), its first log kept as `trim_first_op.log`; any other failure fails the
bench.
