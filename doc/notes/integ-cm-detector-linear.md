# integ: a linear CM detector against an identical reference (row flash_thresholds, attempt 3)

**Built** (a draft of the integrator's CM-loop section on top of the lead's window draft, which adds the
source lift NSUP/NSUN and a 1-fin INT inverter pull-down): the outputs' CM taken linearly on S2 through
two 150 kohm resistors; one sense device on S2 against an identical reference device whose gate takes
VCMH through 75 kohm (the sense node's own source resistance); a PMOS mirror (slvt, 4 fins) onto VTB; the
pair's drains switched to the mirror and to VTB only in hold, by ENB = OR(INT, INTI, RST); matched keepers
(~1.5-2 uA) on the mirror diode and on VTB.

**Seen.** Flash bench, worst threshold error / held CM (mV):

| integrator | tt | ss | ff |
|---|---|---|---|
| committed cells (run CI-1dbff4a) | 5.99 | 25.32 | 31.26 |
| the lead's window draft as it is | 2.34 / 454.8 | 62.99 / 496.6 | 79.07 / 426.3 |
| the same with this detector | 20.35 / 466.8 | 72.54 / 506.4 | 54.60 / 431.6 |

The window draft alone moved ss and ff far out (held CM +30 mV at ss); the detector moves ff 24 mV
better and tt and ss worse. The row stays unmet at every corner.

**Found on the way** (probes of the block bench's deck at zero input, with ammeters in series with every
branch into VTB; scratch, not kept):
- Enable overlap. Enabled by NOT INTI and RSTB, the detector ran for ~20 ps at each window start with the
  outputs near VDDA (RSTB rises with INT, INTI 12-18 ps later): VTB +20 mV a cycle at ff, which the
  detector had to take back in hold at full current. Fix: ENB = OR(INT, INTI, RST); INT covers the start.
- Sense device drawing on the mirror outside hold. With the enable in the pair's tail, the sense device
  (its gate at the reset level) charged the tail's inner nodes through the mirror diode every reset and
  window; the mirror copied 5-7 uA into VTB (VTB +25 mV outside hold at ff, held CM 397 mV). Fix: the
  pair's drains are switched (PMOS, on ENB) and its tail stays on.
- Kick at enable. Switching the drains in kicks the sense node up ~70 mV for ~20 ps at ff. Fix: the
  reference gate behind the same resistance, so both gates take the same kick (546 and 539 mV at ff).

**Cause left.** The balance moves with VTB, and VTB moves with the corner. Detector alone, enabled, VTB
forced, S2 swept (scratch DC sweep), balance in mV at VTB = 0.42 / 0.46 / 0.50 / 0.54 V: tt 446.3 /
451.6 / 457.6 / 465.4; ss 446.7 / 453.8 / 463.4 / 479.6; ff 442.8 / 448.0 / 453.4 / 459.6. The pair's and
the mirror's drains sit at DL on one side and VTB on the other, and with 20 nm channels that moves the
balance ~0.15 mV a mV of VTB (steeper at ss above 0.5 V, where the mirror output runs out of headroom).
In use VTB sits at 0.519 / 0.521 / 0.441 V (tt / ss / ff). Devices in series (a 60 nm pair, a 40 nm
16-fin mirror) halve the slope in the same sweep; in the block bench's deck they moved the held CM at ss
from 480.4 to 471.9 mV, still far above VCMH.

**At ss the loop cannot reach VCMH with the window draft's tail sources.** With the comparator-trimmed
draft below driving VTB to 0.64 V at ss, the held CM stayed at 462-466 mV at the read point over 60
cycles: the 16-fin tail sources give no more current. With NCP/NCN at 32 fins (a scratch copy; those lines
are the lead's) VTB is near 0.49 V at ss and the held CM 444 mV after 16 cycles; the flash bench on that
copy with this detector gives 38.86 mV at ss (held CM 476.4 mV), against 72.54.

**A comparator-trimmed balance** (drafted, not kept): a StrongARM on S2 against VCMH at each RST rise,
its inputs frozen by two PMOS switches on RST, steps the detector's reference S4 (2-4 mV a cycle), so
every offset of the detector is trimmed out. In the block bench's deck (ideal clocks, 60 cycles) the held CM dithered
452-458 mV at tt and 453-463 mV at ff (a limit cycle of the two loops); in the flash bench's slice it ran
away (held CM 498.2 mV at tt, 381.6 mV at ff; those runs' operating point needed the transient op, which
the bench counts as a failure, so the figures come from a scratch re-analysis of their output).
Not understood yet.

**Next.** (1) Tail sources sized so that VTB at ss sits inside the detector's range (32 fins: ~0.49 V).
(2) A balance that does not depend on the drains' levels: the comparator-trimmed reference, once its
run-away in the slice is understood, with a smaller step against its limit cycle. (3) The old detector's
square-law term lowered the held CM for large held differences; the linear one does not, while the
integrator's held CM rises ~10 mV from +-50 to +-250 mV input at tt with a linear detector (block bench's
ladder): whether that
accounts for the tt loss (20.35 against 2.34 mV) is not separated by a run.

Commands (hand runs, 2026-12-20): `BADSINC_DRAFTS=<draft folder> python3 bench/flash.py --corner C --dir
<run folder>` (196-295 CPU-s each, other work sharing the cores); `BADSINC_DRAFTS=<draft folder> python3
bench/blocks/integ.py --corner C` (217-250 CPU-s each).
