* sacmp: trimmed 4-input StrongARM comparator with a NAND SR latch (architecture, sections 2 and 3)
* OUTP = vdd when v(INP)-v(INN) > v(REFP)-v(REFN), decided as CK rises (evaluate), kept by the SR latch
* while CK is low (precharge). Node A carries the drains of the INP and REFN devices, node B those of INN
* and REFP, so the reference pair subtracts. REFP/REFN drive their gates directly: any series switch there
* turns the evaluation's gate current into a threshold error (note "reference path"). CAL high ties REFP
* to REFN through two transmission gates in series: zero reference (contract, section 3).
* T5..T0: offset trim of unit current cells (see the trim section); code 32 adds no current and a higher
* code moves the trip point up (tt: code 0 -104 mV, code 63 +102 mV, steps 2.6..3.8 mV).
* CK pin (the contract with phgen, which sizes its CKC driver for seven of these pins and 0.5 fF of wire):
* 1.16 fC drawn within 60 ps of a 0 -> 0.7 V edge at tt, i.e. 1.65 fF (bench/blocks/sacmp.py: ck_cap_ff).
.subckt sacmp INP INN REFP REFN CK CAL OUTP OUTN T5 T4 T3 T2 T1 T0 VDDA VSS
.param tailf=8 cnode=2f rm=1meg rpu=6.6meg cmid=100f ct5=20f

* --- StrongARM core -----------------------------------------------------------------------------------
Ntail S CK VSS VSS nmos_lvt l=20n nfin={tailf}  $ tail switch: nfin 8 keeps the inputs near weak inversion (linear trim) yet resolves 2 mV in < 60 ps at ss
Nip A INP S VSS nmos_lvt l=20n nfin=12       $ signal pair: nfin 12, sigma 52/sqrt(12) = 15 mV over the four input devices
Nin B INN S VSS nmos_lvt l=20n nfin=12       $ signal pair, matched to Nip
Nrp B REFP S VSS nmos_lvt l=20n nfin=12      $ reference pair, cross-connected (REFP on the INN side): subtracts
Nrn A REFN S VSS nmos_lvt l=20n nfin=12      $ reference pair equal to the signal pair: threshold gain 1
Nla XA XB A VSS nmos_lvt l=20n nfin=4        $ latch NMOS: regeneration gm for 2 mV within 60 ps at ss
Nlb XB XA B VSS nmos_lvt l=20n nfin=4        $ latch NMOS, matched
Npla XA XB VDDA VDDA pmos_lvt l=20n nfin=2   $ latch PMOS: restores the losing output to vdd
Nplb XB XA VDDA VDDA pmos_lvt l=20n nfin=2   $ latch PMOS, matched
Nppa A CK VDDA VDDA pmos_lvt l=20n nfin=4    $ precharge A: fully reset within the 125 ps low phase at ss (no memory)
Nppb B CK VDDA VDDA pmos_lvt l=20n nfin=4    $ precharge B
Npxa XA CK VDDA VDDA pmos_lvt l=20n nfin=1   $ precharge XA (about 1.5 fF)
Npxb XB CK VDDA VDDA pmos_lvt l=20n nfin=1   $ precharge XB
Cna A VSS {cnode*cscale}                     $ 2 fF on A and B: a longer first phase averages the input devices' noise (2.2 -> 1.8 mV)
Cnb B VSS {cnode*cscale}

