# ctle: 8 GHz peaking 6.0 dB with slow transistors and fast passives (listed, not mended here)

**Seen.** The crossed corners (note "crossed corners"), run by hand on 2026-12-20 with the committed ctle
(SHA-1 d43da5386d): at EQ 3 the ctle block bench gives `peaking_db = 6.049` at xss_fast_rc (ss
transistors, 100 C, 0.665 V, rscale = cscale = 0.85) and 6.176 at xss_cold_fast_rc (the same at 0 C),
against the architecture's >= 8 dB (section 2) and 9.129 at the locked ss. The peak over DC falls from
9.28 to 6.91 dB. The same runs give the long-run step `step.compression_db = -1.051` and
`lin.max_dev_mv = 32.45` (ss: -0.572 and 16.57; no budget in section 2, the 1 dB contract is the
integrator's). Every other crossing meets 8 dB (8.136 at xff_hot_lowv, the least).

    SIGNOFF_CORNER=xss_fast_rc SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=100 SIGNOFF_RSCALE=0.85 \
    SIGNOFF_CSCALE=0.85 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/ctle.py

**Cause (split by hand, same command with one scale moved).** The resistors' spread, not the
capacitors': ss, 100 C, 0.665 V with rscale 0.85 and cscale 1.15 gives `peaking_db = 6.876`,
`step.compression_db = -1.050`, `lin.max_dev_mv = 32.45`; with rscale 1.15 and cscale 0.85 it gives
8.393, -0.572 and 16.57 (corner names dg_ss_hot_r085_c115 and dg_ss_hot_r115_c085, run folders
build/bench/ctle/dg_*). The degeneration Rs (1220 ohm x rscale) sets the peak over DC through gm x Rs,
and slow transistors at 100 C bring a low gm; with Rs at 0.85 that product is smallest. The load
resistors shrink with it, so rx_bias's replica servo raises the tail current to keep the output CM on VCMT
(VBN 0.440 V against 0.393 V at ss, rx_bias bench), which is where the linearity goes.

**Why listed.** The ctle is being changed by another helper, so it is not edited here. rx_bias is not the
cause: its servo holds the output CM within 3.2 mV of VCMT there as it is built to. The lane's eye at
this crossing has not been run (the model bench runs three ngspice decks at once, above this task's two).
