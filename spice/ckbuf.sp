* ckbuf: trimmed clock buffer of one slice clock phase (architecture, sections 1 and 2; design review R7)
* CKO follows CKI (same polarity) after a delay set by the 6-bit code T5..T0: code 0 fastest, 63 slowest,
* monotonic. Two equal halves in series, each a current-starved inverter (S1, S2) whose output carries a
* bank of switched unit capacitors, then two small inverters that restore the edge. Each half inverts, so
* CKO has CKI's polarity, and every edge of CKO passes one NMOS-starved and one PMOS-starved transition:
* the rise and fall delays match by construction (bench: 0.45 ps at tt).
* Starving current: mirrored from VBCK, the gate-drain voltage of an nmos_lvt nfin=2 diode carrying 10 uA
* (5 uA a fin), 100 fins -> ~0.5 mA in each starving device, nearly the same at every corner (ss/ff
* delay-step ratio near 1.2, R7). Both starving gate biases are made here from VBCK (two 5 uA legs).
* Trim bank: 63 unit cells of 1 fF (ideal capacitor x cscale), each with its own transmission-gate switch
* between the starved node and the capacitor (an off cell leaves only the switch's drain on the node).
* T2..T0 are binary (1, 2, 4 units); T5..T3 are decoded here into seven thermometer lines th1..th7 of 8
* units each. Every group is split evenly over the two stages (T0's single unit sits on S1): S1 carries
* 32 units, S2 31, so each stage reaches mid-swing within 35 ps at ss, code 63, wl = 2 (R7; bench: 26 ps).
* A group of n units on one stage is written as one n-unit capacitor with an n-fin switch and n x 0.15 fF
* of wire: the same circuit as n unit cells on one control line.
* CKO carries dummy gates equal to S2's switches, so both halves drive the same load (rise-fall).
* Supply VDDA is the slice's VDDCK. Every inner net carries 0.15 fF of wire (architecture, section 2).
.subckt ckbuf CKI CKO VBCK T5 T4 T3 T2 T1 T0 VDDA VSS
.param cu=1f

* --- bias: local copies of the VBCK diode for the starvers' gates: vbp (PMOS) and vbn (NMOS) -------------
* VBCK drives one gate only, so no buffer's edges reach the shared line (or the other buffer of the slice),
* and each bias node is held by a diode (~7 kohm at 5 uA) and its own capacitor.
NB1 vbp VBCK VSS VSS nmos_lvt l=20n nfin=1          $ 5 uA: half the VBCK diode (nfin 2, 10 uA)
NB2 vbp vbp VDDA VDDA pmos_lvt l=20n nfin=1         $ PMOS diode at 5 uA a fin, the PMOS starvers' density
NB3 vbn vbp VDDA VDDA pmos_lvt l=20n nfin=1         $ 5 uA again, into
NB4 vbn vbn VSS VSS nmos_lvt l=20n nfin=1           $ a local NMOS diode at VBCK's 5 uA a fin
Cbp vbp VDDA {30f*cscale}                           $ hold vbp and vbn against the starvers' gate-drain
Cbn vbn VSS {30f*cscale}                            $ kick; 30 fF: periodic state within 3 ns

* --- half 1: starved inverter S1, its trim bank, restoring inverters (CKI -> o1) --------------------------
NP1s vp1 vbp VDDA VDDA pmos_lvt l=20n nfin=100      $ PMOS starver: 100 x 5 uA = ~0.5 mA
NP1w s1 CKI vp1 VDDA pmos_slvt l=20n nfin=36        $ switches, slvt: at ss, output at mid-swing, 0.1 V
NN1w s1 CKI vn1 VSS nmos_slvt l=20n nfin=28         $ on the starver, they pass 0.58 / 0.62 mA > 0.5 mA
NN1s vn1 vbn VSS VSS nmos_lvt l=20n nfin=100        $ NMOS starver: 100 x the VBCK diode's 5 uA a fin
* bank of S1: a group = capacitor to VSS, transmission gate to s1 (1 fin each side a unit: 5-10 kohm x 1 fF,
* a few ps against a 20-40 ps ramp), the wire of its unit nets. T0: its 1 unit; T1: 1 of its 2; T2: 2 of its
* 4; th_k: 4 of its 8
Cc1t0 c1t0 VSS {1*cu*cscale}
Nc1t0n c1t0 T0 s1 VSS nmos_lvt l=20n nfin=1
Nc1t0p c1t0 T0b s1 VDDA pmos_lvt l=20n nfin=1
Cw_c1t0 c1t0 0 {wl*1*0.15f}
Cc1t1 c1t1 VSS {1*cu*cscale}
Nc1t1n c1t1 T1 s1 VSS nmos_lvt l=20n nfin=1
Nc1t1p c1t1 T1b s1 VDDA pmos_lvt l=20n nfin=1
Cw_c1t1 c1t1 0 {wl*1*0.15f}
Cc1t2 c1t2 VSS {2*cu*cscale}
Nc1t2n c1t2 T2 s1 VSS nmos_lvt l=20n nfin=2
Nc1t2p c1t2 T2b s1 VDDA pmos_lvt l=20n nfin=2
Cw_c1t2 c1t2 0 {wl*2*0.15f}
Cc1th1 c1th1 VSS {4*cu*cscale}
Nc1th1n c1th1 th1 s1 VSS nmos_lvt l=20n nfin=4
Nc1th1p c1th1 thb1 s1 VDDA pmos_lvt l=20n nfin=4
Cw_c1th1 c1th1 0 {wl*4*0.15f}
Cc1th2 c1th2 VSS {4*cu*cscale}
Nc1th2n c1th2 th2 s1 VSS nmos_lvt l=20n nfin=4
Nc1th2p c1th2 thb2 s1 VDDA pmos_lvt l=20n nfin=4
Cw_c1th2 c1th2 0 {wl*4*0.15f}
Cc1th3 c1th3 VSS {4*cu*cscale}
Nc1th3n c1th3 th3 s1 VSS nmos_lvt l=20n nfin=4
Nc1th3p c1th3 thb3 s1 VDDA pmos_lvt l=20n nfin=4
Cw_c1th3 c1th3 0 {wl*4*0.15f}
Cc1th4 c1th4 VSS {4*cu*cscale}
Nc1th4n c1th4 th4 s1 VSS nmos_lvt l=20n nfin=4
Nc1th4p c1th4 thb4 s1 VDDA pmos_lvt l=20n nfin=4
Cw_c1th4 c1th4 0 {wl*4*0.15f}
Cc1th5 c1th5 VSS {4*cu*cscale}
Nc1th5n c1th5 th5 s1 VSS nmos_lvt l=20n nfin=4
Nc1th5p c1th5 thb5 s1 VDDA pmos_lvt l=20n nfin=4
Cw_c1th5 c1th5 0 {wl*4*0.15f}
Cc1th6 c1th6 VSS {4*cu*cscale}
Nc1th6n c1th6 th6 s1 VSS nmos_lvt l=20n nfin=4
Nc1th6p c1th6 thb6 s1 VDDA pmos_lvt l=20n nfin=4
Cw_c1th6 c1th6 0 {wl*4*0.15f}
Cc1th7 c1th7 VSS {4*cu*cscale}
Nc1th7n c1th7 th7 s1 VSS nmos_lvt l=20n nfin=4
Nc1th7p c1th7 thb7 s1 VDDA pmos_lvt l=20n nfin=4
Cw_c1th7 c1th7 0 {wl*4*0.15f}
NX1n x1 s1 VSS VSS nmos_lvt l=20n nfin=2            $ sense inverter on the slow ramp: small, so little
NX1p x1 s1 VDDA VDDA pmos_lvt l=20n nfin=2          $ crowbar current; threshold near mid-supply
NO1n o1 x1 VSS VSS nmos_lvt l=20n nfin=8            $ drives S2's switch gates (64 slvt fins)
NO1p o1 x1 VDDA VDDA pmos_lvt l=20n nfin=8          $ ~15 ps 10-90 % edges into ~4 fF at tt

* --- half 2: starved inverter S2, its trim bank, restoring inverters (o1 -> CKO) --------------------------
NP2s vp2 vbp VDDA VDDA pmos_lvt l=20n nfin=100      $ PMOS starver: 100 x 5 uA = ~0.5 mA
NP2w s2 o1 vp2 VDDA pmos_slvt l=20n nfin=36         $ switches, slvt: at ss, output at mid-swing, 0.1 V
NN2w s2 o1 vn2 VSS nmos_slvt l=20n nfin=28          $ on the starver, they pass 0.58 / 0.62 mA > 0.5 mA
NN2s vn2 vbn VSS VSS nmos_lvt l=20n nfin=100        $ NMOS starver: 100 x the VBCK diode's 5 uA a fin
* bank of S2: the other half of each group (T0 has no unit here)
Cc2t1 c2t1 VSS {1*cu*cscale}
Nc2t1n c2t1 T1 s2 VSS nmos_lvt l=20n nfin=1
Nc2t1p c2t1 T1b s2 VDDA pmos_lvt l=20n nfin=1
Cw_c2t1 c2t1 0 {wl*1*0.15f}
Cc2t2 c2t2 VSS {2*cu*cscale}
Nc2t2n c2t2 T2 s2 VSS nmos_lvt l=20n nfin=2
Nc2t2p c2t2 T2b s2 VDDA pmos_lvt l=20n nfin=2
Cw_c2t2 c2t2 0 {wl*2*0.15f}
Cc2th1 c2th1 VSS {4*cu*cscale}
Nc2th1n c2th1 th1 s2 VSS nmos_lvt l=20n nfin=4
Nc2th1p c2th1 thb1 s2 VDDA pmos_lvt l=20n nfin=4
Cw_c2th1 c2th1 0 {wl*4*0.15f}
Cc2th2 c2th2 VSS {4*cu*cscale}
Nc2th2n c2th2 th2 s2 VSS nmos_lvt l=20n nfin=4
Nc2th2p c2th2 thb2 s2 VDDA pmos_lvt l=20n nfin=4
Cw_c2th2 c2th2 0 {wl*4*0.15f}
Cc2th3 c2th3 VSS {4*cu*cscale}
Nc2th3n c2th3 th3 s2 VSS nmos_lvt l=20n nfin=4
Nc2th3p c2th3 thb3 s2 VDDA pmos_lvt l=20n nfin=4
Cw_c2th3 c2th3 0 {wl*4*0.15f}
Cc2th4 c2th4 VSS {4*cu*cscale}
Nc2th4n c2th4 th4 s2 VSS nmos_lvt l=20n nfin=4
Nc2th4p c2th4 thb4 s2 VDDA pmos_lvt l=20n nfin=4
Cw_c2th4 c2th4 0 {wl*4*0.15f}
Cc2th5 c2th5 VSS {4*cu*cscale}
Nc2th5n c2th5 th5 s2 VSS nmos_lvt l=20n nfin=4
Nc2th5p c2th5 thb5 s2 VDDA pmos_lvt l=20n nfin=4
Cw_c2th5 c2th5 0 {wl*4*0.15f}
Cc2th6 c2th6 VSS {4*cu*cscale}
Nc2th6n c2th6 th6 s2 VSS nmos_lvt l=20n nfin=4
Nc2th6p c2th6 thb6 s2 VDDA pmos_lvt l=20n nfin=4
Cw_c2th6 c2th6 0 {wl*4*0.15f}
Cc2th7 c2th7 VSS {4*cu*cscale}
Nc2th7n c2th7 th7 s2 VSS nmos_lvt l=20n nfin=4
Nc2th7p c2th7 thb7 s2 VDDA pmos_lvt l=20n nfin=4
Cw_c2th7 c2th7 0 {wl*4*0.15f}
NX2n x2 s2 VSS VSS nmos_lvt l=20n nfin=2            $ sense inverter on the slow ramp: small, so little
NX2p x2 s2 VDDA VDDA pmos_lvt l=20n nfin=2          $ crowbar current; threshold near mid-supply
NO2n CKO x2 VSS VSS nmos_lvt l=20n nfin=9           $ drives CKO: phgen's input and the dummy; 9 fins (not
*                                                     8 as NO1n) take out a 0.8 ps rise-fall offset at tt
NO2p CKO x2 VDDA VDDA pmos_lvt l=20n nfin=8         $ ~15 ps 10-90 % edges into ~4 fF at tt

NDn dn CKO VSS VSS nmos_slvt l=20n nfin=28          $ dummy: S2's switches again (gates only, drains
NDp dp CKO VDDA VDDA pmos_slvt l=20n nfin=36        $ apart: no crowbar), so the halves see one load

