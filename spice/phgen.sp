* phgen: phase decoder of one slice (architecture, sections 1 and 2; design review R4)
* A = the slice's trimmed PHk, B = its trimmed PHk+1 (both 4 GHz, 50 % duty, B one UI after A).
*   INT  = A and not B    high during UI [k, k+1): the integrator's tail is on
*   RSTB = A or B         low during UI [k+3, k+4), when A and B are both low: integrator reset
*   CKC  = B and g1       g1 rises once INT has completed its fall (a skewed inverter on the INT net
*                         itself, not on B, R4); g1, the NAND and the CKC driver make the guard (>= 15 ps
*                         at ff). CKC falls when B falls (k+3). High = the comparators evaluate.
*   CKR  = CKC buffered   same polarity: the slice's retiming clock to the logic
* A and B each see one input inverter of the same size, so the two ckbufs see the same load. The window
* edges: A rise -> INT rise through Ab (NMOS fall) and the NOR's PMOS pair; B rise -> INT fall through Bb
* (NMOS fall), Bt (PMOS rise) and the NOR's NMOS. Each path is thus set by one NMOS fall and one PMOS rise,
* so the width tracks over corners and wire loads; NBtp, NIn1, NIn2 and the PMOS pair were sized together
* for equal paths (a sweep with ideal inputs at tt, ss with wl 1 and 2, ff: within 0.7 ps of 62.5 ps).
* Supply VDDA is the slice's VDDCK. Loads in the bench: INT 1.0 fF + 0.5 fF wire, RSTB 1.5 + 0.5 fF,
* CKC 7 sacmp CK pins + 0.5 fF, CKR 2 + 0.5 fF. Every inner net carries 0.15 fF of wire.
* CK-pin contract with sacmp: one pin draws 1.78 fF at tt (sacmp's header and bench/blocks/sacmp.py: ck_cap_ff,
* 1.762 on the steered trim; the contract was 1.65 before it), so CKC carries 7 x 1.78 + 0.5 = 13.0 fF; with
* seven transistor cells (bench/blocks/phgen.py --sacmp) the guard is 28.9 ps at ff and 45.4 at ss.
.subckt phgen A B INT RSTB CKC CKR VDDA VSS

* --- input inverters: one equal gate on A and on B --------------------------------------------------------
NAn Ab A VSS VSS nmos_lvt l=20n nfin=2        $ fast fall of Ab starts INT's rise; equal to NBn
NAp Ab A VDDA VDDA pmos_lvt l=20n nfin=2      $ balanced pull-up (similar N and P drive per fin in this kit)
NBn Bb B VSS VSS nmos_lvt l=20n nfin=2        $ equal to NAn: the two ckbufs see the same load
NBp Bb B VDDA VDDA pmos_lvt l=20n nfin=2      $ equal to NAp
NBtn Bt Bb VSS VSS nmos_lvt l=20n nfin=2      $ B true again, for the NOR and the CKC gate
NBtp Bt Bb VDDA VDDA pmos_lvt l=20n nfin=2    $ its rise is the PMOS edge of the B path

* --- INT = NOR(Ab, Bt) -----------------------------------------------------------------------------------
NIn1 INT Ab VSS VSS nmos_lvt l=20n nfin=4     $ holds INT low while A is low; 4 fins load Ab as Bt loads Bb
NIn2 INT Bt VSS VSS nmos_lvt l=20n nfin=6     $ ends the window: strong, so B -> INT is set by Bt's rise
NIp1 ip Bt VDDA VDDA pmos_lvt l=20n nfin=4    $ series PMOS pair, Bt (steady low at A's rise) at the rail
NIp2 INT Ab ip VDDA pmos_lvt l=20n nfin=4     $ Ab next to the output: starts the window

* --- RSTB = NAND(Ab, Bb) = A or B -------------------------------------------------------------------------
NRn1 RSTB Ab rn VSS nmos_lvt l=20n nfin=2     $ two-stack pull-down: low only when A and B are both low
NRn2 rn Bb VSS VSS nmos_lvt l=20n nfin=2      $ (2 fins each: RSTB falls ~25 ps after B at tt)
NRp1 RSTB Ab VDDA VDDA pmos_lvt l=20n nfin=1  $ either input high (A or B high) pulls RSTB up
NRp2 RSTB Bb VDDA VDDA pmos_lvt l=20n nfin=1

* --- guard: g1 = INT fallen ---------------------------------------------------------------------------
Ng1n g1 INT VSS VSS nmos_lvt l=20n nfin=2     $ skewed inverter: strong NMOS, weak high-Vt PMOS, so g1 rises
Ng1p g1 INT VDDA VDDA pmos_rvt l=20n nfin=1   $ only once INT is near VSS (its completed fall, R4)

* --- CKC = B and g1 ---------------------------------------------------------------------------------------
NCn1 cb g1 cn VSS nmos_lvt l=20n nfin=2       $ NAND(g1, Bt): g1 last to rise, so it sits at the output
NCn2 cn Bt VSS VSS nmos_lvt l=20n nfin=2
NCp1 cb g1 VDDA VDDA pmos_lvt l=20n nfin=2    $ Bt falling (B falls) pulls cb up: CKC falls
NCp2 cb Bt VDDA VDDA pmos_lvt l=20n nfin=2
NCKn CKC cb VSS VSS nmos_lvt l=20n nfin=12    $ CKC driver: 13.0 fF of comparator clock pins and wire (the contract),
NCKp CKC cb VDDA VDDA pmos_lvt l=20n nfin=16  $ ~24 ps 10-90 % at tt (bench: ckc_rise_ps; 6/8 fins gave 37 ps on this load)

* --- CKR = CKC buffered ------------------------------------------------------------------------------------
NKbn kb CKC VSS VSS nmos_lvt l=20n nfin=1
NKbp kb CKC VDDA VDDA pmos_lvt l=20n nfin=1
NKn CKR kb VSS VSS nmos_lvt l=20n nfin=2      $ 2.5 fF to the logic
NKp CKR kb VDDA VDDA pmos_lvt l=20n nfin=2

* --- wire loads of the inner nets (architecture, section 2) -----------------------------------------------
Cw_Ab Ab 0 {wl*0.15f}
Cw_Bb Bb 0 {wl*0.15f}
Cw_Bt Bt 0 {wl*0.15f}
Cw_ip ip 0 {wl*0.15f}
Cw_rn rn 0 {wl*0.15f}
Cw_g1 g1 0 {wl*0.15f}
Cw_cb cb 0 {wl*0.15f}
Cw_cn cn 0 {wl*0.15f}
Cw_kb kb 0 {wl*0.15f}
.ends phgen
