* sacmp: trimmed 4-input StrongARM comparator with a NAND SR latch (architecture, sections 2 and 3)
* OUTP = vdd when v(INP)-v(INN) > v(REFP)-v(REFN), decided as CK rises (evaluate), kept by the SR latch
* while CK is low (precharge). Node A carries the drains of the INP and REFN devices, node B those of INN
* and REFP, so the reference pair subtracts. REFP/REFN drive their gates directly: any series switch there
* turns the evaluation's gate current into a threshold error (note "reference path"). CAL high ties REFP
* to REFN through two transmission gates in series: zero reference (contract, section 3).
* T5..T0: offset trim of resistor units (see the trim section); code 32 switches no unit on and a higher
* code moves the trip point up (tt: code 0 -111 mV, code 63 +108 mV, steps 3.3..3.8 mV; note "sacmp: a trim
* without gaps").
* CK pin (the contract with phgen, which sizes its CKC driver for seven of these pins and 0.5 fF of wire):
* 1.65 fF; this cell draws 1.76 fF at tt (bench/blocks/sacmp.py: ck_cap_ff), 7 % over, for the tail's and the
* precharge's fins (note "sacmp: a trim of resistor units, and what still spreads").
.subckt sacmp INP INN REFP REFN CK CAL OUTP OUTN T5 T4 T3 T2 T1 T0 VDDA VSS
.param tailf=10 cnode=2f ru=205k rzs=580 ct5=60f cz=1f

* --- StrongARM core -----------------------------------------------------------------------------------
Ntail S CK VSS VSS nmos_lvt l=20n nfin={tailf}  $ tail switch: nfin 10 also sinks the trim units' current, so 2 mV resolves in < 60 ps at ss at the end codes
Nip A INP S VSS nmos_lvt l=20n nfin=12       $ signal pair: nfin 12, sigma 52/sqrt(12) = 15 mV over the four input devices
Nin B INN S VSS nmos_lvt l=20n nfin=12       $ signal pair, matched to Nip
Nrp B REFP S VSS nmos_lvt l=20n nfin=12      $ reference pair, cross-connected (REFP on the INN side): subtracts
Nrn A REFN S VSS nmos_lvt l=20n nfin=12      $ reference pair equal to the signal pair: threshold gain 1
Nla XA XB A VSS nmos_lvt l=20n nfin=4        $ latch NMOS: regeneration gm for 2 mV within 60 ps at ss
Nlb XB XA B VSS nmos_lvt l=20n nfin=4        $ latch NMOS, matched
Npla XA XB VDDA VDDA pmos_lvt l=20n nfin=2   $ latch PMOS: restores the losing output to vdd
Nplb XB XA VDDA VDDA pmos_lvt l=20n nfin=2   $ latch PMOS, matched
Nppa A CK VDDA VDDA pmos_lvt l=20n nfin=4    $ precharge A: resets A and the off units' nets behind their resistors within the 125 ps low phase at ss (nfin 3 left 1.83 mV of memory there)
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

* --- offset trim: resistor units ---------------------------------------------------------------------
* A unit is a resistor from A or B to its own one-fin switch; the switches join at Z, which Rzs ties to the
* tail node S. The kit's resistors are ideal, so a unit's resistor has no mismatch; its switch's has, and
* it counts wherever Z sits near the switches' threshold (the start of each evaluation). T4..T0 switch 2^k
* units onto B (on when high), T5 switches 32 units onto A (on when low): code 32 has no switched unit on
* and every code step adds one unit's current to B or takes one from A. While CK is low the tail is off
* and the units only lift Z and S until the switches stop a threshold below their gates. The units'
* current flows through the tail: more units on lift S and take current from the pairs, which makes a
* unit worth more (2.5 times at code 31 without Rzs); Rzs's drop makes it worth less as the units'
* current grows, and the fixed units keep the first switched units off the steep start. Left open:
* between codes 31 and 32 the units' current changes by 63 units, which moves the pairs' operating point
* and with it the offset of their mismatch, so that step still spreads over the mismatch run (note "sacmp:
* a trim without gaps").
Rlk Z VSS 100meg                                 $ DC path for the floating tail node and Z (the operating point converges); 3 nA
Rzs Z S {rzs*rscale}                             $ shared return: its drop grows with the units' current and offsets the pairs' lost current (tt steps 3.3-3.8 mV; 3.3-8.2 without)
Cz Z VSS {cz*cscale}                            $ Z's own capacitance: without it the operating point of some 14-seed offset decks started the transient on a step of 1e-24 s
Npt5 T5B T5 VDDA VDDA pmos_lvt l=20n nfin=16     $ T5 inverter: holds T5B, the gates of bit 5's 32 switches, as stiffly as the pins hold T4..T0 (nfin 8 left bit 5 one mV strong)
Nt5 T5B T5 VSS VSS nmos_lvt l=20n nfin=16
Ct5 T5B VSS {ct5*cscale}                         $ with the inverter: T5B settles in about 40 ps after T5 moves (the search discards a cycle after bit 5)
Ru0 B U0 {ru*rscale} m=1                         $ bit 0: 1 unit on B; 205 kohm sets about 3.4 mV a unit at tt
Nsw0 U0 T0 Z VSS nmos_lvt l=20n nfin=1 m=1       $ its switch, one fin a unit (four fins a unit halve the carry's spread from the switches alone, not from the pairs)
Ru1 B U1 {ru*rscale} m=2                         $ bit 1: 2 units on B
Nsw1 U1 T1 Z VSS nmos_lvt l=20n nfin=1 m=2
Ru2 B U2 {ru*rscale} m=4                         $ bit 2: 4 units on B
Nsw2 U2 T2 Z VSS nmos_lvt l=20n nfin=1 m=4
Ru3 B U3 {ru*rscale} m=8                         $ bit 3: 8 units on B
Nsw3 U3 T3 Z VSS nmos_lvt l=20n nfin=1 m=8
Ru4 B U4 {ru*rscale} m=16                        $ bit 4: 16 units on B
Nsw4 U4 T4 Z VSS nmos_lvt l=20n nfin=1 m=16
Ru5 A U5 {ru*rscale} m=32                        $ bit 5: 32 units on A, on when T5 is low
Nsw5 U5 T5B Z VSS nmos_lvt l=20n nfin=1 m=32
RuD B UD {ru*rscale} m=1                         $ dummy unit, always off: A and B each carry 32 switched units, whose nets load them alike
NswD UD VSS Z VSS nmos_lvt l=20n nfin=1 m=1
RfA A UFA {ru*rscale} m=4                        $ fixed units, 4 on each side, always on: the first switched units no longer see the steep start (32 -> 33 was 4.3 mV, now 3.2)
NfA UFA VDDA Z VSS nmos_lvt l=20n nfin=1 m=4     $ their switch, as the others' (the same drop and the same clamp of Z in precharge)
RfB B UFB {ru*rscale} m=4
NfB UFB VDDA Z VSS nmos_lvt l=20n nfin=1 m=4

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
Cw_Z Z 0 {wl*0.15f}
Cw_T5B T5B 0 {wl*0.15f}
Cw_U0 U0 0 {wl*0.15f*1}
Cw_U1 U1 0 {wl*0.15f*2}
Cw_U2 U2 0 {wl*0.15f*4}
Cw_U3 U3 0 {wl*0.15f*8}
Cw_U4 U4 0 {wl*0.15f*16}
Cw_U5 U5 0 {wl*0.15f*32}
Cw_UD UD 0 {wl*0.15f*1}
Cw_UFA UFA 0 {wl*0.15f*4}
Cw_UFB UFB 0 {wl*0.15f*4}
.ends sacmp
