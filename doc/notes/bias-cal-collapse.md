# bias: CAL collapses the ladders onto VCMH without moving VCMH

**Seen.** With CAL high every comparator ties its reference pair, and on a biased ladder the ties leave
-72, -21, -6 mV on comparators 1-3 (note "ladder: CAL residual"; design review, V4). Collapsing the ladder
by shorting the string's middle section lifts the unbuffered VCMH from 0.45 V to about 0.50 V at a 60 mV
LSB, so the integrator's gain and the comparator's trim unit (node M's lift) differ between calibration
and use, and taps and M settle with a time constant of ~44 ns after each CAL edge (design review, P4).

**Cause.** VCMH is a tap of the reference string; a short changes the string's resistance, so its current
and every voltage on it move.

**Fix.** rx_bias gets a CAL input, appended to its ports (`IREF VDDA VSS VCMT VBN VCMH VRT VRB VBCK LS1
LS0 CAL`). Two use switches (NU1, NU2) open the string from the ladders while CAL is high; two CAL
switches (NK1, NK2, twins of the use switches at the same current and voltages) pass the string's current
through a matching resistor of the middle section's value (RMT + RMB = (4 x 16 kohm || 40 kohm)*rscale)
whose midpoint is VCMH; two collapse switches (NCT, NCB) hang VRT and VRB on VCMH. The string, its current
and VCMH are those of use, and the ladder ends carry no DC current, so the ties see no difference whatever
their resistance. The use switches' ~45 and ~63 ohm came out of RA0 and RB0, so the levels in use are those
of the cell before (LS 10 at tt: VCMH 0.4498 V against 0.4499 V, LSB 60.04 mV against 60.02 mV). Eight
devices and two resistors more; the switches draw no power. The behavioural view puts both ladder ends on
VCMH while CAL is high.

Ladder bench, CAL case: rx_bias, four ladders, 28 sacmp at OS code 32 with CK held low, wire loads at wl 1;
CAL rises at 20 ns, falls 100 ns later, the run ends 300 ns after that. Worst over LS 00..11:

| corner | residual (mV) | VCMH shift (mV) | M shift (mV) | VCMH / M peak (mV) | settling after rise / fall (ns) |
|---|---|---|---|---|---|
| tt | 0.0000 | 0.18 | 0.18 | 4.15 / 2.11 | 4.4 / 145.4 |
| ss | 0.0017 | 0.33 | 0.14 | 3.70 / 1.96 | 7.6 / 186.2 |
| ff | 0.0000 | 0.12 | 0.16 | 4.69 / 2.28 | 2.3 / 109.1 |

Shift: the value at the end of the CAL window against the operating point in use; after CAL falls every
signal comes back within 1 mV of that point (the bench checks it). Settling: the last time after the edge
that VCMH, any M or any comparator's reference v(Rj) - v(R8-j) is more than 1 mV from its final value
(`ladder.cal_settle_ns` is the larger of the two edges). rx_bias block bench: with CAL high the ladder ends
sit within 0.008 mV of VCMH and VCMH moves at most 0.17 mV (ss, LS 11) against CAL low; own power at most
83.4 uW at tt (105.2 uW at ff), in CAL, where the matching resistor's dissipation (6-20 uW at tt) is the
block's own; 63.7 uW in use at tt as before.

**Left as it is: the recharge after CAL falls.** The references v(Rj) - v(R8-j) are back within 1 mV of
their places within 45.9 ns at tt (59.0 ns at ss, 34.2 ns at ff, read from the same runs' waveforms), but
the ladders' common mode swings up by 2-5 mV (VCMH up to 4.7 mV and M up to 2.3 mV at ff, LS 11) and
decays over ~150 ns. The string's ends are unequal sources: as the ladders recharge, the upper section
(R_a, 1.4-3.9 kohm) pushes in 2 LSB/R_a more than in steady use and the lower one (R_b, 4.0-8.4 kohm)
draws only 2 LSB/R_b more. Equal source resistances (a pull-up at the lower end) would cancel it at
roughly 40-70 uW more (an estimate, not built), against the 0.15 mW budget. Instead rx_seq waits after each
CAL edge before it uses a decision: at least 186.2 ns (ss), 94 clk_w cycles; a default of 128 cycles
(256 ns) leaves 37 % of margin.

Commands (run folders build/bias/final_lad_CORNER and build/bias/final_rxb_CORNER, spice/ as installed):
`python3 bench/blocks/ladder.py --corner tt|ss|ff` (ladder.cpu_s 105.5, 98.8, 93.7 CPU-s; an earlier run of
the same circuit took 171 and 160 at tt and ss while other benches shared the machine) and
`python3 bench/blocks/rx_bias.py --corner tt|ss|ff`.
