* ladder: the flash's reference ladder (architecture, section 2; contract levels)
* Eight equal resistors from VRB to VRT; tap Rj = VRB + j*(VRT-VRB)/8, so comparator j (REFP, REFN) = (Rj, R8-j)
* trips at (j-4)*LSB with VRT-VRB = 4*LSB. 16 kohm in all: rx_bias drives four ladders in parallel.
* Each tap is decoupled to VSS: a comparator's evaluation pulls about 0.2 fC from each reference input
* (sacmp bench, kick charge), so 1 pF keeps one comparator's kick on a tap near 0.2 mV; the charge returns
* during precharge, so the taps keep their DC value. All nets are ports: no inner wire load.
.subckt ladder VRT VRB R1 R2 R3 R4 R5 R6 R7 VSS
.param rseg=2k ctap=1p
Rl0 VRB R1 {rseg*rscale}    $ 2 kohm segments: 16 kohm, 15 uA and 3.6 uW at LSB 60 mV (VRT-VRB = 240 mV)
Rl1 R1 R2 {rseg*rscale}
Rl2 R2 R3 {rseg*rscale}
Rl3 R3 R4 {rseg*rscale}
Rl4 R4 R5 {rseg*rscale}
Rl5 R5 R6 {rseg*rscale}
Rl6 R6 R7 {rseg*rscale}
Rl7 R7 VRT {rseg*rscale}
Ct1 R1 VSS {ctap*cscale}    $ tap decoupling: 0.2 fC / 1 pF = 0.2 mV a comparator's kick
Ct2 R2 VSS {ctap*cscale}
Ct3 R3 VSS {ctap*cscale}
Ct4 R4 VSS {ctap*cscale}
Ct5 R5 VSS {ctap*cscale}
Ct6 R6 VSS {ctap*cscale}
Ct7 R7 VSS {ctap*cscale}
.ends ladder
