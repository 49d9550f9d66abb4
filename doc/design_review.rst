badsinc lane: design review table
=================================

One row for each finding of the design review of the lane architecture (first round, on the plan: R1-R10;
second round, "the landed lane and the plan for the rest": V1-V4 and P1-P5; third round, "the
calibration, the held common mode, the model's offset and the cost": F1-F3 and P6-P10; fourth round, "EQ
and G chosen by the logic, the model's own block runs, the cost": P11-P15; fifth round, "the trim without
gaps, the model's seed set, the flow's stop, the cost": Q1-Q5) and for each of the
project's own cases S1-S4 (the issue "Cases from a second review of the plan"). Each row gives the failing
case, its severity, the fix in this project, the test or run that covers it and its state now. The fixes,
tests, runs, figures and states were first taken from the project's previous review table (Markdown, last
changed in commit fcb56b3, 2026-12-21) and checked against the pending list and the README's results of that
day; rows R1, R2, R3, R9, R10, V2, S1, F2 and P6 were then brought to run CI-ba0c749. Each figure is that of
the run the row names; a row that names an older run gives that run's figure, not this one's. The reviewers'
letters in the design review (O, L, B) name the kind of failure each reviewer hunted, not a severity.

**Severity** (what happens without the fix):

- **critical**: the lane fails a binding row of the specification, or the product misbehaves in the field
  (wrong or scrambled data, training or calibration that goes wrong);
- **major**: the lane still works, but a binding row's margin, a sign-off figure, a planted fault's check or
  a project's own row is wrong, unproven or failed;
- **minor**: cost or schedule only (CPU, CI's wall time); no figure changes.

**States**, as the previous table defined them:

- **done**: the fix is built and the named run shows it;
- **built, not met**: the fix is built and the named run shows it short of its target; the pending list says
  by how much;
- **built, not yet shown**: the fix is in the circuit, bench or logic; the run that shows it is a later part;
- **not built yet**: the part it lives in does not exist; the rule stands in the pending list under that
  part's key (P8-P10 say where the pending list has none).

Some rows keep the previous table's narrower words: "done in the logic" (the logic's part is done, the rest
is named in the row) and "built" (the fix is built; what the runs show follows in the row).

**Runs.** CI-<commit> is ``bash .ci/run`` (the sign-off, ``signoff run signoff/lane.toml``) on a clean
clone of that commit. Runs named here: CI-549ca3e (2026-12-19); CI-daec494 (2026-12-20, SIGNOFF OPEN);
CI-1dbff4a (2026-12-20, SIGNOFF FAIL on model_eye_width at ff, not then in the pending list, 2925 s);
CI-f2f324f (2026-12-20, SIGNOFF OPEN, 2939 s); CI-d61581e (stopped: its flow ran on one thread);
CI-ecaccf1 (SIGNOFF OPEN, 4491 s); CI-0239df1 (2026-12-21, SIGNOFF FAIL on the model-row fault
integ_nb1n_3fin alone, listed as pending since, 5186 s); CI-32073ff (2026-12-21, SIGNOFF OPEN, 5055 s). The
latest complete runs are **CI-ba0c749** (2026-12-21, SIGNOFF OPEN, 4808 s, the tests of the project's own
measurements 346 passed) and **CI-fa1d85c** (2026-12-21, SIGNOFF OPEN, 4333 s, 357 tests passed; every figure
equal to CI-ba0c749's), every open item on the pending list; then **CI-a09c977** (2026-12-22, SIGNOFF OPEN,
5557 s, 359 tests passed; every row's figure equal to CI-fa1d85c's, the model's eye on its own runs; rows P13
and P14 name it); the README's results name any later run. A "hand
run" is the named command run on the working tree on the date given, with other runs sharing the
machine; the lane's hand runs are ``python3 bench/lane.py --corner C --tag lead_`` (the model at the corner,
then four decks). The logic bench's cases are named as in ``bench/logic.py`` (``python3 bench/logic.py
--cases NAME`` runs one). Notes are cited by their titles. Only ``SIGNOFF PASS`` is signed off; no run here
reached it.

