* sacmp: trimmed 4-input StrongARM comparator with a NAND SR latch (architecture, sections 2 and 3)
* OUTP = vdd when v(INP)-v(INN) > v(REFP)-v(REFN), decided as CK rises (evaluate), kept by the SR latch
* while CK is low (precharge). Node A carries the drains of the INP and REFN devices, node B those of INN
* and REFP, so the reference pair subtracts. REFP/REFN drive their gates directly: any series switch there
* turns the evaluation's gate current into a threshold error (note "reference path"). CAL high ties REFP
* to REFN through two transmission gates in series: zero reference (contract, section 3).
* T5..T0: offset trim of steered resistor units (see the trim section); code 32 puts 16 units on each side
* and a higher code moves the trip point up (tt, each code alone: code 0 -112 mV, code 63 +109 mV from code
* 32, steps 2.7..4.4 mV; the block bench's shared-CK decks read -118 / +115 mV and 2.6..4.7 mV; note "sacmp:
* a trim without gaps", "Steered units").
* CK pin (the contract with phgen, which sizes its CKC driver for seven of these pins and 0.5 fF of wire):
* 1.78 fF at tt; this cell draws 1.762 fF at tt, 1.564 at ss and 2.035 at ff (bench/blocks/sacmp.py:
* ck_cap_ff); the contract was 1.65 fF until the tail's and the precharge's fins (note "sacmp: a trim without gaps").
.subckt sacmp INP INN REFP REFN CK CAL OUTP OUTN T5 T4 T3 T2 T1 T0 VDDA VSS
.param tailf=10 cnode=2f ru=305k rzs=650 cz=2f

* --- StrongARM core -----------------------------------------------------------------------------------
Ntail S CK VSS VSS nmos_lvt l=20n nfin={tailf}  $ tail switch: nfin 10 also sinks the trim units' current; 2 mV resolves in 58.9 ps at ss at code 32 and in up to 62.7 ps at code 63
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

* --- offset trim: steered resistor units ---------------------------------------------------------------
* A unit cell is a resistor from A or B to its own switch; the switches join at Z, which Rzs ties to the
* tail node S. Bits 5..3 are steered: two groups of 2^(k-1) units, one on B switched by Tk and one on A
* switched by its complement, so that Tk moves 2^k units of B - A and none of the total. Bits 2..0 put 2^k
* units on B; four fixed units on A make B - A = code - 32 units (code 32: 16 on each side). The units'
* total current, which sets the pairs' operating point, is 32 to 39 units at every code (it moved by 63
* units at the carry 31 -> 32 of the binary trim). A cell carries four units (ru/4 and a 16-fin switch):
* an off cell's net hangs on A or B behind its resistor, and with one unit a cell (255 kohm) those nets did
* not recover in the precharge at ss with wl 2, where the trim then lost about 40 % of its range (note "sacmp:
* a trim without gaps", "Steered units").
Rlk Z VSS 100meg                                 $ DC path for the floating tail node and Z (the operating point converges); 3 nA
Rzs Z S {rzs*rscale}                             $ shared return: its drop holds a unit's effect as the plain bits' 7 units come and go (carries 7 -> 8 and 55 -> 56)
Cz Z VSS {cz*cscale}                             $ Z's own capacitance: without it some 14-seed offset decks started on a step of 1e-24 s; 2 fF: with 1 fF one ff deck of four-unit cells stopped on a time step too small down to 2.9 ps
Npt5 T5B T5 VDDA VDDA pmos_lvt l=20n nfin=16     $ T5 inverter for bit 5's A group: a fin for each four switch fins it drives, so the search's next decision sees the new code
Nt5 T5B T5 VSS VSS nmos_lvt l=20n nfin=16
Ct5 T5B VSS {16f*cscale}                         $ holds T5B against its switches' coupling; 1 fF a fin of inverter (3.75 fF a fin left the search's step of bit 3 up to 8 mV wrong)
Npt4 T4B T4 VDDA VDDA pmos_lvt l=20n nfin=8      $ T4 inverter, half of T5's for half the units
Nt4 T4B T4 VSS VSS nmos_lvt l=20n nfin=8
Ct4 T4B VSS {8f*cscale}
Npt3 T3B T3 VDDA VDDA pmos_lvt l=20n nfin=4      $ T3 inverter, a quarter of T5's
Nt3 T3B T3 VSS VSS nmos_lvt l=20n nfin=4
Ct3 T3B VSS {4f*cscale}
Ru5b B U5B {ru*rscale/4} m=4                     $ bit 5, B group: 16 units in four cells; 305 kohm sets 3.5 mV a code at tt
Nsw5b U5B T5 Z VSS nmos_lvt l=20n nfin=16 m=4    $ its switches on the Z side (on the A/B side an on cell's net gave its charge back into A or B: trim reversed); four fins a unit for the switches' part of a carry
Ru5a A U5A {ru*rscale/4} m=4                     $ bit 5, A group: 16 units in four cells, on when T5 is low
Nsw5a U5A T5B Z VSS nmos_lvt l=20n nfin=16 m=4
Ru4b B U4B {ru*rscale/4} m=2                     $ bit 4: 8 units on B (T4 high) or on A (T4 low)
Nsw4b U4B T4 Z VSS nmos_lvt l=20n nfin=16 m=2
Ru4a A U4A {ru*rscale/4} m=2
Nsw4a U4A T4B Z VSS nmos_lvt l=20n nfin=16 m=2
Ru3b B U3B {ru*rscale/4} m=1                     $ bit 3: 4 units on B (T3 high) or on A (T3 low)
Nsw3b U3B T3 Z VSS nmos_lvt l=20n nfin=16 m=1
Ru3a A U3A {ru*rscale/4} m=1
Nsw3a U3A T3B Z VSS nmos_lvt l=20n nfin=16 m=1
Ru2 B U2 {ru*rscale/4} m=1                       $ bit 2: 4 units on B; the plain bits move the total by at most 7 units
Nsw2 U2 T2 Z VSS nmos_lvt l=20n nfin=16 m=1
Ru1 B U1 {ru*rscale/2*0.9} m=1                   $ bit 1: a cell of 2 units; its net weighs more on a smaller current, so its resistor is cut to 0.9 of ru/2
Nsw1 U1 T1 Z VSS nmos_lvt l=20n nfin=8 m=1
Ru0 B U0 {ru*rscale*0.81} m=1                      $ bit 0: a cell of 1 unit, its resistor cut to 0.81 of ru (bit 0 read 0.7 of a unit at ru)
Nsw0 U0 T0 Z VSS nmos_lvt l=20n nfin=4 m=1
RfA A UFA {ru*rscale/4} m=1                      $ fixed units, 4 on A in one cell, always on: centre code 32 (B - A = code - 32)
NfA UFA VDDA Z VSS nmos_lvt l=20n nfin=16 m=1    $ their switch, as the others' (the same drop and the same clamp of Z in precharge)

* --- wire loads of the inner nets (0.15 fF a net; a unit cell's net per cell) ------------------------------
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
Cw_T4B T4B 0 {wl*0.15f}
Cw_T3B T3B 0 {wl*0.15f}
Cw_U5B U5B 0 {wl*0.15f*4}
Cw_U5A U5A 0 {wl*0.15f*4}
Cw_U4B U4B 0 {wl*0.15f*2}
Cw_U4A U4A 0 {wl*0.15f*2}
Cw_U3B U3B 0 {wl*0.15f*1}
Cw_U3A U3A 0 {wl*0.15f*1}
Cw_U2 U2 0 {wl*0.15f*1}
Cw_U1 U1 0 {wl*0.15f*1}
Cw_U0 U0 0 {wl*0.15f*1}
Cw_UFA UFA 0 {wl*0.15f*1}
.ends sacmp
