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
