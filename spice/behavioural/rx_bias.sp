* rx_bias, behavioural view: ideal bias levels (architecture, section 2; the contract of the lane brief)
* IREF sinks into a diode-like resistor; VCMT 0.50 V, VBN, VCMH 0.45 V, ladder ends VCMH +- 2 LSB with
* LSB = 40/50/60/70 mV for LS1 LS0 = 00/01/10/11, and VBCK from 10 uA into an nmos_lvt nfin=2 diode, as the
* transistor cell makes it (so a transistor ckbuf sees its true bias at every corner). CAL high collapses
* both ladder ends onto VCMH (LSB 0), VCMH itself unmoved, as the transistor cell does (design review, V4).
.subckt rx_bias IREF VDDA VSS VCMT VBN VCMH VRT VRB VBCK LS1 LS0 CAL
.param vbn_nom=0.388
Riref IREF VSS 13.3k                 $ IREF input: 0.31 V at 23.4 uA, as the cell's input diode at tt
Ecmt VCMT VSS VDDA VSS {0.50/0.7}    $ VCMT 0.50 V at 0.7 V (tracks the supply)
Ebn VBN VSS VDDA VSS {vbn_nom/0.7}   $ CTLE tail gate bias: the cell's servo puts it at 0.388 V at tt
Ecmh VCMH VSS VDDA VSS {0.45/0.7}    $ held-CM target and ladder centre
* LSB from the code: 40 mV + 10 mV per step; 0 while CAL is high
Brt VRT VSS V = v(VCMH,VSS) + 2*(1-u(v(CAL,VSS)-v(VDDA,VSS)/2))*(0.040 + 0.020*u(v(LS1,VSS)-v(VDDA,VSS)/2) + 0.010*u(v(LS0,VSS)-v(VDDA,VSS)/2))
Brb VRB VSS V = v(VCMH,VSS) - 2*(1-u(v(CAL,VSS)-v(VDDA,VSS)/2))*(0.040 + 0.020*u(v(LS1,VSS)-v(VDDA,VSS)/2) + 0.010*u(v(LS0,VSS)-v(VDDA,VSS)/2))
Ick VDDA VBCK 10u                     $ 10 uA mirrored from IREF (contract: VBCK is this diode's voltage)
N1 VBCK VBCK VSS VSS nmos_lvt l=20n nfin=2   $ the diode ckbuf mirrors from
.ends rx_bias
