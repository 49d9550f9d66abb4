# sacmp: a trim without gaps (issue "Offset after trim, 1", items 1 and 5): resistor units, then steered units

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

## Steered units: bits 5..3 move units between A and B, in cells of four units (branch steer)

**Seen.** Between codes 31 and 32 the binary trim of resistor units switches 63 units off, so the units'
total current through the tail changes by 63 units. Over the mismatch run at position 4, the steps on
either side of the search's code spread from -10.25 to +13.50 mV at tt and up to +20.00 mV at ss with wl 2.
Every step outside 0-7.25 mV is at 31 -> 32 (the committed cell as it stood, first rows of the table below).
The rule is twice the nominal step, about 7 mV.

**Cause.** The units' total current sets S and the pairs' operating point, and with them the offset that
the pairs' and the latch's mismatch give (section "Cause" above, point 2). A step that changes the total
moves that offset by a different amount for every seed.

**Fix.** Bits 5..3 are steered. A steered bit k has two groups of 2^(k-1) units, one on B switched by Tk
and one on A switched by its complement. Flipping Tk moves 2^k units of B - A and leaves the total as it
was. Bits 2..0 stay plain (2^k units on B), so the total is 32 to 39 units at every code (39 -> 32 at each
carry into bit 3). The T4 and T3 complements come from two inverters beside T5's. The switches have four
fins a unit (the mismatch split above). The ports are unchanged, so no instance, bench or model deck
changes. The cell has 45 device lines (N), against 40; counting R and C too (without the Cw_ loads), 66
against 58. A second fix followed (below): a cell carries four units, not one.

**Weighting and centring.** With B - A counted in units, a plain bit j adds 2^j b_j, a steered bit k adds
(2 b_k - 1) 2^(k-1), and fixed units F on A subtract F. The sum is code - (4 + 8 + 16) - F. So code 32 sits
at zero with F = 4 on A, and every code step moves B - A by exactly one unit. A draft with groups of 2^k
units a side doubles the steered bits' weight. Every carry into bits 3..5 then moves B - A by 9 units
instead of 1: +8 units, about +27 mV, matching the +29 mV of the earlier draft (section "Cause" above).
Code 32 then lands wherever the A groups and the fixed units put it (+8 units with the old fixed units,
balanced 4 and 4). That draft's netlist is not in the tree, so its +224 mV at code 32 cannot be traced
here. At 3.45 mV a unit that is about 65 units off centre, more than wrong weights alone give.

**Cells of four units.** With one unit a cell, an off cell's net hangs on A or B behind 255-305 kohm. Its
wire (0.15 fF x wl a cell) and its switch's drain do not recover within the precharge at ss with wl 2.
In steady cycling the trim there then lost about 40 % of its range:

| cell | codes 0 / 63, two cycles from the operating point | the same after 8 cycles of one decision |
|---|---|---|
| committed cell, ss wl 2 | -91.4 / +96.9 mV | -65.1..-71.8 / +63.0..+69.7 mV |
| f (one unit a cell), ss wl 2 | -96.0 / +101.0 mV | -55.8..-62.7 / +61.8..+67.4 mV |
| f, ss wl 2, the unit nets without wire load (a check only) | -139.9 / +123.5 mV | -139.9 / +123.5 mV |
| f, ss wl 1 | -104.2 / +102.7 mV (block bench) | -93.6..-98.1 / +92.1..+95.7 mV |

(`build/gen/trw.py --corner ss --wl 2 --codes 0,32,63 --pre -50|50 --w 8`: the block bench's trips() with
8 cycles at the first decision's input before the read.) The block bench's two-cycle reads, which the note
above and commit b196087's message used for the range at positions 1 and 7, overstate the range at ss with
wl 2. That message's -86 / +86 and -81 / +92 mV do not hold in cycling: there they are -43..-53 / +45..+49
mV at position 1 and -34..-39 / +49..+56 mV at position 7, and the committed cell gives -47..-56 / +41..+46
and -43..-48 / +46..+55 mV.

A cell of four units (ru/4 and a 16-fin switch, one net of 0.15 fF x wl) has a quarter of the resistance
behind the same wire. Bits 5..2 and the fixed units are then 1 to 4 cells. Bit 1 is one cell of two units,
bit 0 one cell of one, and both were weak: bit 0 read 0.7 of a unit. Their resistors are cut to 0.90 x ru/2
and 0.81 x ru. The offset bench draws each switch line's mismatch from its fins and m (26 mV /
sqrt(16 x m)), the same spread as four one-unit cells.

