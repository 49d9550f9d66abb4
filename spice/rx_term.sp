* rx_term: the receiver's 100 ohm differential termination, centred on VCMT (architecture, section 2).
* The pads are AC-coupled on the board, so no DC flows through the termination; VCMT (0.50 V, from rx_bias)
* sets the pad and CTLE input common mode. The 10 fF pad-to-termination wire of each pad is added by the
* level above; this cell has no inner net (every node is a port), so it carries no wire load of its own.
.subckt rx_term INP INN VCMT VSS
RTP INP VCMT {50*rscale}      $ half of the 100 ohm differential match to the 50 ohm/side line
RTN INN VCMT {50*rscale}      $ other half; together 25 ohm common-mode to the decoupled VCMT
CPP INP VSS {150f*cscale}     $ pad + ESD capacitance of the positive pad (specification, test conditions)
CPN INN VSS {150f*cscale}     $ pad + ESD capacitance of the negative pad
.ends rx_term