* --- decoder: binary complements and the thermometer lines th_k = (4 T5 + 2 T4 + T3 >= k) -----------------
* static CMOS, minimum devices (the code is static); each line and its complement thb_k drive the switches
NI0n T0b T0 VSS VSS nmos_lvt l=20n nfin=1
NI0p T0b T0 VDDA VDDA pmos_lvt l=20n nfin=1
NI1n T1b T1 VSS VSS nmos_lvt l=20n nfin=1
NI1p T1b T1 VDDA VDDA pmos_lvt l=20n nfin=1
NI2n T2b T2 VSS VSS nmos_lvt l=20n nfin=1
NI2p T2b T2 VDDA VDDA pmos_lvt l=20n nfin=1
* thb1 = NOR(T5, T4, T3)
ND1a thb1 T5 VSS VSS nmos_lvt l=20n nfin=1
ND1b thb1 T4 VSS VSS nmos_lvt l=20n nfin=1
ND1c thb1 T3 VSS VSS nmos_lvt l=20n nfin=1
ND1d thb1 T3 d1a VDDA pmos_lvt l=20n nfin=1
ND1e d1a T4 d1b VDDA pmos_lvt l=20n nfin=1
ND1f d1b T5 VDDA VDDA pmos_lvt l=20n nfin=1
* thb2 = NOR(T5, T4)
ND2a thb2 T5 VSS VSS nmos_lvt l=20n nfin=1
ND2b thb2 T4 VSS VSS nmos_lvt l=20n nfin=1
ND2c thb2 T4 d2a VDDA pmos_lvt l=20n nfin=1
ND2d d2a T5 VDDA VDDA pmos_lvt l=20n nfin=1
* thb3 = NOT(T5 + T4 T3)
ND3a thb3 T4 d3a VSS nmos_lvt l=20n nfin=1
ND3b d3a T3 VSS VSS nmos_lvt l=20n nfin=1
ND3c thb3 T5 VSS VSS nmos_lvt l=20n nfin=1
ND3d thb3 T5 d3b VDDA pmos_lvt l=20n nfin=1
ND3e d3b T4 VDDA VDDA pmos_lvt l=20n nfin=1
ND3f d3b T3 VDDA VDDA pmos_lvt l=20n nfin=1
* thb4 = NOT T5
ND4a thb4 T5 VSS VSS nmos_lvt l=20n nfin=1
ND4b thb4 T5 VDDA VDDA pmos_lvt l=20n nfin=1
* thb5 = NOT(T5 (T4 + T3))
ND5a thb5 T5 d5a VSS nmos_lvt l=20n nfin=1
ND5b d5a T4 VSS VSS nmos_lvt l=20n nfin=1
ND5c d5a T3 VSS VSS nmos_lvt l=20n nfin=1
ND5d thb5 T5 VDDA VDDA pmos_lvt l=20n nfin=1
ND5e thb5 T4 d5b VDDA pmos_lvt l=20n nfin=1
ND5f d5b T3 VDDA VDDA pmos_lvt l=20n nfin=1
* thb6 = NAND(T5, T4)
ND6a thb6 T5 d6a VSS nmos_lvt l=20n nfin=1
ND6b d6a T4 VSS VSS nmos_lvt l=20n nfin=1
ND6c thb6 T5 VDDA VDDA pmos_lvt l=20n nfin=1
ND6d thb6 T4 VDDA VDDA pmos_lvt l=20n nfin=1
* thb7 = NAND(T5, T4, T3)
ND7a thb7 T5 d7a VSS nmos_lvt l=20n nfin=1
ND7b d7a T4 d7b VSS nmos_lvt l=20n nfin=1
ND7c d7b T3 VSS VSS nmos_lvt l=20n nfin=1
ND7d thb7 T5 VDDA VDDA pmos_lvt l=20n nfin=1
ND7e thb7 T4 VDDA VDDA pmos_lvt l=20n nfin=1
ND7f thb7 T3 VDDA VDDA pmos_lvt l=20n nfin=1
* th_k = NOT thb_k
NT1n th1 thb1 VSS VSS nmos_lvt l=20n nfin=1
NT1p th1 thb1 VDDA VDDA pmos_lvt l=20n nfin=1
NT2n th2 thb2 VSS VSS nmos_lvt l=20n nfin=1
NT2p th2 thb2 VDDA VDDA pmos_lvt l=20n nfin=1
NT3n th3 thb3 VSS VSS nmos_lvt l=20n nfin=1
NT3p th3 thb3 VDDA VDDA pmos_lvt l=20n nfin=1
NT4n th4 thb4 VSS VSS nmos_lvt l=20n nfin=1
NT4p th4 thb4 VDDA VDDA pmos_lvt l=20n nfin=1
NT5n th5 thb5 VSS VSS nmos_lvt l=20n nfin=1
NT5p th5 thb5 VDDA VDDA pmos_lvt l=20n nfin=1
NT6n th6 thb6 VSS VSS nmos_lvt l=20n nfin=1
NT6p th6 thb6 VDDA VDDA pmos_lvt l=20n nfin=1
NT7n th7 thb7 VSS VSS nmos_lvt l=20n nfin=1
NT7p th7 thb7 VDDA VDDA pmos_lvt l=20n nfin=1

