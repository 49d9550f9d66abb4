# Flow: the slice's code count does not fit one CKR period at the slow corner

**Seen.** First run of the logic's flow (`tclsh flow/flow.tcl`, ASAP7 platform, slow corner SS NLDM, ideal
clocks at floorplan): every slice misses setup on the path `u_desK/dq[*]` (CKRk's fall) -> the count of
comparators high -> `u_desK/sr_code`, `u_desK/hold_code` (the next CKRk fall). Slack -314 ps (slices 0, 2,
3) and -296 ps (slice 1) against a 250 ps period: clock to output 112 ps, the seven-input count (full and
half adders, about 360 ps), setup 20 ps; floorplan report, path groups ckr0..ckr3.

**Cause.** `rx_deser` counts the seven decisions (bubble-tolerant code 0..7) in the same CKRk cycle as it
captures them, at 4 GHz; a seven-input population count is some eight cells deep at SS and cannot close in
one 250 ps cycle, whatever the repair does.

**Fix (proposed, rtl/ is not the flow's to edit).** Hold only the raw decisions in the CKRk domain (they are
already held, `hold_raw`) and count them on the clk_w side, where the read has the multicycle window of the
holding registers (>= 1072 ps, logic README) or a pipeline cycle of its own at 500 MHz; or split the count
into two CKRk stages (the same latency in every slice keeps the word's order). Until then the flow's setup
slack at the slow corner stays negative for this reason.

**Fixed (rtl/rx_deser.sv, rtl/rx_logic.sv).** The CKRk side now captures and holds raw decisions only
(`dq`, `sr_raw`, `hold_raw`); the count of comparators high is made on clk_w's read of the holding
registers into `codes0`, inside the read's multicycle window (>= 1072 ps in the bench), alike for every
slice, so the word's latency is unchanged. Case ckr_cone of the logic bench walks the flattened Yosys
netlist and fails any register clocked by a CKRk that depends through logic on more than one decision.
`python3 bench/logic.py` (every case) on a scratch copy of the repository with rtl/ from the last commit:
ckr_cone fails, `u_des1/hold_code[21]` depending on 7 decisions (645 CKR registers); on the repaired RTL
it passes, one decision at most over 465 CKR registers. The flow's slack for this path is the flow's to
show.
