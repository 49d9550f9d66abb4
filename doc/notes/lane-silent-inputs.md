# Lane: a NaN or a short input passed the pad check, the eye and the model's eye

**Seen.** With bench/lane.py of commit 32073ff (`.venv/bin/python build/lane_tests/head_findings.py`,
scratch, not committed; 2026-12-21):
- a deck with a NaN pad differential passed the R1 check: `pad_mean_diff_mv = nan` when the NaN deck came
  first, `1.0` (the NaN ignored) when it came second;
- `eye` with a NaN held value gave `nan` when the NaN stood first and 0.12 (the NaN ignored) when it stood
  last;
- the model's eye with one held value fewer than samples gave a number (zip dropped the last sample);
- a deck failing on its pad CM alone (12 mV) while another deck had the larger differential (4.5 mV, within
  5) was reported as the other deck.

**Cause.** Python's `min` and `max` with a NaN return an answer that depends on the order; `NaN > limit` is
false; `zip` stops at the shorter list; the worst deck was picked by the differential first and the CM
only on a tie.

**Fix (bench/lane.py).** `analyse` refuses a table of the wrong width or with a value that is not finite,
`read_table` a missing file, an unparsed line or a table without data, `crossings` and `window_mean` a value
that is not finite; `eye` refuses a held value that is not finite or a bit that is not 0 or 1; `pad_check`
refuses a pad level that is not finite and names the deck furthest beyond either limit (each deck's larger
ratio of level to limit); `model_eye` refuses a model that returns a different number of held values;
`model_gap_pct` refuses a zero or NaN eye; the clock figures (`edge_delays`, `retime_margin`: PH0 to INT,
INT's fall to CKC, the retiming margin) refuse a deck with no pair of edges or no decision change in the
checked span, where they printed nan or inf before, and `read_table` (also the eye map's reader) refuses a
value that is not finite. Each raises common.BenchError, so the bench prints no figure and
exits non-zero. No printed figure of run CI-32073ff's decks moves (note "Lane: the pads' and supplies' window
fell short of whole PRBS7 periods" names the re-analysis).

**Command.** `.venv/bin/python -m pytest -q tests/test_lane_eye.py tests/test_lane_pads.py tests/test_lane_model_gap.py
tests/test_lane_clock_figures.py`; the lane's figures at every corner in run CI-ba0c749 (clean clone of commit
ba0c749) are those of run CI-32073ff apart from the energy and pads (the window)