**Attempts.** Every run was by hand on 2026-12-23, 02:31-03:50 UTC, in this worktree, with up to nine of
this session's ngspice runs sharing the 8 cores (so CPU-s run high against a run alone). Each draft was
written by a throw-away script (not committed), run with `BADSINC_DRAFTS=build/drafts/NAME`:
`build/gen/mk.py NAME --side ab|z|split --fins F --ru R --rzs RZS --invk K --ctk C [--cell N --r01 X --r0 Y]`.
invk and ctk are the inverters' fins and capacitance for each switch fin they drive.
- The offset bench:
  `.venv/bin/python bench/offset.py --corner C [--wl 2] --position 4 --seeds 1-56 --decks 4 --jobs 3 --dir build/off_NAME_C`.
- Trips without mismatch, each comparator with its own 100 ohm from CK: the block bench's trips() called
  by `build/gen/tr.py --corner C [--wl 2] [--pos J] --codes LIST|all [--pre +-50]`.

| cell | corner | steps either side of c, min / max (mV) | step c -> c + 1, max | position 4's worst | seeds at an end code | device lines | offset bench CPU-s |
|---|---|---|---|---|---|---|---|
| committed cell (binary, 4-fin precharge) | tt | -10.25 / +13.50 | 13.50 | 1.75 | 0 | 40 | 103.6 |
| committed cell | ss, wl 2 | -1.75 / +20.00 | 20.00 | 5.25 | 0 | 40 | 71.2 |
| a: bits 5..3 steered, switch on the A/B side (one net a group), 1 fin, 205 k, Rzs 580 | tt, no mismatch | trim reversed: code 0 +26.1 mV, code 63 -31.2 mV | - | - | - | 45 | - |
| b: as a, switch on the Z side | tt, no mismatch | code 0 -117.2, code 63 +109.2; carries 7 -> 8 5.13, 15 -> 16 4.65 | - | - | - | 45 | - |
| c: b with Rzs 690, inverters 0.5 fin and 1.875 fF a switch fin | tt | +0.25 / +12.50 | 12.50 | 7.75 | 0 | 45 | 90.5 |
| c with 2 fins a unit | tt | +2.00 / +9.50 | 9.50 | 6.75 | 0 | 45 | 89.3 |
| c with inverters of 2 fins a switch fin | tt | +0.25 / +12.00 | 12.00 | 3.25 | 0 | 45 | 98.4 |
| d: c with inverters 1 fin and 0.5 fF a switch fin | tt | +0.75 / +12.50 | 12.50 | 3.25 | 0 | 45 | 94.4 |
| d with 2 fins a unit (inverters 0.5 / 0.5) | tt | +2.00 / +9.00 | 9.00 | 2.25 | 0 | 45 | 107.8 |
| d with 4 fins a unit, 205 k (about 4.3 mV a step) | tt | +2.50 / +6.50 | 6.50 | 2.25 | 0 | 45 | 98.7 |
| e: 4 fins, 260 k | tt | +1.75 / +4.50 | 4.50 | 2.75 | 0 | 45 | 89.6 |
| e | ss, wl 2 | -0.25 / +7.25 | 4.00 | **10.75** | 0 | 45 | 88.4 |
| e | ff | +1.25 / +4.25 | 4.00 | 1.25 | 0 | 45 | 90.2 |
| 3 fins, 250 k | tt | +1.75 / +5.50 | 5.50 | 1.25 | 0 | 45 | 87.2 |
| f (commit b196087): 4 fins, 255 k, Rzs 720, inverters 0.25 fin and 0.25 fF a switch fin | tt | +1.75 / +5.50 | 5.50 | 2.75 | 0 | 45 | 107.2 |
| f | ss | -1.75 / +6.75 | 5.50 | 2.75 | 0 | 45 | 108.7 |
| f | ss, wl 2 | -1.50 / +7.25 | 5.00 | **10.75** | 0 | 45 | 97.3 |
| f | ff | +2.25 / +4.25 | 4.00 | 1.25 | 0 | 45 | 99.0 |
| f with 6-fin precharge devices (a check only: CK pin) | ss, wl 2 | -1.00 / +5.25 | 4.00 | 7.75 | 0 | 45 | 98.5 |
| g: f in cells of four units, 290 k, Rzs 650, bits 0 and 1 at 0.9 | tt | +1.25 / +5.00 | 5.00 | 1.75 | 0 | 45 | 107.3 |
| g | ss, wl 2 | +0.25 / +8.00 | 8.00 | 2.75 | 0 | 45 | 103.2 |
| g | ff | stopped: the bench failed an operating point that source stepping then found ('gmin stepping failed') | - | - | - | 45 | - |
| k: g at 305 k, bit 0 at 0.81, Cz 1 fF | tt | +1.25 / +4.25 | 4.00 | 1.25 | 0 | 45 | 116.2 |
| k | ss | +1.75 / +6.50 | 6.50 | 2.75 | 0 | 45 | 86.5 |
| k | ss, wl 2 | +0.75 / +7.00 | 7.00 | 2.75 | 0 | 45 | 108.8 |
| k | ff | stopped: one deck on 'Timestep too small' down to 2.9 ps | - | - | - | 45 | - |
| **k2, committed here**: k with Cz 2 fF | tt | +1.25 / +4.50 | 4.50 | 1.75 | 0 | 45 | 152.2 |
| k2 | ss | +2.00 / +6.00 | 6.00 | 2.75 | 0 | 45 | 139.2 |
| k2 | ss, wl 2 | +0.75 / +7.50 | 7.50 | 2.75 | 0 | 45 | 115.0 |
| k2 | ff | +0.75 / +4.25 | 4.00 | 1.75 | 0 | 45 | **268.0 (8 reruns)** |
| k2 with inverters of half the fins, Cz 2 / 1 fF | ff | +0.75 / +4.50, +1.25 / +4.25 | 4.50, 4.00 | 1.75, 1.75 | 0 | 45 | 312.4, 332.0 (7 reruns each) |

