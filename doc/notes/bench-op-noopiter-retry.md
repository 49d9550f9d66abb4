# Decks whose operating point failed under noopiter

**Seen.** A clean-clone run of commit ddf3c4f (`bash .ci/run`, started 2026-12-23 00:13, stopped by hand at
00:33 once these were seen) failed three operating points on the resistor-unit sacmp with its 4-fin precharge:
- the offset bench at tt, wl 1 and wl 2, deck 5 (seeds 66-78): "Transient op failed, timestep too small",
  after dynamic gmin stepping, true gmin stepping and source stepping had failed (singular matrices at the kit's
  internal nodes of the CAL tie and the kick-compensation devices);
- bench model's aperture deck at ff (the slice's integrator, ladder and seven sacmps, `.options noopiter
  gminsteps=0 klu`), and with it the lane's and the eye map's model builds at ff: source stepping failed,
  then "Transient op failed, timestep too small; initial timepoint: trouble with node xbias.t3".

**Cause.** `noopiter` skips the plain Newton step, and `gminsteps=0` also skips gmin stepping, so these decks
go straight to source stepping, which set the kit's operating points on every deck before this cell. On the
two decks above it does not converge. The same decks converge with the plain Newton step and gmin stepping
allowed (by hand on copies of the failing decks, 2026-12-23, the transient shortened to 20-30 ps: offset deck
5 without `noopiter`; the aperture deck without `noopiter gminsteps=0`, with or without `klu`); the aperture
deck's `op` alone converged with its own options (v(hp) 0.734996 V in all four variants), its transient's
operating point did not.

**Fix.** bench/common.py's `run()`: a deck whose log shows its operating point failed, and whose text carries
`noopiter` or `gminsteps=0`, runs once more without those two words, and the bench prints a '#' line naming
the deck and its first log (kept as NAME.op_failed.log). A deck that converged the first time is never run
again, so every other deck's figures are unchanged; the rerun's figures are those of the same circuit at the
same converged operating point, reached another way. Any other failure, or a second failure, still fails
the bench.

**Seen too.** In the next clean-clone run (commit 1e42eca, started 00:38 and stopped by hand at 00:53) the
offset bench at tt with wl 2 failed on deck 5 although its run had completed: every stepping failed, then
"Transient op finished successfully" and the whole transient ran (2,055 time points), but `run()` read the
singular matrices and the failed steppings as an abort. **Fix:** a singular matrix or a failed stepping
followed by "Transient op finished successfully" is no longer an abort (as one followed by a completed
stepping was not); every other abort still fails.

**Command.** `.venv/bin/python bench/offset.py --corner tt --seeds 66-78 --decks 1 --jobs 1` and
`.venv/bin/python bench/model.py --corner ff` on this tree (results in the next clean-clone run).
