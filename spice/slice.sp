* slice: one of the four time-interleaved slices of the badsinc lane (architecture, sections 1 and 2)
* integ on the CTLE outputs, a ladder and seven sacmp (a 3-bit flash), two ckbufs (A on PHk, B on PHk+1,
* one code) and phgen. Comparator j (1..7) reads the held pair (INP side first) against ladder taps
* (Rj, R(8-j)) and trips at (j-4)*LSB; Dj is its latched OUTP, read by the logic at CKR's fall.
* Ports: INP INN = CTLE outputs; PHA PHB = PHk, PHk+1; VCMH VRT VRB VBCK from rx_bias; G1 G0 gain;
* IOS4..IOS0 integrator offset trim; TRIM5..TRIM0 clock trim (both ckbufs); OSj_5..OSj_0 comparator j's
* offset trim; CAL; D1..D7 latched decisions; CKR retiming clock; supplies VDDA (analog), VDDCK (clock
* buffers and phgen), VSS.
* Wire loads (architecture, section 2): 0.5 fF on every net that joins cells inside the slice or leaves
* it to the logic; the nets that span the four slices get theirs in rx_afe.
.subckt slice INP INN PHA PHB VCMH VRT VRB VBCK G1 G0 IOS4 IOS3 IOS2 IOS1 IOS0
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ OS1_5 OS1_4 OS1_3 OS1_2 OS1_1 OS1_0 OS2_5 OS2_4 OS2_3 OS2_2 OS2_1 OS2_0
+ OS3_5 OS3_4 OS3_3 OS3_2 OS3_1 OS3_0 OS4_5 OS4_4 OS4_3 OS4_2 OS4_1 OS4_0
+ OS5_5 OS5_4 OS5_3 OS5_2 OS5_1 OS5_0 OS6_5 OS6_4 OS6_3 OS6_2 OS6_1 OS6_0
+ OS7_5 OS7_4 OS7_3 OS7_2 OS7_1 OS7_0
+ CAL D1 D2 D3 D4 D5 D6 D7 CKR VDDA VDDCK VSS
* clock path: two trimmed buffers on one code, then the phase decoder
Xcka PHA cka VBCK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDCK VSS ckbuf
Xckb PHB ckb VBCK TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VDDCK VSS ckbuf
Xph cka ckb int rstb ckc CKR VDDCK VSS phgen
* integrator: held pair hp (OUTP) hn (OUTN)
Xint INP INN hp hn int rstb G1 G0 IOS4 IOS3 IOS2 IOS1 IOS0 VCMH VDDA VSS integ
* reference ladder: taps t1..t7
Xlad VRT VRB t1 t2 t3 t4 t5 t6 t7 VSS ladder
* flash: comparator j on (tj, t(8-j))
Xc1 hp hn t1 t7 ckc CAL D1 on1 OS1_5 OS1_4 OS1_3 OS1_2 OS1_1 OS1_0 VDDA VSS sacmp
Xc2 hp hn t2 t6 ckc CAL D2 on2 OS2_5 OS2_4 OS2_3 OS2_2 OS2_1 OS2_0 VDDA VSS sacmp
Xc3 hp hn t3 t5 ckc CAL D3 on3 OS3_5 OS3_4 OS3_3 OS3_2 OS3_1 OS3_0 VDDA VSS sacmp
Xc4 hp hn t4 t4 ckc CAL D4 on4 OS4_5 OS4_4 OS4_3 OS4_2 OS4_1 OS4_0 VDDA VSS sacmp
Xc5 hp hn t5 t3 ckc CAL D5 on5 OS5_5 OS5_4 OS5_3 OS5_2 OS5_1 OS5_0 VDDA VSS sacmp
Xc6 hp hn t6 t2 ckc CAL D6 on6 OS6_5 OS6_4 OS6_3 OS6_2 OS6_1 OS6_0 VDDA VSS sacmp
Xc7 hp hn t7 t1 ckc CAL D7 on7 OS7_5 OS7_4 OS7_3 OS7_2 OS7_1 OS7_0 VDDA VSS sacmp
* wire loads of the nets that join cells of the slice (0.5 fF)
Cw_cka cka 0 {wl*0.5f}
Cw_ckb ckb 0 {wl*0.5f}
Cw_int int 0 {wl*0.5f}
Cw_rstb rstb 0 {wl*0.5f}
Cw_ckc ckc 0 {wl*0.5f}
Cw_CKR CKR 0 {wl*0.5f}
Cw_hp hp 0 {wl*0.5f}
Cw_hn hn 0 {wl*0.5f}
Cw_t1 t1 0 {wl*0.5f}
Cw_t2 t2 0 {wl*0.5f}
Cw_t3 t3 0 {wl*0.5f}
Cw_t4 t4 0 {wl*0.5f}
Cw_t5 t5 0 {wl*0.5f}
Cw_t6 t6 0 {wl*0.5f}
Cw_t7 t7 0 {wl*0.5f}
Cw_D1 D1 0 {wl*0.5f}
Cw_D2 D2 0 {wl*0.5f}
Cw_D3 D3 0 {wl*0.5f}
Cw_D4 D4 0 {wl*0.5f}
Cw_D5 D5 0 {wl*0.5f}
Cw_D6 D6 0 {wl*0.5f}
Cw_D7 D7 0 {wl*0.5f}
* the unused OUTN of each comparator: a local stub (0.15 fF)
Cw_on1 on1 0 {wl*0.15f}
Cw_on2 on2 0 {wl*0.15f}
Cw_on3 on3 0 {wl*0.15f}
Cw_on4 on4 0 {wl*0.15f}
Cw_on5 on5 0 {wl*0.15f}
Cw_on6 on6 0 {wl*0.15f}
Cw_on7 on7 0 {wl*0.15f}
* the slice's static controls, port to cell (0.5 fF)
Cw_IOS4 IOS4 0 {wl*0.5f}
Cw_IOS3 IOS3 0 {wl*0.5f}
Cw_IOS2 IOS2 0 {wl*0.5f}
Cw_IOS1 IOS1 0 {wl*0.5f}
Cw_IOS0 IOS0 0 {wl*0.5f}
Cw_TRIM5 TRIM5 0 {wl*0.5f}
Cw_TRIM4 TRIM4 0 {wl*0.5f}
Cw_TRIM3 TRIM3 0 {wl*0.5f}
Cw_TRIM2 TRIM2 0 {wl*0.5f}
Cw_TRIM1 TRIM1 0 {wl*0.5f}
Cw_TRIM0 TRIM0 0 {wl*0.5f}
Cw_OS1_5 OS1_5 0 {wl*0.5f}
Cw_OS1_4 OS1_4 0 {wl*0.5f}
Cw_OS1_3 OS1_3 0 {wl*0.5f}
Cw_OS1_2 OS1_2 0 {wl*0.5f}
Cw_OS1_1 OS1_1 0 {wl*0.5f}
Cw_OS1_0 OS1_0 0 {wl*0.5f}
Cw_OS2_5 OS2_5 0 {wl*0.5f}
Cw_OS2_4 OS2_4 0 {wl*0.5f}
Cw_OS2_3 OS2_3 0 {wl*0.5f}
Cw_OS2_2 OS2_2 0 {wl*0.5f}
Cw_OS2_1 OS2_1 0 {wl*0.5f}
Cw_OS2_0 OS2_0 0 {wl*0.5f}
Cw_OS3_5 OS3_5 0 {wl*0.5f}
Cw_OS3_4 OS3_4 0 {wl*0.5f}
Cw_OS3_3 OS3_3 0 {wl*0.5f}
Cw_OS3_2 OS3_2 0 {wl*0.5f}
Cw_OS3_1 OS3_1 0 {wl*0.5f}
Cw_OS3_0 OS3_0 0 {wl*0.5f}
Cw_OS4_5 OS4_5 0 {wl*0.5f}
Cw_OS4_4 OS4_4 0 {wl*0.5f}
Cw_OS4_3 OS4_3 0 {wl*0.5f}
Cw_OS4_2 OS4_2 0 {wl*0.5f}
Cw_OS4_1 OS4_1 0 {wl*0.5f}
Cw_OS4_0 OS4_0 0 {wl*0.5f}
Cw_OS5_5 OS5_5 0 {wl*0.5f}
Cw_OS5_4 OS5_4 0 {wl*0.5f}
Cw_OS5_3 OS5_3 0 {wl*0.5f}
Cw_OS5_2 OS5_2 0 {wl*0.5f}
Cw_OS5_1 OS5_1 0 {wl*0.5f}
Cw_OS5_0 OS5_0 0 {wl*0.5f}
Cw_OS6_5 OS6_5 0 {wl*0.5f}
Cw_OS6_4 OS6_4 0 {wl*0.5f}
Cw_OS6_3 OS6_3 0 {wl*0.5f}
Cw_OS6_2 OS6_2 0 {wl*0.5f}
Cw_OS6_1 OS6_1 0 {wl*0.5f}
Cw_OS6_0 OS6_0 0 {wl*0.5f}
Cw_OS7_5 OS7_5 0 {wl*0.5f}
Cw_OS7_4 OS7_4 0 {wl*0.5f}
Cw_OS7_3 OS7_3 0 {wl*0.5f}
Cw_OS7_2 OS7_2 0 {wl*0.5f}
Cw_OS7_1 OS7_1 0 {wl*0.5f}
Cw_OS7_0 OS7_0 0 {wl*0.5f}
.ends slice
