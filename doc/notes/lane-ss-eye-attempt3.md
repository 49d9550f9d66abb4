# Lane: the eye at ss with every wire load doubled, attempt 3 (the integrator's reset and window drive)

Follows note "Lane: the eye closes to 26 mV at ss ..." (attempts 1 and 2). Attempt 2 left eye_height_2x
at 33.0 mV (run CI-daec494; trim codes 53 55 54 54 from the model) against the model's 50.5 mV over the
same bits.

## Where the 33 mV was lost

Runs of the committed tree at ss with wl 2: the model alone, and deck 0 of the lane at the same codes,
kept with the model for a sample-by-sample comparison (a scratch driver calling bench/lane.py's own
functions, `model.build`, `centre_codes`, `run_decks`, `figures` and `model_eye`, with PWL sources as in
run CI-daec494; not kept in the repository).

1. **The window sits early on the eye.** The model's eye-scan map of slice 0 has both bits' best
   positions just outside the trim span (PH0 pin to INT 78.7 ps at code 0, 140.9 ps at code 63): the
   earlier bit's eye is widest at code 0 (53 mV, falling with the code), the later bit's at code 63
   (59 mV, rising). The eye scan's rule (middle of the widest open run) takes the later bit's run, cut
   by code 63, and centres on code 53: the model's pooled eye is 50.5 mV there and 62 mV at code 62.
   Sweeping the board's data-to-clock offset in the model moves the codes but not the problem (32 ps:
   codes 51-53, 55.9 mV; 40 ps: the earlier bit, codes 8-12, 45.3 mV).
2. **The integrator's reset.** The model's aperture run gives a residue of 11.8 % (2.6-2.9 % at ss, wl 1)
   and an aperture that takes ~30 ps to rise. On deck 0, slice 0's held values regressed on the model's
   (without its residue term) and on the slice's previous held value give 0.16 of the previous value; the
   model without its residue term gives 69.8 mV over deck 0's samples, 57.1 mV with it. Cause and fix:
   note "integ: the reset overlapped the window ...": phgen's RSTB and INT drivers were too weak for the
   integrator's 60 + 26 fins of gate, so the reset overlapped the window's first half and the precharge
   stopped at 0.53 V instead of VDDA (0.665 V).
3. **What the model does not hold.** Deck 0: lane = 0.986 x model - 4.7 mV, rms 7.3 mV over 34 samples;
   the lane's eye 42.6 mV, the model's 57.1 mV. No shift of the model's window explains it (best fit
   -2 ps, rms 6.7 mV): the scatter is pattern by pattern, not separated (candidates: the residue's
   non-linear part, the CM loop).

## Attempt 3: local INT and reset drivers in the integrator

A draft of spice/integ.sp: INT buffered by two inverters onto the tail switches (INTI), and the reset line from a
local NOR(RSTB, INT) and a 16 + 8-fin inverter (RSTI), so phgen drives a few fins on each line and the
reset is off before the window starts (note "integ: the reset overlapped the window ..."). The window's
start moves 12-18 ps later against INT, and the eye scan's centre codes change (ss with wl 2: 53-55 ->
45-46; ss: 14-16 -> 51-52, the later bit; ff: 24-25 as before).

| run | trim codes | errors / bits | eye_height_mv (pooled) | least deck | model's eye, same bits | gap | energy (pJ/bit) |
|---|---|---|---|---|---|---|---|
| ss, wl 2, attempt 2 (run CI-daec494) | 53 55 54 54 | 0 / 560 | 33.0 | 38.0 | 50.5 | 53 % | 0.190 |
| ss, wl 2, attempt 3 | 46 45 46 46 | 0 / 564 | **81.3** | 94.9 | 91.9 | 13.0 % | 0.186 |
| ss, attempt 2 (run CI-daec494) | 16 15 14 16 | 0 / 564 | 81.6 | 92.0 | 79.8 | 2.2 % | 0.138 |
| ss, attempt 3 | 52 51 52 52 | 0 / 564 | 72.7 | 88.8 | 77.6 | 6.6 % | 0.181 |
| ff, attempt 2 (run CI-daec494) | 25 25 24 25 | 0 / 564 | 71.3 | 81.2 | 73.6 | 3.2 % | 0.208 |
| ff, attempt 3 | 25 24 24 25 | 0 / 564 | 53.9 | 63.9 | 59.8 | 10.9 % | 0.209 |
| tt, attempt 3 | not run | | | | | | |

Attempt 3 at ss with wl 2: the model's residue 1.98 %, aperture gain 0.657 (0.650 before), long-run gain
0.641 (0.561), main cursor 124.5 mV (120.5); the aperture now rises in ~8 ps and is flat over the window.
The model's map puts the later bit's best position inside the span (95 mV near codes 48-52); the eye scan
takes 46. Deck by deck: 94.9 / 115.8 / 98.2 / 108.5 mV; lane = 0.953 x model + 0.0 mV, rms 5.5 mV.

