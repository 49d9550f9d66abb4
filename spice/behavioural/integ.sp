* integ, behavioural view (architecture, section 2; the contract of the lane brief)
* While INT is high the held difference vd integrates k*(v(INP)-v(INN) - vos), k = 13.44e9/s at the default
* gain G1 G0 = 1 0, so +-250 mV held over one 62.5 ps window lands at +-210 mV (3.5 LSB of 60 mV). The
* common mode vc falls from VDDA to VCMH during the window (CM restoration stops it there) and holds. While
* RSTB is low both outputs are precharged to VDDA (vd -> 0, vc -> VDDA). OUTP = vc + vd/2, OUTN = vc - vd/2,
* so the held difference has the sign of the input difference.
* Gains 0.6/0.8/1.0/1.2 x k for G = 0..3; IOS code 16 adds no offset, 2 mV input-referred a step.
* The capacitors and sources below are modelling elements of the state, not parts of the IP: not scaled.
.subckt integ INP INN OUTP OUTN INT RSTB G1 G0 IOS4 IOS3 IOS2 IOS1 IOS0 VCMH VDDA VSS
.param k=13.44e9 cs=1f gr=1m
Cip INP VSS 2f                         $ input pair gate load per side
Cin INN VSS 2f
Rcmh VCMH VSS 1g                       $ VCMH is a reference input: no load
* smooth window weights: wi = INT high, wr = RSTB low
Bwi wi VSS V = 0.5*(1+tanh((v(INT,VSS)-0.5*v(VDDA,VSS))/0.02))
Bwr wr VSS V = 0.5*(1-tanh((v(RSTB,VSS)-0.5*v(VDDA,VSS))/0.02))
* gain factor from G1 G0 and the input-referred offset from IOS4..IOS0
Bg gf VSS V = 0.6 + 0.4*u(v(G1,VSS)-0.5*v(VDDA,VSS)) + 0.2*u(v(G0,VSS)-0.5*v(VDDA,VSS))
Bos vos VSS V = 0.002*(16*u(v(IOS4,VSS)-0.5*v(VDDA,VSS)) + 8*u(v(IOS3,VSS)-0.5*v(VDDA,VSS))
+ + 4*u(v(IOS2,VSS)-0.5*v(VDDA,VSS)) + 2*u(v(IOS1,VSS)-0.5*v(VDDA,VSS)) + u(v(IOS0,VSS)-0.5*v(VDDA,VSS)) - 16)
* differential state: integrate while INT, reset while RSTB low, clamp beyond +-0.6 V, 1 Gohm leak
Cd vd VSS {cs}
Bd VSS vd I = {k*cs}*v(gf)*(v(INP,INN)-v(vos))*v(wi) - {gr}*v(vd)*v(wr)
+ - {gr}*(max(v(vd)-0.6,0) + min(v(vd)+0.6,0))
Rd vd VSS 1g
* common-mode state: slews from VDDA to VCMH in about 55 ps while INT, precharged while RSTB low
Cc vc VSS {cs}
Bc VSS vc I = -4.6u*tanh((v(vc)-v(VCMH,VSS))/0.01)*v(wi) + {gr}*(v(VDDA,VSS)-v(vc))*v(wr)
Rc vc VSS 1g
Bop opi VSS V = v(vc) + 0.5*v(vd)
Bon oni VSS V = v(vc) - 0.5*v(vd)
Rop opi OUTP 100                       $ output resistance: the held pair drives seven comparators
Ron oni OUTN 100
.ends integ
