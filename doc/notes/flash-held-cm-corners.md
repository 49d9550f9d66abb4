# flash: the held CM at the decision still moves with the corner (row flash_thresholds, open)

**Seen.** After note "flash: common-mode kick" the row's figure was 8.7 / 32.9 / 25.0 mV at tt / ss / ff:
the outer thresholds compressed at ss (held CM above the ladder's centre) and expanded at ff (below it).
A probe of the flash bench's deck (comparator 4 searched near zero input for 50 cycles, the held CM read
at every CKC rise; scratch, not kept) on the committed cells: settled CM 469.6 mV at ss (36 cycles to
settle within 2 mV) and 453.9 mV at ff (16 cycles), against VCMH = 450 mV; the CM averaged over the hold
is 3.2 mV (ss) and 7.4 mV (ff) below the CM at CKC's rise. The bench's own `held_cm_mv` (a mean over the
searches, outer comparators with +-180 mV held) reads 3-6 mV lower than the probe.

**With the integrator's local drivers** (note "integ: the reset overlapped the window ..."), as a draft:

| run | threshold_err_mv | j1 / j4 / j7 (mV) | held_cm_mv | probe: settled CM at CKC (mV) |
|---|---|---|---|---|
| `python3 bench/flash.py --corner ss` | 19.97 (32.91 before) | +19.97 / +0.24 / -17.34 | 458.2 (466.5) | 463.5 (469.6) |
| `python3 bench/flash.py --corner ff` | 59.86 (25.02 before) | -46.98 / -0.65 / +59.86 | 439.7 (447.9) | - (453.9) |
| `python3 bench/flash.py --corner tt` | 17.80 (8.71 before) | -13.31 / -0.71 / +17.80 | 445.3 (456.5) | 455.4 |

Two more drafts on top of the drivers, flash bench only (no lane run):

| draft | tt | ss | ff |
|---|---|---|---|
| the CM detector enabled from its own 1-fin INT inverter, as before the drivers | - | 22.61 (held CM 461.1) | 40.78 (443.1) |
| the reference resistor RD3 6.8 kohm instead of 7.5 kohm (the candidate) | **5.99** (452.7) | 25.32 (462.2) | 31.26 (448.7) |

With RD3 at 6.8 kohm the row is met at tt and stays unmet at ss and ff, as before the drivers (worst
31.26 mV against 32.91); ss is 7.6 mV better and ff 6.2 mV worse than before.

The drivers moved the held CM 8-11 mV down at every corner: better at ss, worse at tt and much worse at ff, where the
thresholds moved ~4.2 mV per mV of CM (~1.6 at ss; from these two pairs of runs). The likely cause is the detector's enable: INTB now
comes from the 3-fin first stage of the INT buffer, so the detector starts earlier in the hold, while the
aperture's tail still pulls the CM down, than with the former 1-fin inverter (not separated by a run).

**Why a uniform shift cannot close the row.** ss needs the CM ~8-10 mV lower and ff ~10 mV higher; at
these sensitivities any common offset of the detector trades one corner for the other (the best uniform
shift leaves about 33 mV at one of them, a linear estimate from the same runs). The detector's balance itself moves 16-19 mV from ss to ff. Its parts
(note "integ: common-mode restoration"): a deliberate static offset (reference side 4 fins on 7.5 kohm
against two 2-fin sense devices on 20 kohm each), which scales with the devices' headroom; the mirror
diode's settling at each enable; the mirror's leak while disabled; square-law sensing of the held
difference (degenerated, still ~4.7 mV at 200 mV held); and the hold average against the CM at CKC.

**Next.** A detector whose balance does not depend on the corner: the CM taken linearly (two equal
resistors from the outputs to one sense node, ~150 kohm each: 0.6 % of the held difference by the
decision), one sense device and an identical reference device on VCMH (no deliberate offset), enabled from
a point in the hold tied to INT's fall (so that the aperture's tail is over), with a keeper so the mirror
diode does not start from the rail. Drafted, not simulated.

Commands: `BADSINC_DRAFTS=<draft folder> python3 bench/flash.py --corner C --dir <run folder>` (hand runs,
2026-12-20, 239-288 CPU-s each with other work sharing the cores).

**Attempt 3** (note "integ: a linear CM detector against an identical reference"): the CM taken linearly
through two 150 kohm resistors, one sense device against an identical reference device on VCMH, the pair's
drains switched in only in hold (from INTI's fall to RST's rise), keepers on the mirror diode and on VTB;
drafted on the lead's window draft (source lift NSUP/NSUN, 1-fin INT inverter pull-down). Flash bench,
worst threshold error / held CM (mV):

| integrator | tt | ss | ff |
|---|---|---|---|
| the window draft as it is | 2.34 / 454.8 | 62.99 / 496.6 | 79.07 / 426.3 |
| the window draft with the attempt-3 detector | 20.35 / 466.8 | 72.54 / 506.4 | 54.60 / 431.6 |

Unmet at every corner. The window draft by itself moved the held CM +30 mV at ss and the ss and ff
figures far out, before any change of the detector. With the attempt-3 detector the balance still moves
~0.15 mV a mV of VTB (0.44 V at ff to 0.52 V at ss), and at ss the window draft's 16-fin tail sources
cannot bring the held CM down to VCMH at any VTB (462-466 mV with VTB driven to 0.64 V); a scratch copy
with 32-fin tail sources gives 38.86 mV at ss (held CM 476.4 mV). Next: the tail sources sized for ss,
then a balance trimmed by a clocked comparator (drafted; it ran away in the flash bench's slice).

Commands: `BADSINC_DRAFTS=/work/main/build/drafts_w2 python3 bench/flash.py --corner C --dir
build/flash_w2/C` and `BADSINC_DRAFTS=/work/main/build/drafts_cm python3 bench/flash.py --corner C --dir
build/flash_cm/C` (hand runs, 2026-12-20, 196-295 CPU-s each).

**The integrator as committed** (no source lift, INTI's rise ~8 ps late: note "integ: the aperture ran wider
than INT"), with the CM detector of attempt 2 (hand, 2026-12-20, `python3 bench/flash.py --corner C --dir
build/flash_w3/C`, 236-296 CPU-s): **6.02 / 56.08 / 72.70 mV** at tt / ss / ff, held CM 451.5 / 489.9 / 431.2
mV. The later start of the window leaves less of it to discharge the outputs, most at ss, where the 16-fin
tail sources then run out of range; the held CM spreads 59 mV from ss to ff. The same with 32-fin tail
sources (scratch draft, `BADSINC_DRAFTS=<draft> python3 bench/flash.py --corner C`): 16.93 mV at ss (held CM
459.2 mV) and 113.28 mV at ff (416.6 mV): the range at ss returns, and the balance's slope with VTB takes
ff further down. Not kept. The row stays unmet with three attempts recorded; the remedy left is a balance
that does not move with VTB (a detector whose reference device sees the same drain voltage as its sense
device, or a clocked comparator's trim of the balance), with tail sources sized for ss.