* --- wire loads of the inner nets (architecture, section 2; the bank's are beside each group above) ------
Cw_vbp vbp 0 {wl*0.15f}
Cw_vbn vbn 0 {wl*0.15f}
Cw_vp1 vp1 0 {wl*0.15f}
Cw_vn1 vn1 0 {wl*0.15f}
Cw_s1 s1 0 {wl*0.15f}
Cw_x1 x1 0 {wl*0.15f}
Cw_o1 o1 0 {wl*0.15f}
Cw_vp2 vp2 0 {wl*0.15f}
Cw_vn2 vn2 0 {wl*0.15f}
Cw_s2 s2 0 {wl*0.15f}
Cw_x2 x2 0 {wl*0.15f}
Cw_dn dn 0 {wl*0.15f}
Cw_dp dp 0 {wl*0.15f}
Cw_T0b T0b 0 {wl*0.15f}
Cw_T1b T1b 0 {wl*0.15f}
Cw_T2b T2b 0 {wl*0.15f}
Cw_thb1 thb1 0 {wl*0.15f}
Cw_thb2 thb2 0 {wl*0.15f}
Cw_thb3 thb3 0 {wl*0.15f}
Cw_thb4 thb4 0 {wl*0.15f}
Cw_thb5 thb5 0 {wl*0.15f}
Cw_thb6 thb6 0 {wl*0.15f}
Cw_thb7 thb7 0 {wl*0.15f}
Cw_th1 th1 0 {wl*0.15f}
Cw_th2 th2 0 {wl*0.15f}
Cw_th3 th3 0 {wl*0.15f}
Cw_th4 th4 0 {wl*0.15f}
Cw_th5 th5 0 {wl*0.15f}
Cw_th6 th6 0 {wl*0.15f}
Cw_th7 th7 0 {wl*0.15f}
Cw_d1a d1a 0 {wl*0.15f}
Cw_d1b d1b 0 {wl*0.15f}
Cw_d2a d2a 0 {wl*0.15f}
Cw_d3a d3a 0 {wl*0.15f}
Cw_d3b d3b 0 {wl*0.15f}
Cw_d5a d5a 0 {wl*0.15f}
Cw_d5b d5b 0 {wl*0.15f}
Cw_d6a d6a 0 {wl*0.15f}
Cw_d7a d7a 0 {wl*0.15f}
Cw_d7b d7b 0 {wl*0.15f}
.ends ckbuf
