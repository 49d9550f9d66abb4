# badsinc lane: review table

Each finding of the design review of the lane architecture (first round: R1-R10 on the plan; second round:
V1-V4 on the landed lane and P1-P5 on the plan for the rest; third round: F1-F3 from running the landed logic
and its flow, P6-P10 on the calibration, the held common mode, the model's offset and the cost), and each case of the second review of the plan
filed as the issue "Cases from a second review of the plan" (S1-S4), with the test or run that covers it and
its state. States: **done** (the fix is built and the named run shows it), **built, not met** (the fix is
built and the named run shows it short of its target; the pending list, `signoff/pending`, says by how
much), **built, not yet shown** (the fix is in the circuit, bench or logic; the run that shows it is a later
part), **not built yet** (the part it lives in does not exist; the rule stands in the pending list under
that part's key).

Runs are named by the command that made them. Run CI-549ca3e is `bash .ci/run` (the sign-off, `signoff run
signoff/lane.toml`) on a clean clone of commit 549ca3e, 2026-12-19. "Hand run" is the named command run on
this tree on 2026-12-20 with other runs sharing the machine; the lane's hand runs are `python3 bench/lane.py
--corner C --tag lead_` (the model at the corner, then four decks). The logic bench's cases are named as in
`bench/logic.py` (`python3 bench/logic.py --cases NAME` runs one). Run CI-f2f324f (`bash .ci/run` on a clean clone of commit f2f324f, 2026-12-20, `SIGNOFF OPEN`, 2939 s) is the latest: every failing item was on the pending list. Run CI-1dbff4a (`bash .ci/run` on a clean clone of commit 1dbff4a, 2026-12-20) failed on one item not in the pending list (model_eye_width at ff, after the integrator's local drivers; `SIGNOFF FAIL`, 2925 s). Run CI-daec494 (`bash .ci/run` on a clean
clone of commit daec494, 2026-12-20, `SIGNOFF OPEN`) gave the lane's, the model's, the flash bench's and the
ladder bench's figures quoted here from hand runs again to the digit (the flash bench at ss with wl 2 and
the block benches are not sign-off runs, so those stand as hand runs), and the logic bench 0 failures in
203 checks.

| id | failing case (short) | fix in this project | test or run that covers it | state |
|---|---|---|---|---|
| R1 | board caps charged at the operating point; pads off CM | TX at zero differential through the operating point and a lead-in >= 1 ns; IREF 25 uA from t = 0 (bench/tx.py, bench/lane.py) | lane bench: `pad_mean_diff_mv` <= 5 and `pad_cm_err_mv` <= 10 on every deck, else the deck fails | done: hand run tt, pad_mean_diff_mv 2.91, pad_cm_err_mv 0.065; ss 3.20 / 0.052 |
| R2 | stuck-at-zero lane passes a self-synchronising checker | the lane bench seeds its checker only from a non-zero state, counts against the transmitted pattern at the measured latency and fails a deck that never locks; rtl/prbs7_chk seeds only from a non-zero state, locks after 32 clean bits, relocks after > 4 errors in a sliding 32 | lane bench (every deck); logic bench cases `r2_stuck` (all-zero and all-one streams never lock) and `relock` | done: lane hand runs tt and ss, every deck locked, pattern errors counted; logic bench (`python3 bench/logic.py`) 0 failures in 203 checks |
| R3 | model aperture timed from INT, lane from the PH pins; skews | clock skews 0, +1, 0, -1 ps; the model measures PH0's source edge to INT through the slice's clock path at every trim code and refers its aperture to the PH pin | model bench (`ph_to_int_code0/32/63_ps`); lane `model_gap_pct` | done: the model's PH-to-INT at code 32, 77.4 ps at tt (hand run `python3 bench/model.py --corner tt`) against the lane's 77.5 (run CI-549ca3e); lane hand runs model_gap_pct 1.82 % tt, 2.18 % ss |
| R4 | INT fall and CKC rise unordered: next bit integrated | phgen makes CKC from INT's completed fall plus a guard | trim bench (`tail_off_to_ckc_ps`: the integrator's tail line INTI falling to CKC rising, codes 0 and 63, the slice's own comparators); lane `int_to_ckc_ps` (slice 0) | done: run CI-f2f324f trim bench 23.8 ps tt, 30.9 ps ss, 19.9 ps ff, 36.7 ps ss wl 2, 22.6 ps ff wl 2 (>= 15); the lane's int_to_ckc_ps (INT's fall to CKC) 34.9 / 45.1 / 29.0 ps |
| R5 | one 127-bit run shows slice 0 a quarter of the pattern | four decks, victim advanced 0..3 UI, >= 127 checked bits each | lane: `bits_checked` >= 508, `slice0_samples`, `eye_positions` | done: hand runs tt and ss, bits_checked 564, slice0_samples 141, eye_positions 127 |
| R6 | hand-over of four CKR domains to one word clock | clk_w = CKW / 8 from the untrimmed CKW; each slice loads a holding register on its own CKRk / 8; clk_w reads it as a multicycle crossing; trims move one code a cycle; time-outs on PCLK | logic bench cases `s2_order` (trims 0, 32, 63; read >= 1072 ps after the last load, >= 684 ps before the next), `r6_trims_one_code_a_cycle`, `to_clkstop`, `to_noclk`; flow slack | done in the logic (logic bench, 0 failures); the flow times the crossing (bench `flow`: the read as a multicycle path against the bench's window, note "Flow: hold repair ran out of buffers on the holding registers' read"), its rows not met yet (F1) |
| R7 | starved ckbuf too slow at ss; steps fold | starving current mirrored from IREF (VBCK); two stages; unit cells >= 1 fF with own switches | trim bench at tt, ss and ff, wl 1 and 2 (rows trim_range, trim_step, trim_monotonic, trim_range_2x, trim_step_2x); ckbuf block bench | done: run CI-f2f324f step <= 1.30 ps at ss (wl 1 and 2), range 47.2 / 53.6 ps at ff (wl 1 / 2), every step >= 0.39 ps at every corner; the planted fault th1 <-> T2 (P5) caught in the sign-off |
| R8 | comparator trim cannot cancel CTLE + integrator + own offset | CAL switch across the CTLE inputs; integrator 5-bit IOS trim; comparator pairs for sigma <= 20 mV; unit-cell comparator trim; rx_bias collapses the ladders in CAL (V4) | ctle, integ and sacmp block benches; the offset bench (200 seeds) | built, not met: run CI-f2f324f offset bench, worst after trim 42.75-45.25 mV at tt, ss, ff (53.25 at ss wl 2) against 12 mV, three attempts recorded (pending: offset_trimmed; notes "offset: what is left after the trim", "sacmp: a sign-and-magnitude trim", "offset: why the code found in CAL misses at the outer flash positions"); the slice residue (CTLE + integrator + comparators, bench/residue.py) built and run by hand at tt on seeds 1-4: worst 95.8 mV, 4.7 mV at comparator 4, the held CM moving with the CM detector's mismatch (pending: offset_residue) |
| R9 | long runs saturate the integrator | gains set so a long run lands near +-3.5 LSB; integrator linear to +-240 mV | integ block bench; lane code histogram; model_gap_pct | built; run CI-f2f324f lane: codes 0 and 7 take 13 % of decisions at tt (76 of 564), 64 % at ss, 0 at ff; the integrator's gain at G = 10 0.817 / 0.599 / 0.666 (model's block run), so a long run of 250 mV lands near 2.5 LSB of 60 mV at ss (pending, budget_integ_long_run) |
| R10 | 16-decision majority search too slow for CI | one decision a step in the offset bench; rtl/offset_cal keeps each bit by the majority of 16 | logic bench case `r10_vote` (every kept bit equals the majority of its 16 decisions); offset bench; CI wall time | done in the logic (logic bench, 0 failures in 203 checks) and in the offset bench (one decision a step, 547-595 CPU-s a run in run CI-f2f324f) |
| V1 | lane too costly for CI | the integrator's trim units grouped (as ckbuf groups its units); KLU with a source-stepped operating point, reltol 2e-3; the clocks and transmitters as breakpoint-free B sources with a 2.5 ps step; each checked against the 1 ps run by bench/lane_compare.py | lane `cpu_s_per_bit`, side by side with commit c4a6178; docs/notes/lane-cost.md | done: 3.92 against 13.49 CPU-s a bit at tt, four decks of each tree started together (0.29 of the old cost); held values within 1.23 mV of this tree's 1 ps run on decks 0 and 1, 4 of 282 decisions one code apart at comparator ties (docs/notes/lane-cost.md); in run CI-f2f324f every corner's lane at once 4.0-4.6 CPU-s a bit |
| V2 | data-to-clock offset chosen at tt; ss eye 26 mV | the board's timing PHASE_PS fixed for every corner; each slice's trim code from the model at the corner, by the eye scan's rule (middle of the widest span of codes open in flash codes); the lane prints the codes | lane `trim_code_s0..3`, rows eye_height and eye_height_2x | done: run CI-f2f324f codes 19 18 18 19 (tt), 49 48 49 49 (ss), 24 23 22 23 (ff), 42 41 43 43 (ss wl 2); eye 135.8 / 89.0 / 71.4 mV, and 91.0 mV at ss wl 2 (rows eye_height and eye_height_2x met) |
| V3 | flash's outer thresholds 35 mV inside their places | sacmp's kick-compensation capacitors behind 30 kohm (the held CM stays flat through the decision); one CK-pin contract (1.65 fF) in both headers; phgen's CKC driver 12 + 16 fins | bench flash (bench/flash.py), project row flash_thresholds; docs/notes/flash-cm-kick.md | built, not met: run CI-f2f324f 6.02 mV tt, 56.08 mV ss, 72.70 mV ff against 15, three attempts recorded (5.99 / 25.32 / 31.26 mV in run CI-1dbff4a, before the integrator's later window start spread the held CM); the CM detector's balance moves with VTB (pending: flash_thresholds; note "flash: the held CM at the decision still moves with the corner") |
| V4 | CAL ties short symmetric taps of a biased ladder: -72/-21/-6 mV | rx_bias's CAL input: use switches open the string from the ladders, a matching resistor with VCMH at its middle carries the string current, collapse switches hang VRT and VRB on VCMH | bench ladder (bench/blocks/ladder.py --cal-only), rows cal_residual, cal_vcmh_shift, cal_m_shift, cal_settle | done: residual <= 0.0017 mV at every LS code at tt, ss, ff (hand runs `python3 bench/blocks/ladder.py --corner C`) |
| P1 | offset bench as first written ~27 CPU-h | the row's figure on a lean bench: one comparator a seed, many seeds a deck, one decision a step | offset bench CPU (`offset.cpu_s`); CI wall time | built: run CI-f2f324f offset bench 547-595 CPU-s a run (200 seeds in 16 decks), at the 10 CPU-minutes rather than under (pending: budget_offset_cpu); the slice residue built (bench/residue.py, ~490 CPU-s a seed at tt, outside CI), run on 4 of its 20 seeds at tt only (pending: offset_residue) |
| P2 | training from a closed eye: the self-synchronising checker never locks | eye_scan: a coarse common sweep of all four trims until lock, a scoring pass that centres the trims on the longest run of locking coarse codes, then the checker's generator runs free while each slice is swept alone; a code without a valid reference counts as closed; no word collected before lock | logic bench cases `p2_closed` (code 32 closed on every slice) and `p2_start` | done in the logic (logic bench, 0 failures) |
| P3 | eye map with each slice at its own code; ~12 CPU-h | one deck a scanned code at slice 0, reference from the transmitted bit; five codes a corner in CI | eyemap bench CPU | built: bench `eyemap` (bench/eyemap.py) at tt, ss and ff: the model's centre and its edge codes (four where the open span reaches an end of the trim span), one deck a code, 132 slice-0 cycles over all 127 positions, the reference the transmitted bit at the latency measured on the centre code's deck (equal to the model's at every corner), slices 1-3 as their loads (within 1.33 mV of the whole lane at tt, note "eyemap: slices 1-3 as loads"), replayed into rtl/eye_scan; run CI-0239df1: misses 1 / 3 / 1 at tt / ss / ff (as the hand runs), 1746-1850 CPU-s a corner against 15 CPU-minutes (pending: budget_eyemap_cpu); the whole 64-code map not run (pending: eyemap_full_map) |
| P4 | collapsing the ladder by a short lifts VCMH; taps settle slowly after CAL | the collapse keeps VCMH (V4); rx_seq waits SETTLE clk_w cycles (register, default 256 = 512 ns) after each CAL edge; the offset bench reads trips after CAL is released | ladder bench: cal_vcmh_shift_mv, cal_m_shift_max_mv, cal_settle_ns; logic bench cases `s1_v4`, `v4_default_wait` | done in the bias, the logic and the offset bench: VCMH shift <= 0.33 mV, M <= 0.18 mV, settling 145.4 / 186.2 / 109.1 ns within the 512 ns wait (run CI-f2f324f); the offset bench reads every trimmed trip after CAL is released |
| P5 | planted ckbuf fault "swap two thermometer lines" changes nothing | exchange th1 with the binary group T2 | the fault fails trim_monotonic | built: `[[fault]]` ckbuf_swap_th1_t2 (bench/faults/ckbuf_swap_th1_t2.patch) on the trim bench's row trim_monotonic; by hand on a scratch copy step_min_ps -4.42 ps at tt, -5.09 at ss (code 8); caught in run CI-f2f324f (the sign-off's faults group: 1 of 2 caught; the other, the offset bench's, cannot be caught while offset_trimmed fails without it) |
| S1 | offset calibration runs on live data: the CAL switch cannot short a terminated line | measured: `cal_leak_pct` = 61.9 at tt; rx_seq starts OFFSET_CAL only after the register bit FE_QUIET confirms the far end is at zero differential, clears it once DATA_OK rises (one confirmation a calibration), and raises DATA_OK when data may start | `python3 bench/blocks/ctle.py --corner tt` (the leak); logic bench case `s1_v4`, and `cal_never_live` checked in every case | done in the logic (logic bench, 0 failures); the datasheet's statement comes with the datasheet (rtl/README.md has the bring-up steps) |
| S2 | one reset released into four CKR domains scrambles the word | rx_logic releases the reset on CKR0's fall and passes it CKR0 -> CKR3 -> CKR2 -> CKR1, the dividers preset 0, 2, 1, 0 | logic bench case `s2_order` (reset released in each of the four UIs, trims 0, 32, 63) | done in the logic (logic bench, 0 failures) |
| S3 | least of four decks' eye heights overstates the eye | the lane pools slice 0's held values of all four decks; the model's comparison uses the same pooled samples | lane `eye_height_mv`, `eye_height_deck_min_mv`, row eye_positions; `model_gap_pct` over the same samples | done: hand run tt pooled 114.4 mV against least deck 126.6 mV; model over the same samples 112.3 mV |
| S4 | eye scan judges a trim code on 8 samples, some from another code | eye_scan discards the words in flight (4) after each trim step, then collects 16 words (128 samples) | logic bench case `s4_sweep` (every collected decision was taken at its trim code; 3 discarded words is the minimum) | done in the logic (logic bench, 0 failures) |
| F1 | the flow's first cut misses setup by 1575 ps at the slow corner: the seven-input count in one CKR period, the release hop from CKR1 into CKW, the checker's 32-long window chain | the count on clk_w's read of the raw holding registers; the window verdict registered and counted as a tree; the DFE's sign sums pipelined as a tree; the holding load decoded early into eight enable copies; then, for the clock trees the flow builds, every CKR flop a plain falling-edge flop and the reset's release taken from CKW into each CKR domain by one hop (no hop between two CKR domains; notes "Flow: the clock trees of the CKR domains after CTS", "Flow: the release from CKW into each CKR domain"), the platform's x4 plain flops kept out and clk_w's root inverter sized up (note "Flow: clk_w's root inverter") | logic bench cases `ckr_cone`, `chk_tree`, `s2_order` (`release_hop_min_ps`, read window), `relock`; the flow's rows (bench `flow`) | built: the logic bench's cases pass (`python3 bench/logic.py`, 0 failures in 251 checks, 2026-12-21; each new case failed on the RTL before its repair, notes "Flow: ..." and "logic: the clock phases of the lane"); the flow by hand on the same logic (2026-12-21, note "Flow: the release from CKW into each CKR domain"): setup +9.9 ps at the slow corner, hold +7.2 ps at the fast, 0 DRC violations; in the sign-off: the run named in the README |
| F2 | an Icarus reset test sees `word` unknown in reset and after its release | every register behind an output has a reset value | logic bench case `reset` (bench/logic_reset.py: six Icarus runs, every output at every clk_w and PCLK edge), row logic_reset_unknown | done in the logic: case `reset` 0 unknown outputs in 37,314 edge checks (`python3 bench/logic.py`, 2026-12-20); on the RTL before the repair it found `word` unknown in all six runs (`reset_unknown = 6`) |
| F3 | a swapped pair or a stuck slice sits in EYE_SCAN for the default 167 ms | CTRL[8] RXPOL (receive polarity before the DFE and the checker); time-out defaults at most ten times each state's training time at 100 MHz (400 / 1000 / 12000 / 4000 / 500 PCLK cycles against 50 / 116.4 / 1327.8 / 409.8 / 51.4 measured) | logic bench cases `pol_swap` (ERROR, cause 3, 122.8 us after START without RXPOL; READY with it), `train_tt` (each default against its measured time), `apb` | done in the logic (logic bench, 0 failures in 247 checks) |
| P6 | the benches of section 7 cannot fit a 60-minute CI | the flow bench with every core after the benches with corners (the sign-off starts it about 26-34 minutes in), the logic cut to 24,890 cells and its flow to about 35 minutes at eight threads; the eye map, the residue and the model-row fault are later issues' | `.ci/run` wall and CPU printed | built, not met: run CI-0239df1 with the eye map, the lane trained by the logic and the model-row fault: 5186 s (86.4 minutes) against 75, 564 CPU-minutes; the flow 3,043 s from 26 minutes in beside the eye map's decks; before them run CI-ecaccf1 4491 s |
| P7 | the model's 1e-12 eye at ff closes with the offset bench's honest offset at comparator 4 | the model takes comparator 4's worst at the corner; EQ and G for the corner | model bench; row model_eye_width at ff | built, not met: the model takes comparator 4's worst after trim over 200 seeds at position 4 at its corner (22.75 / 22.75 / 23.75 mV) and the comparator's noise at the corner's temperature (note "Model: comparator 4's offset and the comparator's noise at the corner"); model_eye_width 0.312 / 0 / 0 UI at tt / ss / ff in run CI-0239df1 (pending: lane:spec:model_eye_width, attempt 1); EQ and G for the corner not built |
| P8 | the threshold's CM sensitivity times the held CM's move exceeds the residue row | the sensitivity cut, a linear CM sense, the residue row with data at tt, ss and ff | residue bench | not built yet (issue "The held common mode and the flash's thresholds") |
| P9 | IOS searched before the held CM is restored | order: comparators at their own thresholds, then the held CM, then IOS | residue bench | not built yet (issue "Offset after trim: each comparator calibrated at its own threshold") |
| P10 | the CM loop runs away while CALH holds the tail off | detector disabled and VTB held in CALH; SETTLE after CALH falls | residue bench | not built yet (issue "Offset after trim: each comparator calibrated at its own threshold") |