.. list-table::
   :header-rows: 1
   :widths: 5 17 12 24 18 24

   * - id
     - failing case
     - severity
     - fix in this project
     - test or run that covers it
     - state now
   * - R1
     - Board caps charged at the operating point: the pads ~0.35 V off zero differential, every '1' errs.
     - major: a bench condition; the lane bench's figures are wrong, not the product
     - TX at zero differential through the operating point and a lead-in >= 1 ns; IREF 25 uA from t = 0
       (``bench/tx.py``, ``bench/lane.py``).
     - Lane bench: ``pad_mean_diff_mv`` <= 5 and ``pad_cm_err_mv`` <= 10 on every deck, else the deck fails.
     - done: run CI-ba0c749, pad_mean_diff_mv 2.86 / 3.07 / 2.61 / 3.09 mV and pad_cm_err_mv 0.063 /
       0.080 / 0.060 / 0.065 mV at tt / ss / ff / ss wl 2, over whole PRBS7 periods (note "Lane: the pads'
       and supplies' window fell short of whole PRBS7 periods"); ``tests/test_lane_pads.py``.
   * - R2
     - A stuck-at-zero lane passes a self-synchronising checker.
     - critical: a dead lane passes B1 and reports no errors in the field
     - The lane bench seeds its checker only from a non-zero state, counts against the transmitted pattern at
       the measured latency and fails a deck that never locks; rtl/prbs7_chk seeds only from a non-zero
       state, locks after 32 clean bits, relocks after > 4 errors in a sliding 32.
     - Lane bench (every deck); logic bench cases ``r2_stuck`` (all-zero and all-one streams never lock) and
       ``relock``; ``tests/test_prbs_check.py`` and ``tests/test_lane_latency.py``.
     - done: run CI-ba0c749, every deck locked at every corner, checker and pattern errors 0; the lane's
       checker now runs a free generator after lock as rtl/prbs7_chk does, one count a wrong bit (note
       "Lane: the bench's PRBS7 checker counted each wrong bit three times"); logic bench 0 failures in 252
       checks (run CI-ba0c749).
   * - R3
     - The model's aperture timed from INT, the lane's from the PH pins; bench skews.
     - major: the model's figures (B6, B7) refer to the wrong instant
     - Clock skews 0, +1, 0, -1 ps; the model measures PH0's source edge to INT through the slice's clock
       path at every trim code and refers its aperture to the PH pin.
     - Model bench (``ph_to_int_code0/32/63_ps``); lane ``model_gap_pct``.
     - done: the model's PH-to-INT at code 32, 77.2 ps at tt (run CI-ba0c749, bench model) against the
       lane's 77.5 at code 32 (run CI-549ca3e); run CI-ba0c749 model_gap_pct 2.28 / 2.23 / 3.72 % at tt / ss
       / ff and 9.43 % at ss wl 2, the lane on the logic's codes (PH0 to INT 67.4 ps at tt, code 21).
   * - R4
     - INT's fall and CKC's rise unordered: the next bit is integrated (~38 mV against a 40 mV half eye).
     - critical: closes the eye (B1, B2)
     - phgen makes CKC from INT's completed fall plus a guard.
     - Trim bench (``tail_off_to_ckc_ps``: the integrator's tail line INTI falling to CKC rising, codes 0
       and 63, the slice's own comparators); lane ``int_to_ckc_ps`` (slice 0).
     - done: run CI-f2f324f trim bench 23.8 ps tt, 30.9 ps ss, 19.9 ps ff, 36.7 ps ss wl 2, 22.6 ps ff wl 2
       (>= 15); the lane's int_to_ckc_ps (INT's fall to CKC) 34.9 / 45.1 / 29.0 ps.
   * - R5
     - One 127-bit run shows slice 0 a quarter of the pattern.
     - major: the eye-height figure (B2) misses the worst patterns
     - Four decks, victim advanced 0..3 UI, >= 127 checked bits each.
     - Lane: ``bits_checked`` >= 508, ``slice0_samples``, ``eye_positions``.
     - done: hand runs tt and ss, bits_checked 564, slice0_samples 141, eye_positions 127.
   * - R6
     - Hand-over of four CKR domains to one word clock; a trim jump or a stopped CKR0.
     - critical: the word is scrambled or the time-outs stop in the field
     - clk_w = CKW / 8 from the untrimmed CKW; each slice loads a holding register on its own CKRk / 8;
       clk_w reads it as a multicycle crossing; trims move one code a cycle; time-outs on PCLK.
     - Logic bench cases ``s2_order`` (trims 0, 32, 63; read >= 1072 ps after the last load, >= 684 ps
       before the next), ``r6_trims_one_code_a_cycle``, ``to_clkstop``, ``to_noclk``; flow slack.
     - done in the logic (logic bench, 0 failures); the flow times the crossing (bench ``flow``: the read
       as a multicycle path against the bench's window, note "Flow: hold repair ran out of buffers on the
       holding registers' read"). The previous table's "its rows not met yet (F1)" is older than the
       pending list, which no longer holds the flow's rows ("met in a hand run"); see F1.
   * - R7
     - A starved ckbuf too slow at ss; steps fold.
     - critical: B4 (step, monotonic) fails at ss
     - Starving current mirrored from IREF (VBCK); two stages; unit cells >= 1 fF with their own switches.
     - Trim bench at tt, ss and ff, wl 1 and 2 (rows trim_range, trim_step, trim_monotonic, trim_range_2x,
       trim_step_2x); ckbuf block bench.
     - done: run CI-f2f324f step <= 1.30 ps at ss (wl 1 and 2), range 47.2 / 53.6 ps at ff (wl 1 / 2),
       every step >= 0.39 ps at every corner; the planted fault th1 <-> T2 (P5) caught in the sign-off.
   * - R8
     - The comparator trim cannot cancel the CTLE's, the integrator's and its own offset (95-140 mV against
       +-100 mV).
     - critical: B3
     - CAL switch across the CTLE inputs; integrator 5-bit IOS trim; comparator pairs for sigma <= 20 mV;
       unit-cell comparator trim; rx_bias collapses the ladders in CAL (V4).
     - ctle, integ and sacmp block benches; the offset bench (200 seeds).
     - built, not met: run CI-f2f324f offset bench, worst after trim 42.75-45.25 mV at tt, ss, ff (53.25 at
       ss wl 2) against 12 mV, three attempts recorded (pending: offset_trimmed; notes "Offset: what is left
       after the trim (sacmp with the stated mismatch)", "sacmp: a sign-and-magnitude trim (attempt 2 on the
       offset row)", "Offset: why the code found in CAL misses at the outer flash positions (attempt 3)");
       the pending list gives the same worst figures from run CI-1dbff4a. The slice residue (CTLE +
       integrator + comparators) built and run by hand at tt on seeds 1-4: worst 95.8 mV, 4.7 mV at
       comparator 4, the held CM moving with the CM detector's mismatch (pending: offset_residue).
   * - R9
     - Long runs saturate the integrator.
     - critical: codes 0 and 7 dominate the DFE's adaptation and the model stops matching (B7)
     - Gains set so a long run lands near +-3.5 LSB; integrator linear to +-240 mV.
     - integ block bench; lane code histogram; ``model_gap_pct``.
     - built: run CI-ba0c749 lane (the logic's codes): codes 0 and 7 take 14 % of decisions at tt (80 of
       564), 58 % at ss (326), 0 at ff; the integrator's gain at G = 10 0.817 / 0.599 / 0.666 (the model's block run), so a long run of
       250 mV lands near 2.5 LSB of 60 mV at ss (pending: budget_integ_long_run).
   * - R10
     - A 16-decision majority search too slow for CI.
     - minor: cost
     - One decision a step in the offset bench; rtl/offset_cal keeps each bit by the majority of 16.
     - Logic bench case ``r10_vote`` (every kept bit equals the majority of its 16 decisions); offset bench;
       CI wall time.
     - done in the logic (logic bench, 0 failures in 252 checks, run CI-ba0c749) and in the offset bench
       (one decision a step, 370-416 CPU-s a run in run CI-ba0c749, 547-595 in run CI-f2f324f).
   * - V1
     - The lane too costly for CI.
     - minor: cost
     - The integrator's trim units grouped (as ckbuf groups its units); KLU with a source-stepped operating
       point, reltol 2e-3; the clocks and transmitters as breakpoint-free B sources with a 2.5 ps step; each
       checked against the 1 ps run by ``bench/lane_compare.py``.
     - Lane ``cpu_s_per_bit``, side by side with commit c4a6178; note "Lane: the transistor lane's CPU cost
       (design review V1)".
     - done: 3.92 against 13.49 CPU-s a bit at tt, four decks of each tree started together (0.29 of the old
       cost); held values within 1.23 mV of this tree's 1 ps run on decks 0 and 1, 4 of 282 decisions one
       code apart at comparator ties (same note); in run CI-f2f324f every corner's lane at once 4.0-4.6 CPU-s
       a bit.
   * - V2
     - The data-to-clock offset chosen at tt; the ss eye 26 mV.
     - critical: B2 fails at ss
     - The board's timing PHASE_PS fixed for every corner; each slice's trim code from the model at the
       corner, by the eye scan's rule (middle of the widest span of codes open in flash codes); the lane
       prints the codes.
     - Lane ``trim_code_s0..3``, rows eye_height and eye_height_2x.
     - done: the trims are now the logic's, trained on the model's table at the corner, with the model's
       rule beside them; run CI-ba0c749 codes 21 21 21 22 (tt), 46 46 47 47 (ss), 26 25 26 27 (ff), 40 39 39
       40 (ss wl 2) against the model's 19 18 18 19 / 49 49 49 49 / 24 23 22 23 / 42 41 43 43; eye 133.2 /
       77.0 / 71.6 mV and 88.8 mV at ss wl 2 (rows eye_height and eye_height_2x met); on the model's codes
       in run CI-f2f324f 135.8 / 89.0 / 71.4 and 91.0 mV.
   * - V3
     - The flash's outer thresholds 35 mV inside their places.
     - major: the project's own row flash_thresholds; codes 0 and 7 over-used
     - sacmp's kick-compensation capacitors behind 30 kohm (the held CM stays flat through the decision); one
       CK-pin contract (1.65 fF) in both headers; phgen's CKC driver 12 + 16 fins.
     - Bench flash (``bench/flash.py``), project row flash_thresholds; note "flash: common-mode kick of the
       comparators compressed the outer thresholds (design review, V3)".
     - built, not met: run CI-f2f324f 6.02 mV tt, 56.08 mV ss, 72.70 mV ff against 15, three attempts
       recorded (5.99 / 25.32 / 31.26 mV in run CI-1dbff4a, before the integrator's later window start
       spread the held CM); the CM detector's balance moves with VTB (pending: flash_thresholds, which gives
       the same figures from a hand run, 2026-12-20, ``python3 bench/flash.py --corner C``; note "flash:
       the held CM at the decision still moves with the corner (row flash_thresholds, open)").
   * - V4
     - CAL ties short symmetric taps of a biased ladder: -72 / -21 / -6 mV trimmed into the offsets.
     - critical: B3 (the trims carry the error into use)
     - rx_bias's CAL input: use switches open the string from the ladders, a matching resistor with VCMH at
       its middle carries the string current, collapse switches hang VRT and VRB on VCMH.
     - Bench ladder (``bench/blocks/ladder.py --cal-only``), rows cal_residual, cal_vcmh_shift, cal_m_shift,
       cal_settle.
     - done: residual <= 0.0017 mV at every LS code at tt, ss, ff (hand runs ``python3
       bench/blocks/ladder.py --corner C``).
   * - P1
     - The offset bench as first written ~27 CPU-h.
     - minor: cost
     - The row's figure on a lean bench: one comparator a seed, many seeds a deck, one decision a step.
     - Offset bench CPU (``offset.cpu_s``); CI wall time.
     - built: run CI-f2f324f offset bench 547-595 CPU-s a run (200 seeds in 16 decks), at the 10
       CPU-minutes rather than under (pending: budget_offset_cpu); the slice residue built
       (``bench/residue.py``, ~490 CPU-s a seed at tt, outside CI), run on 4 of its 20 seeds at tt only
       (pending: offset_residue).
   * - P2
     - Training from a closed eye: the self-synchronising checker never locks.
     - critical: training fails (ss, wl 2, every trim at 32)
     - eye_scan: a coarse common sweep of all four trims until lock, a scoring pass that centres the trims
       on the longest run of locking coarse codes, then the checker's generator runs free while each slice
       is swept alone; a code without a valid reference counts as closed; no word collected before lock.
     - Logic bench cases ``p2_closed`` (code 32 closed on every slice) and ``p2_start``.
     - done in the logic (logic bench, 0 failures).
   * - P3
     - The eye map with each slice at its own code breaks the others' references; ~12 CPU-h.
     - major: the eye map's misses (row eyemap_misses) would be wrong; and its cost
     - One deck a scanned code at slice 0, the reference from the transmitted bit; five codes a corner in
       CI.
     - Eyemap bench CPU.
     - built: bench ``eyemap`` (``bench/eyemap.py``) at tt, ss and ff: the model's centre and its edge
       codes (four where the open span reaches an end of the trim span), one deck a code, 132 slice-0 cycles
       over all 127 positions, the reference the transmitted bit at the latency measured on the centre
       code's deck (equal to the model's at every corner), slices 1-3 as their loads (within 1.33 mV of the
       whole lane at tt, note "eyemap: slices 1-3 as the loads they present"), replayed into rtl/eye_scan;
       run CI-0239df1: misses 1 / 3 / 1 at tt / ss / ff (as the hand runs), 1746-1850 CPU-s a corner
       against 15 CPU-minutes (pending: budget_eyemap_cpu); the whole 64-code map not run (pending:
       eyemap_full_map).
   * - P4
     - Collapsing the ladder by a short lifts VCMH (~7 mV over-correction); the taps settle slowly after
       CAL.
     - major: B3's margin (7 of 12 mV)
     - The collapse keeps VCMH (V4); rx_seq waits SETTLE clk_w cycles (register, default 256 = 512 ns)
       after each CAL edge; the offset bench reads trips after CAL is released.
     - Ladder bench: ``cal_vcmh_shift_mv``, ``cal_m_shift_max_mv``, ``cal_settle_ns``; logic bench cases
       ``s1_v4``, ``v4_default_wait``.
     - done in the bias, the logic and the offset bench: VCMH shift <= 0.33 mV, M <= 0.18 mV, settling
       145.4 / 186.2 / 109.1 ns within the 512 ns wait (run CI-f2f324f); the offset bench reads every
       trimmed trip after CAL is released.
   * - P5
     - The planted ckbuf fault "swap two thermometer lines" changes nothing.
     - major: the check trim_monotonic is not shown to catch a fault
     - Exchange th1 with the binary group T2.
     - The fault fails trim_monotonic.
     - built: ``[[fault]]`` ckbuf_swap_th1_t2 (``bench/faults/ckbuf_swap_th1_t2.patch``) on the trim bench's
       row trim_monotonic; by hand on a scratch copy step_min_ps -4.42 ps at tt, -5.09 at ss (code 8);
       caught in run CI-f2f324f (the sign-off's faults group: 1 of 2 caught; the other, the offset bench's,
       cannot be caught while offset_trimmed fails without it); the pending list (item faults) names run
       CI-ecaccf1 for the catch.
   * - F1
     - The flow's first cut misses setup by 1575 ps at the slow corner: the seven-input count in one CKR
       period, the release hop from CKR1 into CKW, the checker's 32-long window chain.
     - critical: the logic does not close timing (rows flow_setup_slack, flow_hold_slack)
     - The count on clk_w's read of the raw holding registers; the window verdict registered and counted as
       a tree; the DFE's sign sums pipelined as a tree; the holding load decoded early into eight enable
       copies; then, for the clock trees the flow builds, every CKR flop a plain falling-edge flop and the
       reset's release taken from CKW into each CKR domain by one hop (no hop between two CKR domains;
       notes "Flow: the clock trees of the CKR domains after CTS", "Flow: the release from CKW into each CKR
       domain"), the platform's x4 plain flops kept out and clk_w's root inverter sized up (note "Flow:
       clk_w's root inverter").
     - Logic bench cases ``ckr_cone``, ``chk_tree``, ``s2_order`` (``release_hop_min_ps``, read window),
       ``relock``; the flow's rows (bench ``flow``).
     - built: the logic bench's cases pass (``python3 bench/logic.py``, 0 failures in 251 checks,
       2026-12-21; each new case failed on the RTL before its repair, notes "Flow: the slice's code count
       does not fit one CKR period at the slow corner", "Flow: the PRBS7 checker's sliding error window is
       twice the clk_w period at the slow corner", "Logic: the clock phases of the lane, and the release's
       hop into CKW"); the flow by hand on the same logic (2026-12-21, note "Flow: the release from CKW into
       each CKR domain"): setup +9.9 ps at the slow corner, hold +7.2 ps at the fast, 0 DRC violations. The
       pending list holds none of the flow's rows ("met in a hand run"); its item flow_lvs stays open (the
       platform's ``make lvs`` fails as installed). The README gives the flow in runs CI-ecaccf1 and
       CI-0239df1 with the hand run's figures (setup +9.9 / +67.3 ps, hold +7.2 / +42.3 ps, 0 DRC
       violations, 33,792 cells; 3,043 s in run CI-0239df1).
   * - F2
     - An Icarus reset test sees ``word`` unknown in reset and for 3 us after its release.
     - major: the row logic_reset_unknown fails
     - Every register behind an output has a reset value.
     - Logic bench case ``reset`` (``bench/logic_reset.py``: six Icarus runs, every output at every clk_w
       and PCLK edge), row logic_reset_unknown.
     - done in the logic: case ``reset`` 0 unknown outputs in 37,320 edge checks (run
       CI-ba0c749); on the RTL before the repair it found ``word`` unknown in all six runs
       (``reset_unknown = 6``).
   * - F3
     - A swapped pair or a stuck slice sits in EYE_SCAN for the default 167 ms.
     - critical: a swapped pair cannot be received, and the fault shows only after 167 ms
     - CTRL[8] RXPOL (receive polarity before the DFE and the checker); time-out defaults at most ten times
       each state's training time at 100 MHz (400 / 1000 / 12000 / 4000 / 500 PCLK cycles against 50 /
       116.4 / 1327.8 / 409.8 / 51.4 measured).
     - Logic bench cases ``pol_swap`` (ERROR, cause 3, 122.8 us after START without RXPOL; READY with it),
       ``train_tt`` (each default against its measured time), ``apb``.
     - done in the logic (logic bench, 0 failures in 247 checks).
   * - P6
     - The benches of the architecture's section 7 cannot fit a 60-minute CI.
     - minor: CI's wall time
     - The flow bench with every core after the benches with corners (the sign-off starts it about 26-34
       minutes in), the logic cut to 24,890 cells and its flow to about 35 minutes at eight threads; the eye
       map, the residue and the model-row fault are later issues'.
     - ``.ci/run`` wall and CPU printed.
     - built, not met: run CI-0239df1 with the eye map, the lane trained by the logic and the model-row
       fault: 5186 s (86.4 minutes) against 75, 564 CPU-minutes; the flow 3,043 s from 26 minutes in beside
       the eye map's decks; before them run CI-ecaccf1 4491 s; run CI-32073ff 5055 s (84.3 minutes). Attempt
       1 on the time (the lane's and the eye map's decks at a lower priority, so that the flow starts 14.2
       minutes in against 22.6): run CI-ba0c749 4808 s (80.1 minutes), 578.6 CPU-minutes, still above 75: the
       run is bound by its CPU (note "CI: the sign-off is bound by its CPU, not by the flow's start"; pending:
       budget_ci_time). Run CI-fa1d85c, the same benches in the same order: 4333 s (72.2 minutes), 539.9
       CPU-minutes: within 75 in one run of two.
   * - P7
     - The model's 1e-12 eye at ff closes with the offset bench's honest offset at comparator 4.
     - critical: B6 (model_eye_width) fails at ss and ff
     - The model takes comparator 4's worst at the corner; EQ and G for the corner.
     - Model bench; row model_eye_width at ff.
     - built, not met: the model takes comparator 4's worst after trim over 200 seeds at position 4 at its
       corner (22.75 / 22.75 / 23.75 mV) and the comparator's noise at the corner's temperature (note
       "Model: comparator 4's offset and the comparator's noise at the corner"); model_eye_width 0.312 / 0 /
       0 UI at tt / ss / ff in run CI-0239df1 (pending: lane:spec:model_eye_width, attempt 1, which names
       the hand run of 2026-12-21, ``.venv/bin/python bench/model.py --corner C``, with the same figures);
       EQ and G for the corner not built. The pending list also holds the model-row fault
       (lane:faults:integ_nb1n_3fin): it cannot be caught while the row fails without it (run CI-0239df1).
   * - P8
     - The threshold's CM sensitivity times the held CM's move exceeds the residue row (16.8 mV against 15).
     - major: the project's own residue row; calibration at zero input misses the CM's move in use
     - To build: the sensitivity cut, a linear CM sense, the residue row with data at tt, ss and ff.
     - Residue bench.
     - not built yet (issue "The held common mode and the flash's thresholds"). The pending list has no key
       of its own for it; its item offset_residue holds the residue bench's hand run at tt only (2026-12-20,
       ``python3 bench/residue.py --corner tt --seeds 1-4 --jobs 2``).
   * - P9
     - IOS searched before the held CM is restored: IOS absorbs 16-25 mV of the comparators' correction
       (the review's estimate).
     - critical: every threshold of a slice moves that much in use, above B3's 12 mV
     - To build: comparators at their own thresholds, then the held CM, then IOS.
     - Residue bench.
     - not built yet (issue "Offset after trim: each comparator calibrated at its own threshold"); no key of
       its own in the pending list (see P8).
   * - P10
     - The CM loop runs away while CALH holds the tail off; ~35 cycles to settle after CALH falls against
       offset_cal's first decisions within ~48.
     - major: the calibration's first decisions rest on a thin, unproven margin
     - To build: the detector disabled and VTB held in CALH; SETTLE after CALH falls.
     - Residue bench.
     - not built yet (issue "Offset after trim: each comparator calibrated at its own threshold"); no key of
       its own in the pending list (see P8).
   * - P11
     - IOS found at the reset G and kept when a later step picks another G: every threshold of a slice moves
       5.8 mV (2.6 IOS steps), and CAL cannot run again without a quiet far end.
     - major: the calibration's figures hold at one G only
     - To build: OFFSET_CAL searches IOSk at each of the four G codes and keeps one code a G (architecture,
       section 5).
     - Logic bench case with an integrator offset that depends on G; residue bench at the chosen G.
     - not built yet (issue "The training chooses EQ and G and centres on the eye").
   * - P12
     - Sixteen EQ/G settings of one eye scan each overrun TO_EYE; a setting that never locks loops until the
       time-out; one closed slice raises cause 6 at once; rx_seq's 3-bit state is full.
     - critical: a healthy lane times out in bring-up
     - To build: EQ by the eye (four settings, two rounds, a failed setting scores 0), G by amplitude, the
       chosen setting scanned once more; a state of its own with its cause and a measured time-out.
     - Logic bench cases: a setting that never locks, one closed slice, the time-out at its default.
     - not built yet (issue "The training chooses EQ and G and centres on the eye").
   * - P13
     - The model at one EQ and one G; a table per setting would make a build about three times dearer; the
       model's own offset and noise runs each exceed a 3-minute build.
     - minor: cost; and major for the model's parameters, typed in from hand runs
     - Bench model runs comparator 4's offset after trim on 26 fixed seeds at position 4 through the offset
       bench's calibration (the worst of 200 estimated as the larger of a normal fit of seeds 1-24 and the two
       seeds worst in the hand runs of all 200, its basis printed) and the comparator's noise in one pass at
       the corner's temperature (its sources without breakpoints); the lane and the eye map build the model
       without them and say so (issue 23; note "Model: the build's CPU and its own offset and noise runs").
       EQ's four codes and G's gain at four codes: not built yet (issue "The training chooses EQ and G and
       centres on the eye").
     - Model bench CPU printed (``model.cpu_s``); its figures offset_c4_* and noise_sacmp_mv.
     - built, not met: run CI-a09c977 (2026-12-22, SIGNOFF OPEN): bench model's own figures 22.75 / 22.75 /
       23.75 mV of offset (the fit of seeds 1-24 alone 9.25 / 13.25 / 8.75 mV worst; seeds 41 and 136 taken)
       and 1.859 / 2.274 / 1.781 mV of comparator noise at tt / ss / ff, model_eye_width 0.312 / 0 / 0 UI; the
       bench cost 623-699 CPU-s a run against 300 (pending: budget_model_cpu); the lane's and eye map's builds
       408-435 CPU-s without the own runs.
   * - P14
     - The first CPU budget (200 CPU-minutes) is below the benches' floors (about 310 CPU-minutes).
     - minor: cost, CI's wall time
     - Budgets from the floors (architecture, section 7: 330 CPU-minutes and 45 minutes on 8 cores); the
       analog benches' cuts that leave every figure (issue 23; note "CI: where the CPU goes"); the flow's wall
       time with the logic's size (the issue "The sign-off's CPU, part 2").
     - ``.ci/run`` wall and CPU printed; each bench's CPU printed.
     - built, not met: run CI-70b9ab1 (2026-12-22, SIGNOFF OPEN) 3092 s (51.5 minutes) and 393.1 CPU-minutes
       against 45 minutes and 330 (run CI-a09c977: 5557 s and 672.2 CPU-minutes, on a slower machine); the
       logic 31,441 -> 29,313 cells after synthesis and its flow 13,857 -> 5,981 CPU-s and 24.7 minutes, every
       row met and the same layout at two and eight threads (notes "logic: the size of the logic", "Flow:
       where the CPU goes", "CI: where the CPU goes"); the lane's and the eye map's decks, the model and the
       flow still over their budgets (pending: budget_ci_time, budget_flow_cpu and each bench's
       budget_*_cpu row).
   * - P15
     - A main-cursor band by a bias that tracks C and the clock cannot work: the headroom VDDA - VCMH, g_m/I
       and the CTLE's pulse gain move the main cursor (146 / 119 / 94 mV at tt / ss / ff).
     - critical: B6 (model_eye_width) at ss and ff
     - To build: VCMH referred to VDDA, the pairs' inversion level and the CTLE's pulse gain held, G's range
       sized for what is left.
     - Model bench's main cursor at tt, ss, ff.
     - not built yet (issue "The signal held over the corners"); the model bench prints main_cursor_mv.
   * - Q1
     - A stop after the clock tree on "timing fails at either corner" ends good runs; the planted fault drops
       the fast corner from the repair's corners, so the repair's own timing never sees it; a missed stop
       costs a whole flow.
     - minor: cost (the layout's fault out of the sign-off); major for the fault's check
     - flow/flow.tcl times the fast library corner's hold after the clock tree in a session of its own
       (flow/cts_timing.tcl, CORNERS=fast) and stops there when it is below zero, printing it as
       hold_slack_ps with stopped_after_cts = 1; never on setup. The fault flow_fast_corner_dropped is a
       [[fault]] of the sign-off (note "Flow: the stop after the clock tree").
     - Flow bench: cts_hold_slack_fast_ps, stopped_after_cts; the fault's rerun in the sign-off's faults
       group.
     - built: a good run's slack after the tree +5.8 / +39.1 ps (setup / hold, slow) and +59.4 / +9.9 ps
       (fast), by hand 2026-12-22 (flow/README.md); the fault by hand on a patched copy: hold -21.2 ps after
       the tree, 301.1 CPU-s; a good flow of commit b2d550c by hand (three threads, 2026-12-22): 10.0 ps
       after the tree, then every row met to the routed layout. In run CI-bf8ad35 (2026-12-23) the good flow
       passed the check at +10.0 ps and met every row, and the fault was caught: hold -20.9 ps after the
       tree, stopped, 261.5 CPU-s and 207.6 s.
   * - Q2
     - A search that keeps each bit by a majority sees only a sign and keeps up to a whole local step.
     - major: B3 (offset_trimmed) and the model's eye at ff
     - offset_cal's last step keeps whichever of c and c + 1 has its count of 16 decisions nearer 8 (a tie
       keeps c; note "logic: the nearer code"); the offset bench bisects the trips at c - 1, c and c + 1,
       keeps the nearer of c and c + 1 and prints each seed's steps.
     - Logic bench cases q2_nearer and q2_tie (and r10_vote); offset bench figures step_max_mv,
       step_final_max_mv, nearer_moved; tests/test_offset_trips.py.
     - done in the logic (logic bench 0 failures in 272 checks, by hand 2026-12-22) and in the offset bench
       (position 4 over 200 seeds on the binary trim: 22.75 / 22.75 / 23.75 -> 21.75 / 20.75 / 22.75 mV at
       tt / ss / ff; note "Model: comparator 4's offset on seeds fixed before their results"); on the steered
       trim 1.75 / 2.75 / 1.75 mV over all 200 at position 4 (hand, 2026-12-23, the same note); the row stays
       pending (part 2 wires calmux).
   * - Q3
     - The trim's +-100 mV at zero reference is about +-58 mV at comparator 1's own taps.
     - major: B3 at the outer positions
     - The offset bench prints every seed that ends at code 0 or 63 and the range in use without mismatch at
       the taps of positions 1, 4 and 7; sacmp's trim steers bits 5..3 between A and B in cells of four
       units, so the units' total current no longer moves with the code and a unit keeps 0.9 or more of its
       effect at the outer positions (note "sacmp: a trim without gaps", section "Steered units").
     - Offset bench's codes_at_end and its list, range_j<j>_lo_mv and range_j<j>_hi_mv (each read after
       four decisions at -50 mV).
     - built, met without a seventh bit: at ss wl 2 -92.58 / +101.17 mV at position 1 and -99.61 / +92.58 at
       position 7, at xss_cold -104.30 / +109.77 and -117.58 / +94.92 (hand, 2026-12-23, the offset bench's
       range deck alone; the same at ss wl 2 in run CI-b3cf160, and at least +-95 mV at every other corner
       there); the resistor-unit cell before it read -76.95 / +75.39 and -72.27 / +87.11 mV at ss wl 2 from
       the operating point, -47..-56 / +41..+46 at position 1 in cycling.
   * - Q4
     - The budget table summed to 347.5; a trim that doubles sacmp's device lines adds about half to the lane.
     - minor: cost
     - The steered trim has 45 device lines (the resistor-unit trim 40, the binary fin-unit trim 45); the
       offset bench's loop as one compiled module a comparator, and its first deck alone so that only it pays
       for a corner's stops on a step too small (note "Offset bench: faults of the first decks and the run's
       cost").
     - ``.ci/run`` wall and CPU; each bench's CPU.
     - built: the lane at tt by hand on the resistor-unit draft (2026-12-23): 2.345 CPU-s a checked bit, 0
       errors in 564 bits, eye 137.0 mV; the offset bench with the nearer code's bisections at 0.62-0.64 of
       its CPU with every table equal (361.2 / 350.9 CPU-s at tt / ff wl 2 by hand); the sign-off's total:
       run CI-bf8ad35 3260 s and 381.6 CPU-minutes against 45 minutes and 345 (pending budget_ci_time); the offset
       bench 309.8-427.5 CPU-s a run there. On the steered trim (45 lines), run CI-b3cf160: 3422 s and 406.7
       CPU-minutes, the lane 2.10-2.38 CPU-s a checked bit, the offset bench 410-619 CPU-s a run (ff's decks
       at 2.88 ps).
   * - Q5
     - A capacitor fine trim sized to overlap the carries stretches the first phase at ss.
     - major: resolve at ss
     - Not taken: the trim's units are the kit's resistors, ideal as its capacitors are, with no fine trim
       (note "sacmp: a trim without gaps"); resolve, kick and noise at the end
       codes from the block bench's ``--end-codes``.
     - ``python3 bench/blocks/sacmp.py --corner tt --end-codes``.
     - built: on the steered trim resolve 2 mV at ss 58.87 ps at code 32, 59.56 at code 0 and 62.71 at code
       63 (hand, 2026-12-23, ``--corner tt --quick --end-codes``; pending budget_sacmp_resolve_end); kick
       5.03 / 7.08 mV at codes 0 / 63 at tt and noise 3.01 / 1.69 mV (pending budget_sacmp_kickback and
       budget_sacmp_noise).
   * - S1
     - Offset calibration runs on live data: the CAL switch cannot short a terminated line.
     - critical: trims found on live data in the field
     - Measured: ``cal_leak_pct`` = 61.9 at tt; rx_seq starts OFFSET_CAL only after the register bit
       FE_QUIET confirms the far end is at zero differential, clears it once DATA_OK rises (one
       confirmation a calibration), and raises DATA_OK when data may start.
     - ``python3 bench/blocks/ctle.py --corner tt`` (the leak); logic bench case ``s1_v4``, and
       ``cal_never_live`` checked in every case.
     - done in the logic (logic bench, 0 failures in 252 checks, run CI-ba0c749); the datasheet states when
       the far end must be quiet and when data may start (its section 6, bring-up).
   * - S2
     - One reset released into four CKR domains scrambles the word.
     - critical: scrambled words in the field
     - rx_logic releases the reset on CKR0's fall and passes it CKR0 -> CKR3 -> CKR2 -> CKR1, the dividers
       preset 0, 2, 1, 0.
     - Logic bench case ``s2_order`` (reset released in each of the four UIs, trims 0, 32, 63).
     - done in the logic (logic bench, 0 failures). The fix has since changed under F1 (commit d61581e): the
       release is taken from CKW into each CKR domain by one hop each, the dividers preset 1, 2, 0, 0 (note
       "Flow: the release from CKW into each CKR domain"); case ``s2_order`` covers it (0 failures in 251
       checks, see F1).
   * - S3
     - The least of four decks' eye heights overstates the eye.
     - major: B2's figure overstated
     - The lane pools slice 0's held values of all four decks; the model's comparison uses the same pooled
       samples.
     - Lane ``eye_height_mv``, ``eye_height_deck_min_mv``, row eye_positions; ``model_gap_pct`` over the same
       samples.
     - done: hand run tt pooled 114.4 mV against least deck 126.6 mV; the model over the same samples 112.3
       mV.
   * - S4
     - The eye scan judges a trim code on 8 samples, some from another code.
     - critical: each slice's phase centred on wrong samples in the field
     - eye_scan discards the words in flight (4) after each trim step, then collects 16 words (128
       samples).
     - Logic bench case ``s4_sweep`` (every collected decision was taken at its trim code; 3 discarded
       words is the minimum).
     - done in the logic (logic bench, 0 failures).

The third round's "checked and not a fault" (calmux's loading of the ladder taps, and the kick on a floating
held node in calibration against use) has no row; the design review records the reviewer's estimate of
calmux's charge injection, 1-4 mV differential at positions 1 and 7 from its own device figures and not
from a run, against the 2 mV of the architecture's section 3.
