# Logic: a reset in the middle of training would have calibrated on live data

**Seen.** While writing the logic bench's case reset_mid (rst_n in the middle of EYE_SCAN, START left
high): FE_QUIET, once set, stayed set in CTRL (the registers are reset by PRESETn, not rst_n), so after the
reset rx_seq would leave BIAS_WAIT at once and raise CAL while the far end was sending PRBS7; the CAL switch
leaves 62 % of a live signal across the CTLE inputs (second review, S1), so the offsets would be
calibrated against data.

**Fix (rtl/rx_regs.sv).** FE_QUIET is one confirmation a calibration: the logic clears it once DATA_OK
rises. After any reset or a new START the sequencer waits in BIAS_WAIT for software to confirm again.
`python3 bench/logic.py --cases reset_mid`: the far end is made quiet and confirms again before CAL rises;
`cal_never_live` holds in every case (no decision with CAL high while the far end sent).
