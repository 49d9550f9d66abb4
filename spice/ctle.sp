* ctle: one source-degenerated NMOS pair with split tails, the lane's continuous-time equaliser
* (architecture, section 2). Targets at tt: DC differential gain about -3.5 dB, peaking >= 8 dB at 8 GHz
* over DC at EQ1 EQ0 = 1 1, bandwidth >= 12 GHz into four integrator inputs + 6 fF wire per output,
* output CM 0.50 V, input CM 0.50 V (VCMT), <= 3.0 mW.
* Sign: the pair inverts, so OUTP is the drain of the INN device and v(OUTP)-v(OUTN) follows v(INP)-v(INN).
* Degeneration: Rs between the sources; each switched capacitor runs from a source to VSS through an NMOS
* switch at its ground end (full 0.7 V gate drive). A capacitor 2C from each source to VSS is, for the
* differential signal, a capacitor C across Rs.
* VBN comes from rx_bias, whose replica (1/60 of one half of this cell) servos its copy of OUTP to VCMT.
.subckt ctle INP INN OUTP OUTN VBN EQ1 EQ0 CAL VDDA VSS
* loads
RLP VDDA OUTP {400*rscale}    $ 0.5 mA x 400 ohm = 0.2 V drop: output CM 0.50 V; 400 ohm x ~15 fF puts the output pole near 26 GHz
RLN VDDA OUTN {400*rscale}    $ matched to RLP
* input pair: lvt, Vgs ~0.30 V, so the sources rest near 0.20 V. On a +-380 mV long run the strong side's
* device nears triode (~0.07 V across it, as with any flavour) and compresses; the weak side's tail, at
* ~0.07 V, leaves saturation and sinks less, which adds to the differential current and offsets it:
* +-254 mV out, within ~5 mV of the small-signal line over +-380 mV in. slvt input devices (sources at
* 0.235 V, tails kept in saturation) compressed the long run by 0.85 dB: doc/notes/ctle-linearity.md
N1 OUTN INP SP VSS nmos_lvt l=20n nfin=180   $ ~2.8 uA/fin: gm ~9.4 mS (gm/Id ~19), gm*RL ~3.8 = 11.5 dB, the high-frequency gain
N2 OUTP INN SN VSS nmos_lvt l=20n nfin=180   $ matched to N1
* split tails, 0.5 mA each: 60 x the replica tail in rx_bias
N3 SP VBN VSS VSS nmos_lvt l=20n nfin=60     $ 0.5 mA at VBN ~0.39 V with Vds ~0.20 V (~8 uA/fin)
N4 SN VBN VSS VSS nmos_lvt l=20n nfin=60     $ matched to N3
* degeneration resistor: sets the DC gain
RS SP SN {1220*rscale}        $ with the tails' 2/gds ~4 kohm across it, ~940 ohm: 400/(1/gm + 470) = -3.5 dB at DC
* degeneration capacitors (per side, to VSS): the zero moves from ~20 GHz (EQ 0) down to ~1.7 GHz (EQ 3)
C0P SP VSS {10f*cscale}       $ fixed: with the devices' own source capacitance, a flat response at EQ 0
C0N SN VSS {10f*cscale}
C1P SP X1P {60f*cscale}       $ EQ0 step: ~5 dB of peaking at 8 GHz
C1N SN X1N {60f*cscale}
N5 X1P EQ0 VSS VSS nmos_slvt l=20n nfin=60    $ ~80 ohm on: its pole with 60 fF sits near 33 GHz
N6 X1N EQ0 VSS VSS nmos_slvt l=20n nfin=60
C2P SP X2P {130f*cscale}      $ EQ1 step: about twice EQ0's capacitor, ~8 dB alone, ~10 dB with EQ0
C2N SN X2N {130f*cscale}
N7 X2P EQ1 VSS VSS nmos_slvt l=20n nfin=120   $ ~41 ohm on: pole with 130 fF near 30 GHz
N8 X2N EQ1 VSS VSS nmos_slvt l=20n nfin=120
* CAL (R8): a switch across the inputs behind the termination, so the CTLE sees zero signal and its offset
N9 INP CALB INN VDDA pmos_lvt l=20n nfin=128  $ PMOS: full gate drive at 0.5 V; ~80 ohm on, ~1.5 fF per input off (1 % of the pad)
N10 CALB CAL VDDA VDDA pmos_lvt l=20n nfin=2  $ static inverter for the PMOS gate: minimum size
N11 CALB CAL VSS VSS nmos_lvt l=20n nfin=2
* wire loads of the inner nets (0.15 fF each, architecture section 2)
Cw_SP SP 0 {wl*0.15f}
Cw_SN SN 0 {wl*0.15f}
Cw_X1P X1P 0 {wl*0.15f}
Cw_X1N X1N 0 {wl*0.15f}
Cw_X2P X2P 0 {wl*0.15f}
Cw_X2N X2N 0 {wl*0.15f}
Cw_CALB CALB 0 {wl*0.15f}
.ends ctle