* --- kick compensation: as CK rises the input devices take their channel charge from the held INP/INN, more
* --- from the higher one, so the held difference shrank 7 % in the decision (comparator 1's threshold off by
* --- 13 mV on a 10 fF hold). A MOS capacitor on each input with its channel on a delayed copy of CK gives
* --- back a charge that also grows with the input voltage: its channel vanishes as CKD rises (note "kick
* --- compensation"). Straight on CK it gave its charge back ~15 ps before the input devices took theirs, so
* --- the held CM rose ~20 mV in the decision and the flash's thresholds were compressed up to 36 mV in the
* --- slice (note "flash: common-mode kick"); Rckd delays it into the input devices' own charge.
Nkp CKD INP CKE VSS nmos_lvt l=20n nfin=8        $ INP's compensating MOS capacitor (channel on CKD): 8 fins give back what the 12-fin device takes in the decision
Nkn CKD INN CKE VSS nmos_lvt l=20n nfin=8        $ INN's, matched
Rckd CK CKD {30k*rscale}                         $ delays CKD into the input devices' charge: held CM flat in the decision (10 ohm: +20 mV at tt)
Rcke CKD CKE 10                                  $ the capacitors' source side: a separate net so that no device has drain and source on one node

* --- NAND SR latch: XA low sets OUTP, XB low sets OUTN, both high (precharge) hold ------------------------
Npqp OUTP XA VDDA VDDA pmos_lvt l=20n nfin=3     $ NAND(XA, OUTN): the pull-up that flips the latch; nfin 3 for ~15 ps at ss
Npqp2 OUTP OUTN VDDA VDDA pmos_lvt l=20n nfin=1  $ feedback pull-up (holds only)
Nqp QP XA VSS VSS nmos_lvt l=20n nfin=2          $ XA-driven device at the bottom of the stack: XA's load is the same whatever the latch holds (no hysteresis)
Nqp2 OUTP OUTN QP VSS nmos_lvt l=20n nfin=2      $ feedback device on top; two-stack nfin 2
Npqn OUTN XB VDDA VDDA pmos_lvt l=20n nfin=3     $ NAND(XB, OUTP): mirror of the above
Npqn2 OUTN OUTP VDDA VDDA pmos_lvt l=20n nfin=1
Nqn QN XB VSS VSS nmos_lvt l=20n nfin=2
Nqn2 OUTN OUTP QN VSS nmos_lvt l=20n nfin=2

* --- CAL: two transmission gates in series tie REFP to REFN (two, so that comparator 4, whose REFP and REFN
* --- are one tap, has no device with drain and source on one net) -----------------------------------------
Npcinv CALB CAL VDDA VDDA pmos_lvt l=20n nfin=1  $ CAL inverter (static control)
Ncinv CALB CAL VSS VSS nmos_lvt l=20n nfin=1
Nncp REFP CAL RM VSS nmos_lvt l=20n nfin=4       $ CAL tie, REFP half: NMOS passes the low taps (0.33-0.57 V)
Npcp REFP CALB RM VDDA pmos_lvt l=20n nfin=4     $ PMOS passes the high taps
Nncn REFN CAL RM VSS nmos_lvt l=20n nfin=4       $ CAL tie, REFN half
Npcn REFN CALB RM VDDA pmos_lvt l=20n nfin=4
Rlkm RM VSS 100meg                              $ DC path of the tie's middle net for the operating point

* --- offset trim: unit current cells --------------------------------------------------------------------
* A unit is one fin with its gate at M and its own switch to the tail node S: while the tail conducts it
* pulls a fixed fraction of an input device's current out of its node, and it tracks the inputs at every
* corner (same device, gate near the inputs' CM). Bits T4..T0 switch 2^k units onto B (on when high), T5
* switches 32 units onto A (on when low): code 32 has no unit on, codes 0 and 63 have 32 on A and 31 on B,
* so the range is symmetric and every code step moves the trip point up by one unit (monotonic by
* construction). Each unit has its own local net (0.15 fF of wire per unit).
Rm1 REFP M {rm*rscale}                          $ M: the taps' midpoint (= VCMH for every comparator); 2 Mohm between the taps moves them < 0.3 mV
Rm2 REFN M {rm*rscale}
Rpu VDDA M {rpu*rscale}                         $ lifts M ~18 mV over the midpoint: sets the unit, ~3.3 mV a step at tt (+-103 mV in all)
Cm M VSS {cmid*cscale}                          $ holds M against the units' gate kick
Rlk S VSS 100meg                                $ DC path for the floating tail node (the operating point converges); 3 nA
Npt5 T5B T5 VDDA VDDA pmos_lvt l=20n nfin=4     $ T5 inverter (static)
Nt5 T5B T5 VSS VSS nmos_lvt l=20n nfin=1
Ct5 T5B VSS {ct5*cscale}                        $ holds T5B while S moves under the 32 switch gates (else bit 5 is ~1 unit weak)
Nut0 B M V0 VSS nmos_lvt l=20n nfin=1 m=1       $ bit 0: 1 unit on B
Nus0 V0 T0 S VSS nmos_lvt l=20n nfin=1 m=1      $ its switch; on-resistance << the fin's, so the fin sets the current
Rlk0 V0 VSS 100meg                              $ DC path of the unit net for the operating point
Nut1 B M V1 VSS nmos_lvt l=20n nfin=1 m=2       $ bit 1: 2 units on B
Nus1 V1 T1 S VSS nmos_lvt l=20n nfin=1 m=2
Rlk1 V1 VSS 100meg
Nut2 B M V2 VSS nmos_lvt l=20n nfin=1 m=4       $ bit 2: 4 units on B
Nus2 V2 T2 S VSS nmos_lvt l=20n nfin=1 m=4
Rlk2 V2 VSS 100meg
Nut3 B M V3 VSS nmos_lvt l=20n nfin=1 m=8       $ bit 3: 8 units on B
Nus3 V3 T3 S VSS nmos_lvt l=20n nfin=1 m=8
Rlk3 V3 VSS 100meg
Nut4 B M V4 VSS nmos_lvt l=20n nfin=1 m=16      $ bit 4: 16 units on B
Nus4 V4 T4 S VSS nmos_lvt l=20n nfin=1 m=16
Rlk4 V4 VSS 100meg
Nut5 A M V5 VSS nmos_lvt l=20n nfin=1 m=32      $ bit 5: 32 units on A, on when T5 is low
Nus5 V5 T5B S VSS nmos_lvt l=20n nfin=1 m=32
Rlk5 V5 VSS 100meg
NutD B M VD VSS nmos_lvt l=20n nfin=1 m=1       $ dummy unit, always off: A and B each carry 32 unit drains
NusD VD VSS S VSS nmos_lvt l=20n nfin=1 m=1
RlkD VD VSS 100meg

* --- wire loads of the inner nets (0.15 fF a net; a unit net per unit cell) -----------------------------
Cw_S S 0 {wl*0.15f}
Cw_A A 0 {wl*0.15f}
Cw_B B 0 {wl*0.15f}
Cw_XA XA 0 {wl*0.15f}
Cw_XB XB 0 {wl*0.15f}
Cw_QP QP 0 {wl*0.15f}
Cw_QN QN 0 {wl*0.15f}
Cw_CALB CALB 0 {wl*0.15f}
Cw_CKD CKD 0 {wl*0.15f}
Cw_CKE CKE 0 {wl*0.15f}
Cw_RM RM 0 {wl*0.15f}
Cw_M M 0 {wl*0.15f}
Cw_T5B T5B 0 {wl*0.15f}
Cw_V0 V0 0 {wl*0.15f*1}
Cw_V1 V1 0 {wl*0.15f*2}
Cw_V2 V2 0 {wl*0.15f*4}
Cw_V3 V3 0 {wl*0.15f*8}
Cw_V4 V4 0 {wl*0.15f*16}
Cw_V5 V5 0 {wl*0.15f*32}
Cw_VD VD 0 {wl*0.15f*1}
.ends sacmp