What the attempts showed:
- **Switch on the A/B side (a).** An off unit then hangs on Z, but the trim ran the wrong way and was not
  monotonic. With four fins (ss, wl 2) the trip moved the wrong way too, and the trips after a high and
  after a low decision differed by 4-21 mV. In precharge the on unit's net rises to a threshold below vdd,
  like Z. As A or B falls below it in the evaluation, the switch conducts backwards and the unit gives its
  net's charge back into A or B. Dropped.
- **The carries of the plain bits (b).** When the plain bits' 7 units go off, the total falls, and every
  unit's effect changes with it. The change shows in proportion to B - A, at 7 -> 8 and 55 -> 56.
  - Rzs sets the sign. With one fin a unit at tt, 7 -> 8 / 55 -> 56 were 5.13 / - mV at 580 ohm, 1.94 /
    5.02 mV at 800 and -0.51 / 6.04 mV at 1100.
  - With four fins: 3.92 / 3.73 mV at 690 ohm, 2.93 / 4.58 at 800; at ff, 4.98 / 3.22 at 690 and 3.63 / 4.21
    at 800.
  - No one value sets tt, ss and ff alike.
- **The inverters (c, d).** With 3.75 fF a fin of inverter, T3B and T4B were late for the search's step of
  bit 3. Four seeds ended at code 39 with the trip at 40 still 4.25-7.75 mV below zero. The offset bench
  leaves an unused cycle only after bit 5. Stronger or less loaded inverters mended it.
- **Fins a unit.** With 1 or 2 fins, one seed (8) kept a carry 31 -> 32 of 12.5 / 9.0-9.5 mV. That is the
  switches' own mismatch: three groups flip there. With 4 fins the largest step over the run is 4.25-5.5 mV.
- **f at ss with wl 2.** Seed 26 ended at code 7 with -10.75 mV at codes 7 and 8. The same seed's static
  trips (two cycles) gave -45.0 mV at code 7 and its right code near 20. In cycling, the unit nets' lag
  above made the trim too weak there. The cells of four units (g, k, k2) bring that seed and position 4
  to 2.75 mV.
