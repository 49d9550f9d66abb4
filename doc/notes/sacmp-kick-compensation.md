# sacmp: the held input difference shrank while the comparator decided

**Seen.** With INP/INN held on 10 fF from CK's rise (`python3 bench/blocks/sacmp.py`, figures
`sacmp.threshold_err_j1_mv` / `j7`), comparator 1's threshold (-180 mV at LSB 60) came out -13.25 mV off
and comparator 7's +13.32 mV (ideal inputs: within 0.1 mV). Each held node dipped 20 mV (0.2 fC) in an
evaluation (`sacmp.kick_node_mv`), 11 mV of it within the first 15 ps. The integrator's note "integ with seven sacmp on its outputs"
saw the same with seven comparators on the integrator (7-9 % of the held difference).

**Cause.** As the tail pulls S down, each input device forms its channel and takes the charge from its gate;
the higher input gives more, so the held difference shrinks in proportion to itself during the decision.

**Fix.** A MOS capacitor on each input (nfin 8, gate on the input, channel on CK): its channel exists while
CK is low and vanishes as CK rises, giving back a charge that also grows with the input voltage. The bench
then gave `threshold_err_j1_mv = 0.19`, `j7 = 0.21` and a 13.7 mV dip (0.14 fC) on the 10 fF nodes; CK's
load rose from 0.95 to 1.60 fF and INP's capacitance with CK low (integration) from 0.26 to 0.74 fF. nfin 4
left 6.7 mV. The 13.7 mV common-mode dip itself is still above the 5 mV kickback budget (the differential
part is 0.39 mV).

**Since.** In the slice the capacitors, channel straight on CK, gave their charge back ~15 ps before the
input devices took theirs, so the held CM rose ~20 mV in the decision and the flash's outer thresholds were
compressed (note "flash: common-mode kick"). Their channel is now on CKD, CK through 30 kohm x rscale.
`python3 bench/blocks/sacmp.py` (tt): `kick_node_mv = 5.417` (0.054 fC), `kick_diff_mv = 0.607`,
`threshold_err_j1_mv = -1.75`, `j7 = 1.93`; `--corner ss --quick` 4.927 mV, `--corner ff --quick`
6.315 mV. The CM kick is still above its 5 mV budget at tt and ff.
