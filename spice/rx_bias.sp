* rx_bias: the lane's bias and references (architecture, section 2), <= 0.15 mW of its own at tt.
* IREF: 25 uA flows into the pin from a source of 200 kohm || 50 fF; the pin sits near 0.31 V, so about
* 23.4 uA reaches the diode (the rest returns through the source's 200 kohm). Its mirrors make:
*   VBCK  gate-drain of an nmos_lvt nfin=2 diode carrying 10 uA (the ckbufs' starving bias);
*   VBN   the CTLE tail bias, servoed by a replica of one CTLE half (1/60 scale) so that the CTLE output CM
*         equals VCMT at every corner (the replica's load resistor tracks the CTLE's through rscale).
* Voltage references come from resistor strings off VDDA, so they track the supply and the ratios hold over
* rscale: VCMT = 0.50 V (5/7 vdd); VRT, VCMH, VRB from one string whose middle is the four ladders
* (4 x 16 kohm*rscale between VRT and VRB) with a 2 x 20 kohm VCMH tap across them, so VCMH is exactly
* (VRT+VRB)/2. LS1 LS0 picks one tap of the upper and one of the lower string section (a tap switch and a
* use switch in each path for every code, their ~170-190 ohm taken out of the section's first resistor).
* The string's currents are
* I = 4*LSB / (4 kohm || 40 kohm): 44/55/66/77 uA for LSB 40/50/60/70 mV.
*   upper section R_a = (vdd - VRT)/I = 3864/2727/1970/1429 ohm; lower R_b = VRB/I = 8409/6364/5000/4026 ohm.
* CAL (design review, V4 and P4): while CAL is high the comparators tie their reference pairs, so the ladders
* must carry no difference: NU1/NU2 open the string from the ladders, NK1/NK2 pass its current through a
* matching resistor (RMT + RMB = the middle section it replaces) whose midpoint is VCMH, and NCT/NCB hang VRT
* and VRB on VCMH. The string, its current and so VCMH are those of use; the ladder ends carry no DC current,
* so the comparators see a zero reference whatever the ties' resistance. After CAL falls the ladders
* recharge from the string; their common mode swings 2-5 mV for 110-190 ns because the string's ends are
* unequal sources (R_a < R_b): rx_seq waits for it (ladder bench, `ladder.cal_settle_ns`).
.subckt rx_bias IREF VDDA VSS VCMT VBN VCMH VRT VRB VBCK LS1 LS0 CAL
* --- IREF mirror ---
N1 IREF IREF VSS VSS nmos_lvt l=20n nfin=7     $ input diode: ~3.3 uA/fin at ~23.4 uA
N2 PG IREF VSS VSS nmos_lvt l=20n nfin=3       $ 3/7 of the pin current: 10 uA for the VBCK branch; Vds ~0.35 V close to N1's
N3 PG PG VDDA VDDA pmos_lvt l=20n nfin=2       $ PMOS diode of the 10 uA
N4 VBCK PG VDDA VDDA pmos_lvt l=20n nfin=2     $ 1:1 copy; its |Vds| ~0.36 V matches N3's
N5 VBCK VBCK VSS VSS nmos_lvt l=20n nfin=2     $ the contract's VBCK diode: nmos_lvt nfin=2 at 10 uA
CBCK VBCK VSS {500f*cscale}   $ holds VBCK against the eight ckbufs' gate kicks (the diode is ~7 kohm: 45 MHz corner)
* --- VBN: replica of one CTLE half at 1/60 and a 5-transistor OTA that servos its drain to VCMT ---
RR VDDA VOR {24k*rscale}      $ 60 x the CTLE's 400 ohm load
N6 VOR VCMT SR VSS nmos_lvt l=20n nfin=3       $ 1/60 of the CTLE input device (nfin 180), gate at the CTLE input CM
N7 SR VBN VSS VSS nmos_lvt l=20n nfin=1        $ 1/60 of a CTLE tail (nfin 60): same Vds as the tail, so the copy is exact
N8 OT IREF VSS VSS nmos_lvt l=20n nfin=1       $ OTA tail: 1/7 of the pin current, ~3.3 uA
N9 OA VOR OT VSS nmos_lvt l=20n nfin=2         $ non-inverting input: VOR above VCMT raises VBN, which pulls VOR down
N10 VBN VCMT OT VSS nmos_lvt l=20n nfin=2      $ inverting input at VCMT
N11 OA OA VDDA VDDA pmos_lvt l=20n nfin=1      $ mirror load, diode side
N12 VBN OA VDDA VDDA pmos_lvt l=20n nfin=1     $ mirror load, output side
CBN VBN VSS {500f*cscale}     $ dominant pole of the servo (~1 MHz) and decoupling of the CTLE tail gates
* --- VCMT: termination and CTLE input common mode ---
RC1 VDDA VCMT {20k*rscale}    $ 20k : 50k puts VCMT at 5/7 vdd = 0.50 V for 10 uA
RC2 VCMT VSS {50k*rscale}
CCMT VCMT VSS {2p*cscale}     $ low impedance at high frequency: 2 pF is 10 ohm at 8 GHz against the 25 ohm CM termination
* --- reference string: VDDA - R_a - TS - [use: VRT - (ladders || 2 x 20k, VCMH tap) - VRB] - BS - R_b - VSS
* ---                                        [CAL: TC - RMT - VCMH - RMB - BC, ladders collapsed onto VCMH]
RA0 VDDA T3 {1265*rscale}     $ 1429 less the ~120 ohm tap switch and the ~45 ohm use switch NU1: LS 11 (70 mV)
RA1 T3 T2 {541*rscale}        $ 1970 - 1429: LS 10 (60 mV)
RA2 T2 T1 {758*rscale}        $ 2727 - 1970: LS 01 (50 mV)
RA3 T1 T0 {1136*rscale}       $ 3864 - 2727: LS 00 (40 mV)
N13 T0 SELB0 TS VDDA pmos_slvt l=20n nfin=64   $ tap switches near 0.55 V: PMOS, ~120 ohm each; one conducts
N14 T1 SELB1 TS VDDA pmos_slvt l=20n nfin=64
N15 T2 SELB2 TS VDDA pmos_slvt l=20n nfin=64
N16 T3 SELB3 TS VDDA pmos_slvt l=20n nfin=64
* CAL steers the string current from the ladders into a matching resistor whose middle is VCMH, so the
* string, its current and VCMH are the same in use and in CAL; the ladder ends then hang on VCMH through
* switches that carry no DC current, so the ladders collapse onto VCMH (residual 0) whatever their resistance
NU1 TS CAL VRT VDDA pmos_lvt l=20n nfin=192    $ use switch (on while CAL is low): ~45 ohm, taken out of RA0
*   lvt for NU1, NK1, NCT, NCB: an off PMOS here has its gate only ~0.1 V above its source; as slvt NU1, NK1
*   leaked 66 nA into VCMH at ss, which moved VCMH 0.85 mV between use and CAL (lvt: 0.18 mV)
NK1 TS CALB TC VDDA pmos_lvt l=20n nfin=192    $ CAL switch: NU1's twin at NU1's current and voltages
RMT TC VCMH {1818*rscale}     $ matching resistor, upper half: (4 x 16k ladders || 40k tap) / 2 (ladder rseg 2k)
RMB VCMH BC {1818*rscale}     $ matching resistor, lower half: string current and VCMH as in use
NK2 BS CAL BC VSS nmos_slvt l=20n nfin=128      $ CAL switch, lower: NU2's twin (off: gate 0.29 V below source, no leak)
NU2 BS CALB VRB VSS nmos_slvt l=20n nfin=128    $ use switch, lower (on while CAL is low): ~63 ohm, out of RB0
NCT VRT CALB VCMH VDDA pmos_lvt l=20n nfin=32   $ collapse switch: VRT onto VCMH in CAL; no DC current: sets only settling
*   (with the comparators' ties the references reach 1 mV within ~4-7 ns of CAL's rise: nfin 32 is ample)
NCB VRB CALB VCMH VDDA pmos_lvt l=20n nfin=32   $ collapse switch: VRB onto VCMH (PMOS: 0.45 V of drive at VCMH)
RH1 VRT VCMH {20k*rscale}     $ VCMH tap: equal halves put it at (VRT+VRB)/2; 40k draws ~10 % of the string current
RH2 VCMH VRB {20k*rscale}
RB0 VSS B3 {3833*rscale}      $ 4026 less the ~130 ohm tap switch and the ~63 ohm use switch NU2: LS 11
RB1 B3 B2 {974*rscale}        $ 5000 - 4026: LS 10
RB2 B2 B1 {1364*rscale}       $ 6364 - 5000: LS 01
RB3 B1 B0 {2045*rscale}       $ 8409 - 6364: LS 00
N17 B0 SEL0 BS VSS nmos_slvt l=20n nfin=64     $ tap switches near 0.33 V: NMOS slvt, ~130 ohm each
N18 B1 SEL1 BS VSS nmos_slvt l=20n nfin=64
N19 B2 SEL2 BS VSS nmos_slvt l=20n nfin=64
N20 B3 SEL3 BS VSS nmos_slvt l=20n nfin=64
Ncinp CALB CAL VDDA VDDA pmos_lvt l=20n nfin=2  $ CAL inverter (static control; drives six switch gates, no speed needed)
Ncinn CALB CAL VSS VSS nmos_lvt l=20n nfin=2
CRT VRT VSS {500f*cscale}     $ decoupling of the ladder ends (the ladder decouples its own taps)
CRB VRB VSS {500f*cscale}
CMH VCMH VSS {2p*cscale}      $ VCMH feeds four integrators' CM-restoration gates: 2 pF keeps a 3 fC kick below 2 mV
* --- LS decoder: one-hot SELk (k = 2*LS1 + LS0) and its complement; static CMOS, minimum size ---
N21 L1B LS1 VDDA VDDA pmos_lvt l=20n nfin=2
N22 L1B LS1 VSS VSS nmos_lvt l=20n nfin=2
N23 L0B LS0 VDDA VDDA pmos_lvt l=20n nfin=2
N24 L0B LS0 VSS VSS nmos_lvt l=20n nfin=2
* SEL0 = NOR(LS1, LS0)
N25 Y0 LS1 VDDA VDDA pmos_lvt l=20n nfin=2
N26 SEL0 LS0 Y0 VDDA pmos_lvt l=20n nfin=2
N27 SEL0 LS1 VSS VSS nmos_lvt l=20n nfin=2
N28 SEL0 LS0 VSS VSS nmos_lvt l=20n nfin=2
* SEL1 = NOR(LS1, L0B)
N29 Y1 LS1 VDDA VDDA pmos_lvt l=20n nfin=2
N30 SEL1 L0B Y1 VDDA pmos_lvt l=20n nfin=2
N31 SEL1 LS1 VSS VSS nmos_lvt l=20n nfin=2
N32 SEL1 L0B VSS VSS nmos_lvt l=20n nfin=2
* SEL2 = NOR(L1B, LS0)
N33 Y2 L1B VDDA VDDA pmos_lvt l=20n nfin=2
N34 SEL2 LS0 Y2 VDDA pmos_lvt l=20n nfin=2
N35 SEL2 L1B VSS VSS nmos_lvt l=20n nfin=2
N36 SEL2 LS0 VSS VSS nmos_lvt l=20n nfin=2
* SEL3 = NOR(L1B, L0B)
N37 Y3 L1B VDDA VDDA pmos_lvt l=20n nfin=2
N38 SEL3 L0B Y3 VDDA pmos_lvt l=20n nfin=2
N39 SEL3 L1B VSS VSS nmos_lvt l=20n nfin=2
N40 SEL3 L0B VSS VSS nmos_lvt l=20n nfin=2
* SELBk = not SELk (PMOS tap-switch gates)
N41 SELB0 SEL0 VDDA VDDA pmos_lvt l=20n nfin=2
N42 SELB0 SEL0 VSS VSS nmos_lvt l=20n nfin=2
N43 SELB1 SEL1 VDDA VDDA pmos_lvt l=20n nfin=2
N44 SELB1 SEL1 VSS VSS nmos_lvt l=20n nfin=2
N45 SELB2 SEL2 VDDA VDDA pmos_lvt l=20n nfin=2
N46 SELB2 SEL2 VSS VSS nmos_lvt l=20n nfin=2
N47 SELB3 SEL3 VDDA VDDA pmos_lvt l=20n nfin=2
N48 SELB3 SEL3 VSS VSS nmos_lvt l=20n nfin=2
* --- wire loads of the inner nets (0.15 fF each, architecture section 2) ---
Cw_PG PG 0 {wl*0.15f}
Cw_VOR VOR 0 {wl*0.15f}
Cw_SR SR 0 {wl*0.15f}
Cw_OT OT 0 {wl*0.15f}
Cw_OA OA 0 {wl*0.15f}
Cw_TS TS 0 {wl*0.15f}
Cw_BS BS 0 {wl*0.15f}
Cw_TC TC 0 {wl*0.15f}
Cw_BC BC 0 {wl*0.15f}
Cw_CALB CALB 0 {wl*0.15f}
Cw_T0 T0 0 {wl*0.15f}
Cw_T1 T1 0 {wl*0.15f}
Cw_T2 T2 0 {wl*0.15f}
Cw_T3 T3 0 {wl*0.15f}
Cw_B0 B0 0 {wl*0.15f}
Cw_B1 B1 0 {wl*0.15f}
Cw_B2 B2 0 {wl*0.15f}
Cw_B3 B3 0 {wl*0.15f}
Cw_L1B L1B 0 {wl*0.15f}
Cw_L0B L0B 0 {wl*0.15f}
Cw_Y0 Y0 0 {wl*0.15f}
Cw_Y1 Y1 0 {wl*0.15f}
Cw_Y2 Y2 0 {wl*0.15f}
Cw_Y3 Y3 0 {wl*0.15f}
Cw_SEL0 SEL0 0 {wl*0.15f}
Cw_SEL1 SEL1 0 {wl*0.15f}
Cw_SEL2 SEL2 0 {wl*0.15f}
Cw_SEL3 SEL3 0 {wl*0.15f}
Cw_SELB0 SELB0 0 {wl*0.15f}
Cw_SELB1 SELB1 0 {wl*0.15f}
Cw_SELB2 SELB2 0 {wl*0.15f}
Cw_SELB3 SELB3 0 {wl*0.15f}
.ends rx_bias
