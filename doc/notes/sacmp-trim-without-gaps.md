# sacmp: a trim of resistor units (issue "Offset after trim, 1", items 1 and 5), and what still spreads

Architecture, section 3 ("The trim without gaps"), and design review Q2-Q5 ask for an offset trim whose
two codes around the one the search ends on trip within twice the nominal step of each other at every
seed, corner and wire load. Other asks: step at most 4 mV, range at least +-100 mV at zero reference at
tt, at least +-80 mV in use at positions 1 and 7 (ss, wl 2, xss_cold), no decoder, at most 45 device
lines. The cell committed here (commit 6bea6f8, spice/sacmp.sp) meets the tt block figures and cuts the
lines to 40. It does **not** meet the asks on gaps and ranges in use. The gaps are smaller than the
binary fin-unit trim's, not gone. At ss with wl 2 the range runs out, and at positions 1 and 7 in use it
is far short. The last section says why a 6-bit trim of this kind cannot reach those ranges.

All runs are by hand, 2026-12-22 21:45-23:45 UTC, on this worktree, with other helpers' runs sharing the
machine. The drafts live in build/ (not committed); each draft is named below by what changed from the
committed cell.

## How the trips were read

- **No mismatch.** The block bench's bisection (`trips` of bench/blocks/sacmp.py), called by a throw-away
  script build/gen/tr.py. It gives each comparator its own 100 ohm from the CK source. In the block
  bench, 32 comparators share one 100 ohm, and a trip read in a deck of 64 codes differs by up to 2.4 mV
  from the same code read alone (code 17: -47.9 against -45.5 mV). Isolated, a code reads the same in a
  deck of 5 as alone (to 0.01 mV).
- **The step over the mismatch run.** The lead's offset bench of branch offset-cost, commit bb8de3d (not
  on main yet), copied to build/gen/offset_new.py. It bisects the trips at codes c - 1, c and c + 1 of
  the search's code c and keeps the nearer of c and c + 1. Command, with PYTHONPATH=bench:
  `.venv/bin/python build/gen/offset_new.py --corner C [--wl 2] --position J --seeds 1-56 --decks 4 --jobs 3`.
  Its trips at c - 1 often read -5.50 mV, one bracket for many seeds; the steps c - 1 -> c below are that
  bench's, taken as printed.
- **The mismatch split by device.** A wrapper of the same bench, build/gen/off_sel.py (ONLY=/EXCEPT=,
  device-name patterns). Draws outside the set are set to zero; the draws themselves are the bench's.

## The committed cell

A unit is a resistor (205 kohm x rscale; ideal in this kit, so without mismatch) from A or B to a one-fin
NMOS switch. The switches join at Z, and Rzs (580 ohm x rscale) ties Z to the tail node S. The code map
is the binary trim's: T4..T0 put 2^k units on B, T5 low puts 32 on A, code 32 has no switched unit on.
There is a dummy on B, and 4 fixed units on each side that are always on. The T5 inverter is 16 fins
with 60 fF. The tail is 10 fins and the precharge devices 3 fins, so the CK pin stays at 1.645 fF. Cz is
1 fF on Z. Device lines: 45 -> 40. Reasons:

