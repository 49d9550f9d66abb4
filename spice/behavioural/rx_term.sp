* rx_term, behavioural view: the same passive network as the cell (architecture, section 2)
.subckt rx_term INP INN VCMT VSS
R1 INP VCMT {50*rscale}   $ 50 ohm per side: 100 ohm differential match to the channel
R2 INN VCMT {50*rscale}
C1 INP VSS {150f*cscale}  $ pad + ESD, 150 fF per side (architecture, section 2)
C2 INN VSS {150f*cscale}
.ends rx_term
