* ctle, behavioural view (architecture, section 2; the contract of the lane brief)
* H(s) = A0 (1 + s/wz) / ((1 + s/wp)(1 + s/wp)): DC gain -3.5 dB, a double pole at 15 GHz, and per EQ code
* a zero that gives 2/4/6/8 dB of peaking at 8 GHz over DC (EQ1 EQ0 = 00/01/10/11). Output CM 0.50 V.
* CAL high shorts the input difference (the cell's switch across INP-INN behind the termination).
* The R and C below are modelling elements of the transfer function, not parts of the IP: not scaled.
.subckt ctle INP INN OUTP OUTN VBN EQ1 EQ0 CAL VDDA VSS
.param a0=0.668 fp=15g fz0=6.30g fz1=4.514g fz2=3.393g fz3=2.609g rm=1k
Cip INP VSS 10f                       $ input pair gate load per side
Cin INN VSS 10f
Rvbn VBN VSS 1g                       $ VBN is only read by the transistor cell
* input difference times A0, zeroed by CAL
Ba a VSS V = {a0}*v(INP,INN)*(1 - 0.5*(1+tanh((v(CAL,VSS)-0.5*v(VDDA,VSS))/0.02)))
* one lead network a zero fzk, a pole at fp each; DC gain fzk/fp restored in the mix below
R10 a b0 {rm}
C10 a b0 {1/(6.283185307*fz0*rm)}
R20 b0 VSS {rm/(fp/fz0-1)}
R11 a b1 {rm}
C11 a b1 {1/(6.283185307*fz1*rm)}
R21 b1 VSS {rm/(fp/fz1-1)}
R12 a b2 {rm}
C12 a b2 {1/(6.283185307*fz2*rm)}
R22 b2 VSS {rm/(fp/fz2-1)}
R13 a b3 {rm}
C13 a b3 {1/(6.283185307*fz3*rm)}
R23 b3 VSS {rm/(fp/fz3-1)}
Bm m VSS V = (1-u(v(EQ1,VSS)-0.5*v(VDDA,VSS)))*(1-u(v(EQ0,VSS)-0.5*v(VDDA,VSS)))*v(b0,VSS)*{fp/fz0}
+ + (1-u(v(EQ1,VSS)-0.5*v(VDDA,VSS)))*u(v(EQ0,VSS)-0.5*v(VDDA,VSS))*v(b1,VSS)*{fp/fz1}
+ + u(v(EQ1,VSS)-0.5*v(VDDA,VSS))*(1-u(v(EQ0,VSS)-0.5*v(VDDA,VSS)))*v(b2,VSS)*{fp/fz2}
+ + u(v(EQ1,VSS)-0.5*v(VDDA,VSS))*u(v(EQ0,VSS)-0.5*v(VDDA,VSS))*v(b3,VSS)*{fp/fz3}
Rp m y {rm}                           $ second pole at fp
Cp y VSS {1/(6.283185307*fp*rm)}
Bop op VSS V = 0.50 + 0.5*v(y,VSS)
Bon on VSS V = 0.50 - 0.5*v(y,VSS)
Rop op OUTP 50                        $ output resistance: pole far above 15 GHz with 4 integrators + wire
Ron on OUTN 50
.ends ctle
