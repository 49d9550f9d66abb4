* ckbuf, behavioural view (architecture, section 2; the contract of the lane brief)
* CKO follows CKI (same polarity) after a delay set by the code (T5..T0, binary, 0 fastest, 63 slowest),
* equal for rise and fall, with 15 ps 10-90 % edges. The delay is the transistor cell's at tt in the lane's
* load, fitted as 35.2 ps + 0.671 ps x code + 0.00334 ps x code^2 (35.2 / 60.1 / 90.8 ps at codes
* 0 / 32 / 63; doc/notes/lane-swap-ckbuf.md), so that the lane's data-to-clock offset chosen on the
* behavioural lane holds for the transistor lane. The contract's 15 ps + 0.6 ps x code was the first cut.
* (The ramp below sets 36.1 ps at code 0: this model's own output comes 0.9 ps early in the lane's load.)
* Made exactly: on each input mid-crossing a ramp r runs from one rail to the other in 100 ps; the output
* turns when r has run a fraction L = (delay - 9.375 ps)/100 ps of the way, then slews rail to rail in
* 18.75 ps (15 ps 10-90 %), whose mid-point comes 9.375 ps after it turns. VBCK is only read by the cell.
* The capacitors and sources below are modelling elements, not parts of the IP: not scaled.
.subckt ckbuf CKI CKO VBCK T5 T4 T3 T2 T1 T0 VDDA VSS
.param cs=1f
Cin CKI VSS 0.5f                       $ input gate load
Rbck VBCK VSS 1g
Bcode code VSS V = 32*u(v(T5,VSS)-0.5*v(VDDA,VSS)) + 16*u(v(T4,VSS)-0.5*v(VDDA,VSS))
+ + 8*u(v(T3,VSS)-0.5*v(VDDA,VSS)) + 4*u(v(T2,VSS)-0.5*v(VDDA,VSS)) + 2*u(v(T1,VSS)-0.5*v(VDDA,VSS))
+ + u(v(T0,VSS)-0.5*v(VDDA,VSS))
Bl lf VSS V = (36.1 + 0.671*v(code) + 0.00334*v(code)*v(code) - 9.375)/100
Bsi si VSS V = 0.5*(1+tanh((v(CKI,VSS)-0.5*v(VDDA,VSS))/0.005))
* ramp: 10 uA into 1 fF = 1 V in 100 ps towards the input's state
Cr r VSS {cs}
Br VSS r I = 10u*tanh((v(si)-v(r))/0.01)
Rr r VSS 1g
* threshold L after a rise, 1-L after a fall of the input
Bt ot VSS V = 0.5*(1+tanh((v(r) - v(si)*v(lf) - (1-v(si))*(1-v(lf)))/0.002))
* output slew: vdd in 18.75 ps
Co o VSS {cs}
Bo VSS o I = {cs}*v(VDDA,VSS)/18.75p*tanh((v(ot)*v(VDDA,VSS)-v(o))/0.01)
Ro o VSS 1g
Bout ckoi VSS V = v(o)
Rout ckoi CKO 100                      $ output resistance of the last inverter
.ends ckbuf
