* ladder, behavioural view: eight equal resistors from VRT to VRB, taps R1 (lowest) .. R7 (architecture, section 2)
* Tap Rj = VRB + j*(VRT-VRB)/8; comparator j reads (Rj, R(8-j)) and trips at (j-4)*LSB differential.
.subckt ladder VRT VRB R1 R2 R3 R4 R5 R6 R7 VSS
.param ru=2k cdec=1p
R0 VRB R1 {ru*rscale}   $ 8 x 2 kohm = 16 kohm, as rx_bias expects of each of the four ladders: 15 uA at LSB 60 mV
Ra R1 R2 {ru*rscale}
Rb R2 R3 {ru*rscale}
Rc R3 R4 {ru*rscale}
Rd R4 R5 {ru*rscale}
Re R5 R6 {ru*rscale}
Rf R6 R7 {ru*rscale}
Rg R7 VRT {ru*rscale}
C1 R1 VSS {cdec*cscale}  $ tap decoupling against comparator kickback, 1 pF as in the cell
C2 R2 VSS {cdec*cscale}
C3 R3 VSS {cdec*cscale}
C4 R4 VSS {cdec*cscale}
C5 R5 VSS {cdec*cscale}
C6 R6 VSS {cdec*cscale}
C7 R7 VSS {cdec*cscale}
.ends ladder