- **Cells of four units at ff.** Every ff deck stopped on "Timestep too small" at 4.5 ps and ran at 3.6 or
  2.9 ps (the bench's reruns). With Cz 1 fF one deck stopped at 2.9 ps too. Cz 2 fF and weaker inverters
  did not remove the reruns. The figures are as at tt; the CPU is about 2.7 times f's.

**The cell committed here (k2), no mismatch.**
- Block bench, tt (`.venv/bin/python bench/blocks/sacmp.py --corner tt --end-codes`):
  - trim -117.83 / +114.87 mV; steps 2.555-4.700 mV, monotonic
  - trip at code 32 -2.20 mV, hysteresis -0.11 mV (-0.44 before at ss; f -1.10)
  - threshold_err_j1 / j7 +1.40 / -1.87 mV, CAL error 0.48 mV
  - resolve 2 mV 46.42 ps at tt and 58.87 ps at ss (56.78 before)
  - kick 5.993 mV on 10 fF (5.84 before; budget 5), power 0.03708 mW (0.03758 before)
  - CK pin 1.762 fF (the same; contract 1.65), INP 0.736 / 0.889 fF, noise 1.698 mV
  - at codes 0 / 63: kick 5.028 / 7.076 mV, power 0.03725 / 0.03853 mW, noise 3.006 / 1.690 mV.
  - Resolve at codes 0 / 63: 545.53 / 50.08 ps at tt and 557.53 / 62.71 ps at ss. The 545-558 ps at code
    0 is the first timed cycle, whose OUTN was already high from the decision out of the operating point.
    The later cycles at code 0 took 45.5-47.9 ps at tt and 57.5-59.6 ps at ss (the decks' rs2..rs4). At
    code 63, ss, the worst cycle is 62.71 ps, against 60.
- Block bench, ss (`--corner ss --quick --end-codes`): trim -121.02 / +117.91 mV, resolve 2 mV 58.87 ps,
  kick 4.756 mV, power 0.03157 mW, CK pin 1.564 fF. At code 63 resolve takes 63.19 ps; at code 0 the figure
  is 557.31 ps, the first cycle as at tt. Kick at codes 0 / 63 is 3.998 / 5.686 mV.
- Each code alone at tt (`build/gen/tr.py --corner tt --codes all`): steps 2.67-4.36 mV, monotonic, with
  codes 0 and 63 at -112.1 and +108.5 mV from code 32. That is 3.50 mV a code, the step now in the
  behavioural view (spice/behavioural/sacmp.sp; 3.45 mV before). The steps run 3.3-3.4 mV about code 32
  and 3.9-4.4 mV at the ends. The carries into bit 2 are 2.7-3.5 mV, because bits 0 and 1 are a little
  strong.
- Each code alone at ff (`--corner ff --codes all`): steps 2.27-4.50 mV, monotonic, with codes 0 and 63 at
  -110.6 and +107.2 mV from code 32. The carries into bit 2 (2.3-3.0 mV) and the ends (4.2-4.5 mV) are
  wider apart than at tt.
- Range in use at the taps, ss with wl 2, after 8 cycles of a low decision (`build/gen/trw.py --corner ss
  --wl 2 --pos J --codes 0,32,63 --pre -50 --w 8`; offset about the ideal threshold at codes 0 / 32 / 63):

  | position | code 0 | code 32 | code 63 | span against position 4's |
  |---|---|---|---|---|
  | 1 | -91.6 | +1.8 | +100.0 | 0.95 |
  | 4 | -100.0 | +2.5 | +101.7 | 1 |
  | 7 | -99.3 | +6.6 | +91.6 | 0.95 |

  Both outer positions reach +-80 mV in use, with 11.6 mV to spare on their short side. The unit keeps
  0.95 of its effect there, against 0.5-0.7 for the committed cell. The same reads on the committed cell
  give -47..-56 / +41..+46 mV at position 1 and -43..-48 / +46..+55 mV at position 7. The trips after 8
  high decisions were not read for this cell, and xss_cold was not run.

**Memory of the last decision** (the trip after a high decision minus the trip after a low one, no
mismatch, two cycles: `build/gen/tr.py ... --pre -50` and `--pre 50`):

| cell | tt, code 0 / 63 | ss wl 2, code 0 / 32 / 63 |
|---|---|---|
| committed cell | -1.50 / -1.43 | -8.42 / -5.71 / -8.42 |
| e (one unit a cell, 260 k) | -3.04 / -2.53 | -7.76 / -3.81 / -6.37 |
| e, the off side's unit nets without wire load (a check only) | -0.44 at 0 (B side), -0.40 at 63 (A side) | - |
| f | - | -7.87 / -3.84 / -6.45 |
| 2 fins, 240 k / 3 fins, 250 k | -2.31 / -1.79, -2.75 / -2.23 | - |
| resistor split across the switch, 3/4 on the A/B side | -2.23 / -1.83 | -11.79 / -7.58 / -9.48 |
| e / f with 6-fin precharge devices | -1.83 / -1.50 | -5.90 / -3.44 / -4.80 |
| c4 (cells of four, 255 k, 8 cycles) | - | -2.67 at 0, -1.94 at 63 |

**The planted fault on this cell.** bench/faults/offset_drop_trim_bit.patch is remade. Bit 3's B-group
switch gets its gate on VSS and its A-group switch on VDDA, so T3 changes nothing. `patch -p1 --dry-run <
bench/faults/offset_drop_trim_bit.patch` applies from the worktree's root. The failing case was run with the
patched cell as a draft (tt, position 4, seeds 1-56, 4 decks, 3 jobs):
- With the patch: worst 14.25 mV against the 12 mV row, steps on either side of c -23.75 to +31.00 mV,
  107.7 CPU-s.
- Without it: 1.75 mV.

**Not met.**
- **Step at most 4 mV.** Codes read alone: 2.67-4.36 mV at tt (above 4 only at codes 0-1, 5-6 and 57-62) and 2.27-4.50 mV at ff. The block bench reads 4.700 mV at tt (shared CK).
  The largest steps are at the ends of the range (the trip bends with B - A) and at the plain bits'
  carries.
- **Twice the nominal step over the run.** ss with wl 2 reaches 7.50 mV (c -> c + 1, one seed, a carry of
  the plain bits). The limit is about 6.6 mV there.
- **Resolve at ss at code 63:** 62.71 ps against 60.
- **Kick** 5.99 mV at code 32, 7.08 mV at code 63, against 5.
- **CK pin** 1.762 fF against 1.65.
- **Offset bench CPU at ff:** about 2.7 times, from reruns at smaller steps (table). The figures are
  right; the cost is not.
- **Not run:** xss_cold; positions other than 4 over the mismatch run; 200 seeds; the lane and eye-map
  decks. Their sacmp instances (28 in a lane deck) each carry 5 more device lines, 12.5 % more.

## The range in use, as the offset bench reads it (2026-12-23)

The offset bench now prints the range in use without mismatch at the taps of positions 1, 4 and 7 (the
offset at codes 0 and 63 against the ideal threshold, each read after four decisions at -50 mV: note
"Offset bench: faults of the first decks and the run's cost"). On the cell committed here, by hand
(`bench/offset.py`'s range_in_use alone, 2026-12-23):

| corner | position 1, code 0 / 63 | position 4 | position 7 |
|---|---|---|---|
| tt | -111.33 / +112.11 mV | -112.89 / +105.08 | -121.48 / +99.61 |
| ss, wl 2 | -92.58 / +101.17 | -100.39 / +101.95 | -99.61 / +92.58 |
| xss_cold (SIGNOFF_* as bench/crossed.py sets them) | -104.30 / +109.77 | -108.20 / +101.95 | -117.58 / +94.92 |

So the range in use meets +-80 mV at positions 1 and 7 at ss with wl 2 and at the cold crossing. Read after a
single decision from the operating point, the resistor-unit cell before this one gave -76.95 / +75.39 and
-72.27 / +87.11 mV at ss with wl 2; in cycling that cell gave -47..-56 / +41..+46 mV at position 1 (section
"Steered units", "Cells of four units"), so a read from the operating point overstates the range there.
