* phgen, behavioural view (architecture, sections 1 and 2; the contract of the lane brief)
* A = trimmed PHk, B = trimmed PHk+1. INT = A and not B (integrate, UI k); RSTB = A or B (low during UI k+3:
* integrator precharge); CKC rises a 15 ps guard after INT has completed its fall (below 10 % of VDDA, R4)
* while B is high, and falls when B falls; CKR = CKC buffered. Each output slews rail to rail in 18.75 ps
* (15 ps 10-90 %, 9.4 ps to mid-swing). A and B first pass fixed delays of 13.6 ps and 10.7 ps, so that
* A -> INT rise (23.0 ps), B -> INT fall (20.1 ps) and B -> CKC rise (about 52 ps) are the transistor
* cell's at tt in the lane's load (doc/notes/lane-swap-ckbuf.md): the window sits where the transistor
* cell puts it, so the lane's data-to-clock offset chosen on the behavioural lane holds for transistors.
* The capacitors and sources below are modelling elements, not parts of the IP: not scaled.
.subckt phgen A B INT RSTB CKC CKR VDDA VSS
.param cs=1f la=0.272 lb=0.214
Cina A VSS 0.5f                        $ input gate loads
Cinb B VSS 0.5f
Bsa sa VSS V = 0.5*(1+tanh((v(A,VSS)-0.5*v(VDDA,VSS))/0.005))
Bsb sb VSS V = 0.5*(1+tanh((v(B,VSS)-0.5*v(VDDA,VSS))/0.005))
* fixed delays: a ramp of 1 V in 50 ps towards the input's state; the delayed input turns at la (lb) of
* the way: 13.6 ps for A, 10.7 ps for B
Cra ra VSS {cs}
Bra VSS ra I = 20u*tanh((v(sa)-v(ra))/0.01)
Rra ra VSS 1g
Bda da VSS V = 0.5*(1+tanh((v(ra) - v(sa)*{la} - (1-v(sa))*(1-{la}))/0.002))
Crb rb VSS {cs}
Brb VSS rb I = 20u*tanh((v(sb)-v(rb))/0.01)
Rrb rb VSS 1g
Bdb db VSS V = 0.5*(1+tanh((v(rb) - v(sb)*{lb} - (1-v(sb))*(1-{lb}))/0.002))
* INT = A and not B
Ci oi VSS {cs}
Bi VSS oi I = {cs}*v(VDDA,VSS)/18.75p*tanh((v(da)*(1-v(db))*v(VDDA,VSS)-v(oi))/0.01)
Ri oi VSS 1g
Bint inti VSS V = v(oi)
Rint inti INT 100                      $ output resistance of the gate
* RSTB = A or B
Cr rs VSS {cs}
Br VSS rs I = {cs}*v(VDDA,VSS)/18.75p*tanh(((1-(1-v(da))*(1-v(db)))*v(VDDA,VSS)-v(rs))/0.01)
Rr rs VSS 1g
Brst rsti VSS V = v(rs)
Rrst rsti RSTB 100
* guard: g ramps 1 V in 50 ps while B is high and INT is below 10 %, resets otherwise; CKC turns at 0.3 V
Bdn dn VSS V = v(db)*0.5*(1-tanh((v(oi)-0.1*v(VDDA,VSS))/0.005))
Cg g VSS {cs}
Bg VSS g I = 20u*v(dn)*0.5*(1+tanh((1.2-v(g))/0.02)) - 1m*v(g)*(1-v(dn))
Rg g VSS 1g
Cc oc VSS {cs}
Bc VSS oc I = {cs}*v(VDDA,VSS)/18.75p*tanh((0.5*(1+tanh((v(g)-0.3)/0.002))*v(VDDA,VSS)-v(oc))/0.01)
Rc oc VSS 1g
Bckc ckci VSS V = v(oc)
Rckc ckci CKC 100
* CKR = CKC buffered
Ck ok VSS {cs}
Bk VSS ok I = {cs}*v(VDDA,VSS)/18.75p*tanh((0.5*(1+tanh((v(oc)-0.5*v(VDDA,VSS))/0.005))*v(VDDA,VSS)-v(ok))/0.01)
Rk ok VSS 1g
Bckr ckri VSS V = v(ok)
Rckr ckri CKR 100
.ends phgen
