* sacmp, behavioural view (architecture, section 2; the contract of the lane brief)
* On each CK rise the comparator decides [v(INP)-v(INN) > v(REFP)-v(REFN) + vos] and, about 20 ps later,
* OUTP shows it (OUTN its complement); the result is kept until the next CK rise (the SR latch). Made of a
* regenerating decision node m and a latch node s (below). CAL high ties REFP to REFN.
* OS code T5..T0 = 32 adds no offset; 3.50 mV a step (about -112 / +109 mV, the transistor cell at tt).
* The capacitors, resistors and sources below are modelling elements, not parts of the IP: not scaled.
.subckt sacmp INP INN REFP REFN CK CAL OUTP OUTN T5 T4 T3 T2 T1 T0 VDDA VSS
.param cs=1f g=1m
Cip INP VSS 0.5f                       $ input and reference gate loads
Cin INN VSS 0.5f
Crp REFP VSS 0.5f
Crn REFN VSS 0.5f
* CK delayed by an RC of 29 ps: its mid-crossing comes about 20 ps after CK's (0.5 fF seen from CK)
Rck CK ckd 29k
Cck ckd VSS {cs}
* the decision (a 0.1 mV soft step), with the reference zeroed by CAL and the offset of the OS code
Bd d VSS V = 0.5*(1+tanh((v(INP,INN) - (1-u(v(CAL,VSS)-0.5*v(VDDA,VSS)))*v(REFP,REFN)
+ - 0.00350*(32*u(v(T5,VSS)-0.5*v(VDDA,VSS)) + 16*u(v(T4,VSS)-0.5*v(VDDA,VSS)) + 8*u(v(T3,VSS)-0.5*v(VDDA,VSS))
+ + 4*u(v(T2,VSS)-0.5*v(VDDA,VSS)) + 2*u(v(T1,VSS)-0.5*v(VDDA,VSS)) + u(v(T0,VSS)-0.5*v(VDDA,VSS)) - 32))/0.0001))
* m tracks the decision while CK is low (1 ps) and regenerates to the nearer rail while CK is high (the
* StrongARM's evaluation: loop gain 10, a 0.1 uV start resolves in about 2 ps), so it holds the decision
* taken at CK's rise
Cm m VSS {cs}
Bm VSS m I = {g}*(v(d)-v(m))*0.5*(1-tanh((v(CK,VSS)-0.5*v(VDDA,VSS))/0.01))
+ + {g}*(0.5*(1+tanh((v(m)-0.5)/0.05))-v(m))*0.5*(1+tanh((v(CK,VSS)-0.5*v(VDDA,VSS))/0.01))
Rm m VSS 1g
* the SR latch s takes m while both CK and the delayed ckd are high (from about 20 ps after CK's rise to
* CK's fall) and holds, regenerating, otherwise
Cs s VSS {cs}
Bs VSS s I = {g}*(v(m)-v(s))*0.25*(1+tanh((v(CK,VSS)-0.5*v(VDDA,VSS))/0.01))*(1+tanh((v(ckd,VSS)-0.5*v(VDDA,VSS))/0.01))
+ + 0.1*{g}*(0.5*(1+tanh((v(s)-0.5)/0.02))-v(s))
Rs s VSS 1g
* outputs: rail to rail with about 5 ps edges
Bop op VSS V = v(VDDA,VSS)*0.5*(1+tanh((v(s)-0.5)/0.05))
Bon on VSS V = v(VDDA,VSS)*0.5*(1-tanh((v(s)-0.5)/0.05))
Rop op OUTP 2.5k
Ron on OUTN 2.5k
Cop OUTP VSS {cs}
Con OUTN VSS {cs}
.ends sacmp
