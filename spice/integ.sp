* integ: resettable integrator of one slice, a dynamic amplifier (architecture, sections 1 and 2; review R8, R9)
* INT high (62.5 ps): an NMOS pair, each side on its own switched tail current source (~165 uA), discharges
* the precharged outputs; the held OUTP - OUTN has the sign of INP - INN (OUTP is the drain of the INN
* device). INT low and RSTB high (125 ps): hold. RSTB low (62.5 ps): both outputs precharged to VDDA and
* shorted together. INT and RSTB each drive a few fins: the tail switches take INT through two local
* inverters (INTI), and the reset devices take RSTI = NOT NOR(RSTB, INT) from a local driver, so the reset
* is off before the window starts and the outputs reach VDDA at ss (doc/notes/integ-reset-drive.md).
* Aperture: INTI rises ~8 ps later than it falls after INT (a 1-fin pull-down in INT's first inverter), so
* the aperture is about one UI wide at its half height against INT's 64 ps: with INTI as wide as INT it was
* 64-65 ps (the tail after INTI's fall added to it) and the pre- and post-cursors closed the model's eye at
* ff (doc/notes/integ-aperture-width.md).
* Gain: resistors between the two sources (one fixed, two switched by G1 G0) degenerate the pair in parallel
* with the tail sources' output resistance. The output CM falls by about VDDA - VCMH in the window, so the
* held difference is about (gm_eff / I_side) * (VDDA - VCMH) * (INP - INN): 0.83 at G = 10 at tt
* (bench/blocks/integ.py), 0.67 / 0.75 / 0.83 / 0.88 for G = 00 / 01 / 10 / 11.
* CM restoration, cycle to cycle: during hold a CM detector (the two outputs against VCMH) charges or
* discharges CTB, the gate of the tail sources (VTB). A held CM above the detector's balance raises the next
* cycle's tail current, one below lowers it, so the held CM settles near VCMH whatever the input CM, the
* corner or the capacitor spread (0.46 V at tt, 0.49 V at ss), in about 13 cycles from the operating point.
* The tail current stays constant through the window, so the aperture is flat over the window.
* IOS4..IOS0: capacitor trim of unit cells, moved between OUTN and OUTP; each code step above 16 moves the
* held difference down (the input that zeroes it up) by ~2.7 mV input-referred at G = 10.
.subckt integ INP INN OUTP OUTN INT RSTB G1 G0 IOS4 IOS3 IOS2 IOS1 IOS0 VCMH VDDA VSS

* --- signal path --------------------------------------------------------------------------------------
NIP OUTN INP SP VSS nmos_slvt l=20n nfin=16   $ input pair: slvt, Vgs ~0.33 V at ~165 uA, so the sources sit at ~0.17 V
NIN OUTP INN SN VSS nmos_slvt l=20n nfin=16   $ input pair, matched; ~0.6 fF seen from each input in the window
NTP SP INTI XP VSS nmos_slvt l=20n nfin=12     $ tail switch above the source: in hold it cuts the source node off the tail source
NTN SN INTI XN VSS nmos_slvt l=20n nfin=12     $ (less charge for the pair to draw from the held nodes); ~75 mV drop
NCP XP VTB VSS VSS nmos_lvt l=20n nfin=16     $ tail current source, gate VTB from the CM loop; 16 fins keep VTB ~0.45 V, inside
NCN XN VTB VSS VSS nmos_lvt l=20n nfin=16     $ the detector's output range at every corner; matched
* degeneration between the sources: the switched branches are split in halves around their switch so both
* sources see the same network
RG0 SP SN {100k*rscale}                       $ always in: with the tail sources alone the lowest gain, 0.67 (G = 00)
RGAA SP GA1 {10k*rscale}                      $ G0 branch: 20 kohm + switch, 0.75 (G = 01)
NGA GA1 G0 GA2 VSS nmos_lvt l=20n nfin=2      $ G0 switch: a few kohm on, small against the branch; light on the source nodes
RGAB GA2 SN {10k*rscale}
RGBA SP GB1 {5k*rscale}                       $ G1 branch: 10 kohm + switch sets the default 0.83 (G = 10)
NGB GB1 G1 GB2 VSS nmos_lvt l=20n nfin=8      $ G1 switch: ~1 kohm on
RGBB GB2 SN {5k*rscale}
* integration capacitors: with the trim units, 7 comparator inputs and wire each output carries ~40 fF
CIP OUTP VSS {24f*cscale}                     $ 24 fF: the hold droop (pair drawing charge for its floating source) stays < 5 mV
CIN OUTN VSS {24f*cscale}                     $ at tt; power ~63 uW at 4 GS/s

* --- reset (RSTI low: RSTB and INT low) --------------------------------------------------------------
NRP OUTP RSTI VDDA VDDA pmos_lvt l=20n nfin=20   $ precharge: 20 fins so the CM is back within 2 mV of VDDA at tt and
NRN OUTN RSTI VDDA VDDA pmos_lvt l=20n nfin=20   $ the residue stays < 0.5 % at ss (12 fins left 4.7 % there)
NEQ OUTP RSTI OUTN VDDA pmos_lvt l=20n nfin=20   $ equaliser: the held difference decays ~7 ps a e-fold (200 mV -> 0.1 mV)

* --- local clock drivers: phgen's INT and RSTB see 20 and 11 fins of gate, not 26 and 62 ---------------
* (phgen's weak RSTB and INT drivers on the 60 fins of the reset devices left the reset on through the
* window's first half and the outputs at 0.53 V instead of VDDA at ss with wl 2: residue 11.8 %)
* INT buffered by two inverters (INTB, then INTI on the tail switches): each edge passes one NMOS and one
* PMOS transition; the first inverter's 1-fin pull-down delays INTI's rise (the window's start) by ~8 ps at ff
* against its fall, which keeps INT's timing. The reset line
* RSTI = NOT NOR(RSTB, INT): low (reset on) only while RSTB and INT are both low, so it rises as INT starts
* to rise, ahead of INTI, whatever RSTB's edge.
NB1P INTB INT VDDA VDDA pmos_lvt l=20n nfin=3   $ INT inverter; INTB also enables the CM detector in hold;
NB1N INTB INT VSS VSS nmos_lvt l=20n nfin=1     $ 1 fin: INTB falls slowly, so INTI rises ~8 ps late at ff (INTI 55.6 ps wide
*                                               against INT's 64.1): the aperture near one UI wide (3 fins: INTI as wide as INT)
NB2P INTI INTB VDDA VDDA pmos_lvt l=20n nfin=10 $ drives the two 12-fin tail switches: INTI 10-90 % in 5-10 ps
NB2N INTI INTB VSS VSS nmos_lvt l=20n nfin=6
NR1A RN1 RSTB VDDA VDDA pmos_lvt l=20n nfin=6   $ NOR(RSTB, INT): series PMOS, RST high while both are low
NR1B RST INT RN1 VDDA pmos_lvt l=20n nfin=6
NR2A RST RSTB VSS VSS nmos_lvt l=20n nfin=3     $ RSTB high ends the reset ...
NR2B RST INT VSS VSS nmos_lvt l=20n nfin=8      $ ... and so does INT, first: 8 fins put RSTI's rise at INTI's 10 %
NR3P RSTI RST VDDA VDDA pmos_lvt l=20n nfin=16  $ reset line driver: 60 fins of PMOS gate, RSTI 50-90 % in ~3 ps
NR3N RSTI RST VSS VSS nmos_lvt l=20n nfin=8

* --- CM loop: detector active in hold (INT low, RSTB high), integrates onto CTB ------------------------
ND1 DL OUTP S1 VSS nmos_lvt l=20n nfin=2      $ CM sense on OUTP: degenerated by 20 kohm so the sum of the two sides
RD1 S1 DS {20k*rscale}                        $ follows the CM, not the square of the held difference
ND2 DL OUTN S2 VSS nmos_lvt l=20n nfin=2      $ CM sense on OUTN, matched
RD2 S2 DS {20k*rscale}
ND3 VTB VCMH S3 VSS nmos_lvt l=20n nfin=4     $ reference side: twice one sense device; its resistor (6.8k, not 10k) offsets
RD3 S3 DS {6.8k*rscale}                       $ the mirror's leak and enable transient so the held CM lands near VCMH at tt
*                                               (7.5k before the local drivers, whose earlier INTB moved it ~8 mV down)
NE1 DS INTB DE VSS nmos_lvt l=20n nfin=2      $ enable while INT is low ...
NE2 DE RSTB VSS VSS nmos_lvt l=20n nfin=2     $ ... and RSTB is high (hold)
NML DL DL VDDA VDDA pmos_lvt l=20n nfin=2     $ mirror: sense current copied onto VTB; a CM above balance charges CTB
NMR VTB DL VDDA VDDA pmos_lvt l=20n nfin=2    $ mirror output
CTB VTB VSS {30f*cscale}                      $ loop memory: ~0.3 of a CM error corrected a cycle; small ripple with data

* --- offset trim: 31 unit cells a side; bit k switches 2^k of them, on OUTN when IOSk is high and on OUTP
* when it is low, so the total stays 31 units at every code and code 16 leaves OUTN one unit more (half a
* step). A unit is a capacitor, a 1-fin switch to VSS and its own bottom-plate net with 0.15 fF of wire, so
* each code step moves the same charge: monotonic by construction. An open switch leaves the capacitor in
* series with its bottom-plate parasitics (~0.2 fF), hence the unit of 0.3 fF for ~2.7 mV a step.
* The 2^k units of bit k on one side share one control line, so they are written as one group: one
* 2^k-unit capacitor on a 2^k-fin switch, with 2^k x 0.15 fF of wire on its bottom-plate net (as ckbuf
* writes its groups; the same circuit as 2^k unit cells, 5 switches a side instead of 31).
NI0P IB0 IOS0 VDDA VDDA pmos_lvt l=20n nfin=1  $ bit inverters for the OUTP side: 1 fin, static
NI0N IB0 IOS0 VSS VSS nmos_lvt l=20n nfin=1
NI1P IB1 IOS1 VDDA VDDA pmos_lvt l=20n nfin=1
NI1N IB1 IOS1 VSS VSS nmos_lvt l=20n nfin=1
NI2P IB2 IOS2 VDDA VDDA pmos_lvt l=20n nfin=1
NI2N IB2 IOS2 VSS VSS nmos_lvt l=20n nfin=1
NI3P IB3 IOS3 VDDA VDDA pmos_lvt l=20n nfin=1
NI3N IB3 IOS3 VSS VSS nmos_lvt l=20n nfin=1
NI4P IB4 IOS4 VDDA VDDA pmos_lvt l=20n nfin=1
NI4N IB4 IOS4 VSS VSS nmos_lvt l=20n nfin=1
* trim unit
.param cu=0.3f
* OUTN side: bit k's 2^k units on IOSk
CTN0 OUTN YN0 {1*cu*cscale}
NSN0 YN0 IOS0 VSS VSS nmos_lvt l=20n nfin=1   $ unit switch: ~4 kohm, RC ~1 ps
Cw_YN0 YN0 0 {wl*1*0.15f}
CTN1 OUTN YN1 {2*cu*cscale}
NSN1 YN1 IOS1 VSS VSS nmos_lvt l=20n nfin=2   $ 2 unit switches in one: ~4/2 kohm on 2 units, RC ~1 ps
Cw_YN1 YN1 0 {wl*2*0.15f}
CTN2 OUTN YN2 {4*cu*cscale}
NSN2 YN2 IOS2 VSS VSS nmos_lvt l=20n nfin=4   $ 4 unit switches in one: ~4/4 kohm on 4 units, RC ~1 ps
Cw_YN2 YN2 0 {wl*4*0.15f}
CTN3 OUTN YN3 {8*cu*cscale}
NSN3 YN3 IOS3 VSS VSS nmos_lvt l=20n nfin=8   $ 8 unit switches in one: ~4/8 kohm on 8 units, RC ~1 ps
Cw_YN3 YN3 0 {wl*8*0.15f}
CTN4 OUTN YN4 {16*cu*cscale}
NSN4 YN4 IOS4 VSS VSS nmos_lvt l=20n nfin=16   $ 16 unit switches in one: ~4/16 kohm on 16 units, RC ~1 ps
Cw_YN4 YN4 0 {wl*16*0.15f}
* OUTP side: the same groups on the inverted bits
CTP0 OUTP YP0 {1*cu*cscale}
NSP0 YP0 IB0 VSS VSS nmos_lvt l=20n nfin=1
Cw_YP0 YP0 0 {wl*1*0.15f}
CTP1 OUTP YP1 {2*cu*cscale}
NSP1 YP1 IB1 VSS VSS nmos_lvt l=20n nfin=2
Cw_YP1 YP1 0 {wl*2*0.15f}
CTP2 OUTP YP2 {4*cu*cscale}
NSP2 YP2 IB2 VSS VSS nmos_lvt l=20n nfin=4
Cw_YP2 YP2 0 {wl*4*0.15f}
CTP3 OUTP YP3 {8*cu*cscale}
NSP3 YP3 IB3 VSS VSS nmos_lvt l=20n nfin=8
Cw_YP3 YP3 0 {wl*8*0.15f}
CTP4 OUTP YP4 {16*cu*cscale}
NSP4 YP4 IB4 VSS VSS nmos_lvt l=20n nfin=16
Cw_YP4 YP4 0 {wl*16*0.15f}

* --- wire loads of the inner nets (architecture, section 2: 0.15 fF) -----------------------------------
Cw_SP SP 0 {wl*0.15f}
Cw_SN SN 0 {wl*0.15f}
Cw_XP XP 0 {wl*0.15f}
Cw_XN XN 0 {wl*0.15f}
Cw_VTB VTB 0 {wl*0.15f}
Cw_GA1 GA1 0 {wl*0.15f}
Cw_GA2 GA2 0 {wl*0.15f}
Cw_GB1 GB1 0 {wl*0.15f}
Cw_GB2 GB2 0 {wl*0.15f}
Cw_INTB INTB 0 {wl*0.15f}
Cw_INTI INTI 0 {wl*0.15f}
Cw_RN1 RN1 0 {wl*0.15f}
Cw_RST RST 0 {wl*0.15f}
Cw_RSTI RSTI 0 {wl*0.15f}
Cw_DL DL 0 {wl*0.15f}
Cw_DS DS 0 {wl*0.15f}
Cw_DE DE 0 {wl*0.15f}
Cw_S1 S1 0 {wl*0.15f}
Cw_S2 S2 0 {wl*0.15f}
Cw_S3 S3 0 {wl*0.15f}
Cw_IB0 IB0 0 {wl*0.15f}
Cw_IB1 IB1 0 {wl*0.15f}
Cw_IB2 IB2 0 {wl*0.15f}
Cw_IB3 IB3 0 {wl*0.15f}
Cw_IB4 IB4 0 {wl*0.15f}
.ends integ
