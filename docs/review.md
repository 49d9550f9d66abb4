# badsinc lane: review table

Each finding of the design review of the lane architecture (R1-R10), and each case of the second review of
the plan (S1-S4, filed as an issue: "Cases from a second review of the plan"), with the test or run that
covers it and its state. States: **done** (the fix is built and the named run shows it), **built, not yet
shown** (the fix is in the circuit or bench, the run that shows it is a later part), **not built yet** (the
part it lives in does not exist; the rule stands in the pending list, `signoff/pending`, under that part's
key). Runs are named by the command that made them; run CI-549ca3e is `bash .ci/run` (the sign-off, `signoff run signoff/lane.toml`) on a clean clone of commit 549ca3e, 2026-12-19.

| id | failing case (short) | fix in this project | test or run that covers it | state |
|---|---|---|---|---|
| R1 | board caps charged at the operating point; pads off CM | TX at zero differential through the operating point and a lead-in >= 1 ns; IREF 25 uA from t = 0 (bench/tx.py, bench/lane.py) | lane bench: `pad_mean_diff_mv` <= 5 and `pad_cm_err_mv` <= 10 on every deck, else the deck fails | done at tt (run CI-549ca3e, tt): pad_mean_diff_mv 2.90, pad_cm_err_mv 0.043 on the worst deck |
| R2 | stuck-at-zero lane passes a self-synchronising checker | lane bench seeds its checker only from a non-zero state, counts against the transmitted pattern at the measured latency, fails a deck that never locks | lane bench (all decks); the logic bench's all-zero and all-one cases come with `prbs7_chk` | done for the lane bench (run CI-549ca3e, tt: every deck locked, pattern errors counted at the measured latency); the logic checker's cases come with prbs7_chk |
| R3 | model aperture timed from INT, lane from the PH pins; skews | clock skews 0, +1, 0, -1 ps in the lane bench; the data-to-clock offset is one bench parameter from a sweep on the behavioural lane | lane bench; docs/notes/lane-phase.md (the sweep); the model's PH->INT measurement comes with the model | built, model part not built yet |
| R4 | INT fall and CKC rise unordered: next bit integrated | phgen makes CKC from INT's completed fall plus a guard | lane bench figure `int_to_ckc_ps` (slice 0, tt); phgen block bench at tt and ff; trim bench at codes 0 and 63 comes with the trim bench | done at tt (run CI-549ca3e, tt: int_to_ckc_ps 38.8 ps (51.4 ps at ss)); phgen block bench 24.4 ps at ff over all codes (python3 bench/blocks/phgen.py --corner ff --codes all); the trim bench's figure comes with the trim bench |
| R5 | one 127-bit run shows slice 0 a quarter of the pattern | four decks, victim advanced 0..3 UI, >= 127 checked bits each | lane bench: `bits_checked` >= 508, `slice0_samples` printed | done at tt (run CI-549ca3e, tt: bits_checked 564, slice0_samples 141, eye_positions 127) |
| R6 | hand-over of four CKR domains to one word clock | clk_w from the untrimmed CKW (rx_afe's CKW buffer on PH0) | CKW is built in rx_afe; the logic bench and the flow's slack come with the logic | built (CKW), logic not built yet |
| R7 | starved ckbuf too slow at ss; steps fold | starving current mirrored from IREF (VBCK); two stages; unit cells >= 1 fF with own switches | ckbuf block bench (bench/blocks/ckbuf.py); the trim bench at ss and ff, wl 1 and 2, comes next | built; ckbuf block bench: step 1.20 ps at ss, range 49.8 ps at ff, stage 24.8 ps at ss, monotonic (python3 bench/blocks/ckbuf.py --corner ss/ff); the trim bench rows are pending |
| R8 | comparator trim cannot cancel CTLE + integrator + own offset | CAL switch across the CTLE inputs; integrator 5-bit IOS trim; comparator pairs for sigma <= 20 mV; unit-cell comparator trim | ctle, integ and sacmp block benches; the offset bench (200 seeds) comes next | built, offset bench not built yet |
| R9 | long runs saturate the integrator | gains set so a long run lands near +-3.5 LSB; integrator linear to +-240 mV | integ block bench (gain, 1 dB point); lane bench code histogram | built; integ block bench: 1 dB point 397 mV held, +-250 mV -> +207/-211 mV at tt; lane code histogram at tt (run CI-549ca3e, tt) shows codes 0 and 7 at 44 % (flash thresholds compressed, pending); at ss a long run lands near 2.3 LSB (pending) |
| R10 | 16-decision majority search too slow for CI | one decision a step in the offset bench; the logic bench proves the vote | offset bench and logic bench come next; CI prints its wall time | not built yet |
| S1 | offset calibration runs on live data: the CAL switch cannot short a terminated line | measured: ctle block bench `cal_leak_pct` = 61.9 at tt (CAL switch about 81 ohm against 50 ohm differential source): the case holds. The fix is a handshake in rx_seq: OFFSET_CAL only after a register bit confirms the far end is at zero differential, and a flag when data may start; the datasheet states it | `python3 bench/blocks/ctle.py --corner tt` (the leak); the logic bench comes with rx_seq | still open, listed (rx_seq not built yet) |
| S2 | one reset released into four CKR domains scrambles the word for 3 of 4 release times | rx_deser synchronises the release on CKR0 only and passes it CKR0 -> CKR3 -> CKR2 -> CKR1 in 187.5 ps hops, each divider preset for its known delay; the logic bench releases in all four UIs | logic bench, with rx_deser | not built yet, listed |
| S3 | least of four decks' eye heights overstates the eye | the lane bench pools slice 0's held values of all four decks and prints the lowest 1 minus the highest 0 of the pooled set as `eye_height_mv`; `eye_height_deck_min_mv` is printed beside it; the model comparison, when the model is built, uses the pooled figure | lane bench; the project's own row `eye_positions` in the sign-off configuration: slice 0's pooled values cover all 127 PRBS7 positions | fixed: run CI-549ca3e, tt eye_height_mv 124.3 mV (pooled) against eye_height_deck_min_mv 136.5 mV; row eye_positions met |
| S4 | eye scan judges a trim code on 8 samples, some from another code | eye_scan discards the words in flight after each TRIMk step, then collects >= 16 words (128 slice samples, every PRBS7 position) before the next step; the logic bench sweeps with the real latency | logic bench, with eye_scan | not built yet, listed |