At ss (wl 1) the window starts later against INT, and the eye scan now takes the later bit, codes 51-52
against 14-16 before (as at ss with wl 2: the model's map at ss was not printed, so whether the earlier
bit's open run is now cut by code 0 is not shown); the eye falls from 81.6 to 72.7 mV, still
above the row's 50 mV. The analog energy at ss rises from 0.138 to 0.181 pJ/bit: the outputs are now
precharged to VDDA, so each window discharges VDDA - VCMH instead of ~0.58 V - VCMH. Codes 0 and 7 take
42 % of the decisions at ss (34 % before; note "flash: common-mode kick" for the outer thresholds).

At ff the eye falls from 71.3 to 53.9 mV (the model follows: 73.6 -> 59.8 mV). Not separated by a run;
the likely cause is the guard after the window: the tail now switches off at INTI's fall, ~9 ps after
INT's, so CKC rises ~20 ps after the tail is off at ff (28.9 ps after INT's fall, `int_to_ckc_ps`), within
the aperture's tail: the read may take in more of the next bit. The codes at ff are 0 and 7 in none
of the decisions and 2 or 5 in 68 % (the outer thresholds sit outside their places at ff: note "flash: the
held CM at the decision still moves with the corner").

Commands (hand runs, 2026-12-20, the drivers' integ.sp as a draft; PWL sources as in run CI-daec494, largest
step 3 ps at ss with wl 2 (as that run) and 2.5 ps at ss and ff (bench/lane.py's MAXSTEP_PS from 10:25);
6-12 runs of other work sharing the 8 cores):

    ss, wl 2: a scratch driver running bench/lane.py's steps in order (model.build, centre_codes,
              run_decks, figures, model_eye: the calls of `BADSINC_DRAFTS=build/drafts_d/v3 python3
              bench/lane.py --corner ss --wl 2 --sources pwl`), cpu_s_per_bit 5.79, model 541 CPU-s
    ss:       BADSINC_DRAFTS=build/drafts_d/v3 python3 bench/lane.py --corner ss --sources pwl --tag v3_
              cpu_s_per_bit 6.54, model 582 CPU-s
    ff:       BADSINC_DRAFTS=build/drafts_d/v3 python3 bench/lane.py --corner ff --sources pwl --tag v3_
              cpu_s_per_bit 6.67, model 543 CPU-s

**Status (2026-12-20, 11:30).** eye_height_2x is met by this attempt (81.3 mV), with errors 0, eye_height at
ss 72.7 mV and the model's gap 6.6-13 % at ss, ss with wl 2 and ff. Not installed in spice/: with these
drivers the flash's thresholds moved (tt 8.7 -> 17.8 mV, the project's row then unmet at tt; note "flash:
the held CM at the decision still moves with the corner"); the candidate adds RD3 = 6.8 kohm in the CM
detector (flash 5.99 / 25.32 / 31.26 mV at tt / ss / ff), and its lane runs are still to be made: the lanes
above had RD3 = 7.5 kohm. Not run with the drivers: the lane at tt, the integrator's block bench (its
budgets), the model bench. The integrator's block bench drives INT and RSTB ideally and reads the held
value 15 ps after INT's completed fall: with INTI ~10 ps behind INT it would read inside the window's
tail, so its read time must follow INTI before its figures mean the same.

**In the sign-off** (run CI-1dbff4a, the drivers with the CM detector's reference resistor at 6.8 kohm,
note "flash: the held CM at the decision ..."): ss with wl 2: 80.6 mV pooled, errors 0 in 564 bits, codes
46 45 46 46, model gap 12.9 % (row eye_height_2x met); ss 72.9 mV, tt 98.0 mV, ff 52.2 mV (114.4 / 81.6 /
71.3 mV before). **What it broke:** the model's eye width at an estimated 1e-12 closed at ff (0 UI against
0.360 UI before; row model_eye_width, pending). Not the gain: the model's integrator gain at G = 10 is
0.619 at ff (0.561 with the integrator before the drivers, main cursor 83.0 against 83.8 mV now: hand,
`BADSINC_DRAFTS=<the integrator of commit b3309bf> python3 bench/model.py --corner ff`, which gives 0.36 UI),
0.707 at tt (0.83 before) and 0.694 at ss (0.568 before); with the same main cursor at ff the lane's
noiseless eye fell from 71.3 to 52.2 mV, so the other cursors grew. Not separated in this session: the drivers' change of the held CM and of the window's start
at ff, or the CKC guard, now 19.8 ps from the tail line's fall at ff (trim bench). The integrator's block
bench still reads its held values 15 ps after INT's fall, which is now inside the window's tail, so its
figures were not used for this; it must read after the tail line's fall first.