- **Not to a CK-gated node of their own (the lead's first direction).** That node (Z) rises in
  precharge, as far as the switches' threshold. How far depends on the code: 0.12 V with one unit on,
  0.49 V with 31. The CK device must then pull it down. The units lost 45-65 % of their effect from 1
  to 31 units on, and the CK device that cut this to 20 % (32 fins) took the CK pin from 1.65 to
  3.53 fF.
- **Not straight to S.** The units' current lifts S and starves the pairs, so a unit is worth more the
  more units are on: steps 2.6 -> 7.4 mV, 31 -> 32 the largest.
- **Rzs** drops more as the units' current grows. Its 580 ohm offsets the starving.
- **The fixed units** keep the first switched units off the steepest part (32 -> 33: 4.3 -> 3.2 mV).
- **The tail of 10 fins** brings resolve at ss back under 60 ps at code 0 (71.7 ps with 8 fins). The 3-fin
  precharge devices pay for its two fins on CK.
- **The strong T5 inverter with its 60 fF** makes T5B as stiff as the ideal T pins of the bench. With
  4 fins and 20 fF, bit 5 read one mV off.
- **Cz.** Without it, the transient of two 14-seed offset decks stopped on its first step (1e-24 s,
  at a T pin's source).

**Block bench** (`.venv/bin/python bench/blocks/sacmp.py --corner tt --quick`, commit 6bea6f8, the bench's
shared CK): trip at code 32 -0.02 mV, hysteresis 0.00 mV, trim -110.92 / +109.37 mV, resolve 2 mV 42.76 ps
at tt and 52.64 ps at ss (58.62 before), kick 5.586 mV on a 10 fF node (5.42 before; budget 5),
differential 0.497 mV, power 0.03656 mW (0.0287 before; budget 0.05), CK pin 1.645 fF (contract 1.65),
INP 0.732 / 0.889 fF, threshold_err_j1 / j7 -3.14 / +4.97 mV.

**Steps at every code, no mismatch** (build/gen/tr.py, isolated CK, after a decision high; range from
code 32's trip):

| corner | code 0 / 63 | steps | note |
|---|---|---|---|
| tt | -112.7 / +106.8 mV | 3.30-3.81 mV, one 1.83 (46 -> 47) | the 1.83 is memory (below) |
| ss | -91.6 / +94.0 | 2.78-3.37, one 0.92 (19 -> 20) | the cell without Cz |
| ff | -118.9 / +115.9 | 3.30-4.43 | the cell without Cz |
| ss, wl 2 (R 190 kohm, Rzs 700) | -81.0 / +84.0 | 2.3-3.3, 5.38 at 31 -> 32 | a stronger draft |

**Memory of the last decision** (tt, no mismatch: the trip after a low decision minus the trip after a
high one). The value is 0.6-2.3 mV at codes 0-18 and 47-63, and within 0.2 mV at codes 19-46. The fin-unit
cell had 0.16 mV on average at code 32 (note "offset: what the search at zero input misses at position
4"). Off-unit nets hang on A or B through their resistor (about 40 ps) and do not quite recover in the
125 ps of precharge. The jumps in the memory (18 -> 19, 46 -> 47) are not explained.

## Over the mismatch run (position 4, seeds 1-56)

| cell | corner | worst after trim | steps either side of c, min / max | step c -> c + 1, max | seeds at an end code | CPU-s |
|---|---|---|---|---|---|---|
| fin units (commit aa519ac) | tt | 9.25 mV | -22.75 / +31.75 | 27.00 | 0 | 150.2 |
| fin units | ss, wl 2 | 8.75 | -22.25 / +29.25 | 26.00 | 0 | 128.4 |
| committed | tt | 2.25 | -14.75 / +13.50 | 13.50 | 0 | 132.4 |
| committed | ss | 5.25 | -3.75 / +21.00 | 21.00 | 0 | 136.7 |
| committed | ff | 2.75 | -13.75 / +8.75 | 5.50 | 0 | 111.3 |
| committed | ss, wl 2 | **21.25** | -6.75 / +16.50 | 16.50 | 7 | 116.6 |
| committed, four-fin switches (R 240 k, Rzs 760) | tt | 6.75 | -17.75 / +17.50 | 17.50 | 0 | 100.5 |
| committed + 32 + 32 units on T5 (42 lines) | tt | 5.25 | -2.50 / +10.50 | 10.50 | 0 | 167.0 |

Positions 1 and 7 at ss with wl 2 (the same seeds) stopped on trips beyond the +-64 mV window:

| position | seeds at the window's edge | seeds at an end code |
|---|---|---|
| 1 | 6 | 6 (up to -63.75 mV left at code 63) |
| 7 | 8 | 6 (up to +63.75 mV left at code 0) |

**The row at tt** (the same bench, `--corner tt --seeds 1-200 --decks 16 --jobs 3`, 480.7 CPU-s): worst
after trim 34.25 mV (position 6), 29.25 / 28.75 / 15.75 / 2.25 / 13.75 / 34.25 / 27.25 mV at positions
1-7, sigma 9.45 mV, untrimmed sigma 22.2 mV, largest step c -> c + 1 19.0 mV, no seed at an end code.
The outer positions keep the weighting that calibration at zero reference cannot see (architecture,
section 3; calmux is not wired yet). The fin-unit cell gave 45.25 mV in run CI-1dbff4a, with the
committed bench's one-sided search.

- At tt and ff every large step is the carry 31 -> 32, in either direction: a gap or an overlap. The
  nearer code hides the overlaps. A gap leaves half of itself.
- At ss, steps of 7-15 mV also appear at codes 34, 36 and 37, beside steps near 0. That pattern fits a
  memory of a few mV at ss more than gaps.
- With wl 2 at ss, 7 seeds reach code 0 or 63 at position 4.

**The mismatch split** (committed cell without Cz, tt, position 4, wrapper build/gen/off_sel.py):

| mismatch on | seeds | steps either side of c, min / max |
|---|---|---|
| the trim's devices (switches, inverter, fixed units) | 1-28 | -6.25 / +10.25 |
| the fixed units and the inverter | 15-42 | +2.25 / +5.00 |
| the switches only, 1 fin a unit | 1-28 | -7.25 / +9.75 |
| the switches only, 2 fins a unit | 1-28 | -1.25 / +7.75 |
| the switches only, 4 fins a unit | 1-28 | +3.25 / +6.50 (nominal 4.96) |

## Cause

1. **The switches set the current at the start of each evaluation.** In precharge, S and Z rise until
   the switches stop conducting, a threshold below their gates. So every evaluation starts with the
   switches at their threshold. Their 26 mV / sqrt(fins) then counts fully, while the pairs take their
   decision. Four fins a unit bring the switches' part within the rule. It does not help the whole
   (next point).
2. **The carry 31 -> 32 moves the comparator's operating point.** At code 31, 63 units and the 8 fixed
   ones draw through the tail; at code 32 only the fixed ones do. The pairs' current, S and the first
   phase change, and with them the offset that the pairs' and the latch's mismatch give. That is the
   weighting of the outer positions (note "offset: why the code found in CAL misses at the outer flash
   positions"), here between two codes. With four-fin switches, the carry still spreads -17.75 to
   +17.50 mV over the run.
   - Keeping the operating point fixed across the carry (32 + 32 balanced units switched on by T5, so
     that the units' total current rises by one unit a code) made the steps at every code 3.08-3.52 mV
     without mismatch.
   - Its 64 more off-unit nets raised the memory, and the steps over the run scattered at every code.
   - Steering bits 3-5 between A and B (45 lines) and NMOS units on B against PMOS units on A (42 lines)
     were tried without mismatch and dropped: carries off by -13 to +29 mV, and code 32 at +224 mV.
3. **The unit's effect falls with the corner and with the position.** It is about a current through a
   resistor, against the pairs' gm.
   - At ss with wl 2 the range at position 4 is -83.7 / +86.1 mV, against -112.7 / +106.8 at tt.
   - At the taps of positions 1 and 7 (ss, wl 2) it is -42.6 / +60.2 and -60.8 / +48.6 mV. Each read is
     codes 0, 32 and 63 with REFP - REFN = (j - 4) x 60 mV: build/gen/tr.py --corner ss --wl 2 --pos J.
   - At the cold crossing xss_cold (ss, 0 C, 0.665 V, rscale = cscale = 1.15, wl 1), the same reads give
     -71.2 / +91.9 mV at position 1, -92.8 / +73.4 at position 7 and -100.0 / +100.2 at position 4.
     Command: `SIGNOFF_CORNER=xss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0
     SIGNOFF_RSCALE=1.15 SIGNOFF_CSCALE=1.15 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python build/gen/tr.py
     --corner env --pos J --codes 0,32,63`. So the hot slow corner with wl 2 is the short one, not the
     cold one.
   - The units return to S. At the outer positions S rides higher, so a unit's current falls, as the fin
     units' did (0.56 of position 4's gain there).

## What a 6-bit trim cannot do, and what the lead must decide

- At steps of at most 4 mV, 63 steps span at most +-126 mV.
- The range in use at positions 1 and 7 must be at least +-80 mV (ss, wl 2, cold). So the unit's effect
  there must be at least 0.63 of position 4's, even with every step at the 4 mV limit. Position 4 itself
  needs about 4 sigma of 26 mV at ss with wl 2.
- This cell gives about 0.5-0.7 at the outer positions and loses about 20 % from tt to ss with wl 2.
- So, as designed, the trim must either grow a bit (T6, OS of 7 bits: pins of sacmp, rx_afe, offset_cal,
  rx_regs and the datasheet) or get a unit whose effect holds with the position and the corner. The
  brief says to stop before changing pins, so this was not built.
- A unit whose current does not pass through S (a CK-gated return of its own) would hold its effect at
  the outer positions. Its cost here is on the CK pin (3.5 fF for a linear trim) or in the steps'
  linearity.

## The planted fault

bench/faults/offset_drop_trim_bit.patch is remade on this cell: bit 3's switch gate on VSS, an 8-unit gap.
Bit 2's four units (11.6-15 mV over the corners) would not clear the 12 mV row at ss.
`patch -p1 --dry-run < bench/faults/offset_drop_trim_bit.patch` applies from the worktree's root.

Failing case, on a scratch copy of commit 643d070 with the patch applied, tt, position 4, seeds 1-56,
4 decks, 3 jobs:

| bench | with the patch | without | CPU-s |
|---|---|---|---|
| committed offset bench (`.venv/bin/python bench/offset.py --corner tt --position 4 --seeds 1-56 --decks 4 --jobs 3`) | 34.750 mV | 5.750 mV (build/q_old_tt_p4) | 75.1 |
| the lead's bench of commit bb8de3d (nearer code) | 16.750 mV, largest step c -> c + 1 40.5 mV | 2.250 mV | 160.1 |

The row itself fails without the fault at the outer positions, so the sign-off cannot catch it yet
(pending row lane:faults:offset_drop_trim_bit).

## Left open

- No gap: the carry 31 -> 32 (operating point, and switches at their threshold).
- The range at ss with wl 2, and in use at positions 1 and 7 (ss with wl 2, and one side of each at xss_cold).
- The memory of up to 2.3 mV at the end codes, and the scattered steps at ss.
- Kick 5.59 mV against 5.
- The block bench's shared CK (2.4 mV between decks).

## The memory at ss: the precharge back to four fins (commit d66362f)

**Seen.** The committed cell read 1.83 mV of hysteresis at ss at code 32 (block bench), bench model's
decision-based noise estimate at ss came out at 8.41 mV (note "Model: comparator 4's offset on seeds fixed
before their results, and the lane's stated nominals"), and at ss with wl 2 seven of 56 seeds at position 4
ended at an end code (21.25 mV).

**Cause.** The precharge devices had gone from 4 fins to 3 to pay for the tail's two extra fins on CK. With
the off units' nets hanging on A and B behind their resistors, 3 fins no longer reset A, B and those nets
within the 125 ps low phase at ss, so each decision started from what the last one left.

**Fix.** The precharge devices back at 4 fins. By hand on a scratch copy of commit 177b059 with only that
change, 2026-12-23 00:00-00:07, other runs sharing the machine:

| figure | 3 fins (committed cell) | 4 fins | command |
|---|---|---|---|
| hysteresis at code 32, ss | 1.83 mV | -0.44 mV | `.venv/bin/python bench/blocks/sacmp.py --corner ss --quick` |
| trim at ss, code 0 / 63 | -97.13 / +99.50 mV | -110.53 / +109.45 mV | the same |
| resolve 2 mV at ss | 52.68 ps | 56.78 ps | the same |
| kick on 10 fF, ss / tt | 3.89 / 5.59 mV | 4.24 / 5.84 mV | the same, and `--corner tt --quick` |
| CK pin at tt | 1.645 fF | **1.762 fF** (contract 1.65) | `--corner tt --quick` |
| offset bench, ss wl 2, 200 seeds: worst; position 4; seeds at an end code | not run (56 seeds at position 4: 21.25 mV, 7 at an end code) | 53.25 mV; 3.25 mV; 0 | `.venv/bin/python bench/offset.py --corner ss --wl 2 --jobs 2` (371.8 CPU-s) |
| bench model at ss: comparator noise; eye width | 8.41 mV; 0 UI (the helper's run on the fixed seed set) | 2.78 mV; 0.32 UI (that commit's model: seeds 1-24 and 41, 136) | `.venv/bin/python bench/model.py --corner ss` |

Left open by this fix: the CK pin 7 % over phgen's contract (phgen's CKC driver was sized for 1.65 fF: the
flash, trim and lane benches run with it in the next sign-off run), the kick over 5 mV at tt, the carry's
spread, and the range in use at positions 1 and 7 (not run again with 4 fins).
