# integ: the reset overlapped the window and the precharge stopped short at ss (phgen's RSTB and INT too weak for the integrator's gates)

**Seen.** With every wire load doubled at ss the model's aperture run gave `integ_residue_pct = 11.8`
(2.6-2.9 % at ss with wl 1, 0.3 % in the integrator's block bench, note "Model: the integrator keeps
~2.7 % ..."), and an aperture that rose over ~30 ps after INT's rise (half its plateau only 10 ps into
the window). A probe of the same deck (slice 0's clock path, the integrator, the slice's ladder and seven
sacmp, zero input; RSTB and INT saved; scratch, not kept) read at the integrator's pins, cycle 18,
times from PH0's source edge:

| corner, code | INT 10-90 % rise (ps) | RSTB 50 % rise after INT's 50 % (ps) | RSTB 50 -> 90 % (ps) | RSTB's lowest (V) | outputs' CM at INT 10 % (V) / VDDA |
|---|---|---|---|---|---|
| tt, 23 | 24.6 | +24.4 | 35.2 | 0.115 | 0.671 / 0.700 |
| ss, 16 | 34.0 | +19.7 | 44.5 | 0.141 | 0.578 / 0.665 |
| ss wl 2, 54 | 42.1 | +10.4 | 53.0 | 0.180 | 0.528 / 0.665 |

RSTB rose 10-24 ps after INT and took another 35-53 ps to reach 90 %: the precharge and equaliser stayed
partly on through the first half of the window (they shorted the held difference while it built up:
the slow aperture start), and RSTB's slow fall left the outputs at 0.53-0.58 V instead of VDDA at ss (the
held value's memory: the residue). In the lane at ss with wl 2, slice 0's held values regressed on the
model's and on the slice's previous held value give 0.16 of the previous value; the model without its
residue term gives 69.8 mV over deck 0's samples, against 57.1 mV with it.

**Cause.** phgen drives RSTB from a NAND with 1-fin PMOS pull-ups and a 2-fin NMOS stack, and INT from a
series pair of 4-fin PMOS, sized for the loads of its bench (RSTB 1.5 + 0.5 fF, INT 1.0 + 0.5 fF). The
integrator put 60 fins of PMOS gate on RSTB (precharge and equaliser at 20 fins each, note "integ: 4.7 %
residue at ss", sized with an ideal RSTB in the block bench: `rstb_load_ff` 3.3 fF) and 26 fins of gate on
INT (the two 12-fin tail switches and the hold-enable inverter).

**Fix.** Local drivers in the integrator, so that phgen sees a few fins on each line:
- INT is buffered by two inverters (INTB, then INTI on the tail switches); each edge passes one NMOS and
  one PMOS transition, so the window keeps its width (INTI 50 % width 63.8 / 62.9 / 64.0 ps at tt, ss with
  wl 2, ff, against 64.1-64.2 ps of INT). INTB also enables the CM detector, as before.
- The reset line RSTI = NOT NOR(RSTB, INT), from a 16 + 8-fin inverter: low only while RSTB and INT are
  both low, so the reset ends as INT starts to rise, whatever RSTB's edge, and INTI's two stages put the
  window's start after it.

The same probe with the drivers (`v3` below):

| corner, code | INTI 10-90 % rise (ps) | RSTI 50 % rise, INTI 10 % rise (ps) | RSTI's lowest (V) | outputs' CM at INTI 10 % (V) |
|---|---|---|---|---|
| tt, 23 | 6.3 | 79.7, 79.0 | -0.015 | 0.702 |
| ss wl 2, 54 | 9.7 | 147.7, 148.0 | -0.003 | 0.631 |
| ff, 25 | 4.8 | 69.8, 69.0 | -0.016 | 0.742 |

The first draft (`v2`: INTB stage 2 fins, INTI 8 fins, NOR's INT device 3 fins, RSTI's PMOS 12 fins) ended
the reset 3-4 ps after INTI's 10 % and cut the window to 59.4 ps at ss with wl 2 (INTI's rise slower
than its fall on INT's slow rise); the NOR's INT device went to 8 fins, RSTI's PMOS to 16, INTB's NMOS
to 3 and INTI's PMOS to 10.

The window's start now follows INTI, 12 ps (tt) to 18 ps (ss, wl 2) after INT's 50 %: the eye scan's
centre codes move down by about as many codes at every corner (ss with wl 2: 53 55 54 54 -> 46 45 46 46).

**Status.** A draft of spice/integ.sp (BADSINC_DRAFTS), not installed: the lane results are in note "Lane:
the eye at ss with every wire load doubled, attempt 3", the flash's in note "flash: the held CM at the
decision still moves with the corner". Two consequences for the clock path: phgen's INT now carries 20 lvt
fins of the integrator (NB1 3 + 3, the NOR's 6 + 8) and RSTB 11 (the NOR's 6 + 3, the detector enable 2),
against 26 and 62; and the tail now switches off at INTI's fall, ~9 ps after INT's at ff, so the R4 guard
measured on INT (28.9 ps at ff, code 25) is ~20 ps from the tail's end (probe: INTI's fall to CKC's rise
19.9 ps at ff, code 25; 23.6 ps at tt; 36.1 ps at ss with wl 2).
