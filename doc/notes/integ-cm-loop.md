# integ: common-mode restoration, from an in-window stop to a cycle-to-cycle loop

**Seen.** The first cut stopped the tail when a CM detector (outputs against VCMH, PMOS-mirror load, two
inverters) saw the output CM reach VCMH. It never stopped in time: the held CM ran to 0.41-0.43 V while the
detector's gate output was still high. Alone, with its inputs ramped 0.7 -> 0.35 V in 60 ps (the
window's CM slope), the detector tripped 8-17 ps late (45-100 mV past its trip point); scratch probe
`build/integ_tune/det2.py 1 2 1 2` and `... 4 8 16 8` (not kept in the repository).

**Cause.** The sense devices work at ~0.35-0.45 V gate against a low-current mirror; their poles are a few
ps each, comparable to the last 10 ps of a 62.5 ps window in which the CM falls 4-6 mV/ps.

**Fix.** The loop acts from cycle to cycle: the detector runs only in hold (INT low, RSTB high) and charges
or discharges CTB, the gate of the tail current sources. The tail current is constant in the window (flat
aperture), and the held CM settles in ~13 cycles from the operating point (`python3 bench/blocks/integ.py`:
`cm_settle_cycles = 13`, `held_cm_zero_v = 0.4603`; `--corner ss`: 0.4928, `--corner ff`: 0.4398).

**Two follow-ups.**
- Square-law sensing: undegenerated sense devices see a held difference vd as a CM ~vd^2 too high, so a run
  of +-400 mV and +-250 mV cycles pulled the held CM to 0.42 V and raised the gain by ~13 % over ten cycles (scratch
  `build/integ_tune/t4.py`). Each sense device now has 20 kohm in its source (a scratch DC sweep,
  `det3.py deg20000`: the trip moves 4.7 mV for vd = 0.2 V, against 8.8 mV undegenerated).
- Balance: the mirror output leaks while the detector is off and its enable transient is one-sided, so the
  loop settles above the nominal balance, by an amount that changes with the corner and with the reset
  devices. RD3 (7.5 kohm instead of the balanced 10 kohm) centres it at tt; the CM still moves +32 mV at ss
  and -21 mV at ff. Clamping the mirror gate off outside hold made the spread larger (scratch `t10.py`).
