# Logic bench: three faults of the testbench's slice model, found by its own checks

**Seen** (`python3 bench/logic.py --standin`, first full run): `r10_residue` 24.9 mV with zero split
votes; `s4_word_map` 26739 collected codes not where the model recorded them; `p2_closed` centres at 50
against the table's 12.

**Causes and fixes (bench/logic/tb_logic.sv).**
- Noise: the seed was mixed as `state ^ seed * K` with the same K as the state, so seed 1 gave state 0 and
  the xorshift stayed at 0: every decision had the same "noise" (8.65 sigma), and the calibration
  converged on that. The generator is now seeded through one xorshift step and never from 0; a function's
  `inout` argument in Verilator also lost its update, so the two streams are module variables.
- Word map: the CKRk-fall monitor read the cycle index after the slice process had advanced it, so it
  filed every word one decision late. The slice process now stores the falling cycle's index before the
  edge. After the fix `s2_order` finds latency 0 and `s4_word_map`, `r10_word_map` find every code.
- Eye beyond the table: with the eye moved by 21 codes (P2), trims above 42 read past the table and were
  clamped to its last row, where h_m1 (the next bit) is 169 mV: a wide eye of the next bit, which a
  self-synchronising PRBS7 checker accepts. Beyond the table the model now sees no signal (a closed eye).

After the three fixes the same command gave `failures = 0`. A mutant with eye_scan's DISCARD = 2 fails
`s4_no_word_in_flight` (1606 decisions from another code; DISCARD = 3 passes, the design keeps 4), and one
with slice 1's divider preset 0 fails all 12 `s2_word_order` checks (scratch copies in build/logic/mut/).
