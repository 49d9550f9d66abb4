# integ: the aperture ran wider than INT, and the model's eye closed at ff

**Seen.** Run CI-1dbff4a gave the model's eye width 0.44 UI at tt, 0.376 at ss and **0 UI at ff** (row
model_eye_width, at least 0.2 UI), after the integrator's local drivers (note "integ: the reset overlapped
the window"); before them the same row read 0.36 UI at ff (run CI-daec494). The integrator's gain and the
main cursor were not the cause: with the integrator of commit b3309bf the model at ff gives gain 0.561 and
a main cursor of 83.0 mV, with the drivers 0.619 and 83.8 mV.

Hand runs, 2026-12-20, on this machine with other benches sharing it: the model built at ff with each
integrator (`python3 bench/model.py --corner ff`, once with `BADSINC_DRAFTS` holding the integrator of commit
b3309bf), the aperture a(tau) and the held cursors kept from each build:

| integrator | aperture half-height width | from, to (ps from the window's middle) | cursors -1 / 0 / +1 / +2 (mV) | eye width |
|---|---|---|---|---|
| commit b3309bf (reset overlapping the window's start) | 45.1 ps | -9.3, +35.8 | 10.3 / 83.0 / 11.4 / 2.8 | 0.36 UI |
| local drivers (run CI-1dbff4a's) | 65.3 ps | -20.3, +45.0 | 14.9 / 83.8 / 16.9 / 2.9 | 0 UI |

INT is 64.1 ps wide at ff; with the drivers INTI followed it on both edges (+10.0 ps, 5 ps edges), and the
pair kept drawing on the held outputs for 15-25 ps after INTI's fall while it charged its own sources back
up. An aperture wider than one UI takes in the neighbouring bits: at ff the CTLE's pulse keeps a long tail
(8.9, 5.4, 5.3, 4.2 ... mV a UI after a 171 mV peak at its output), and the first pre- and post-cursors
(14.9 and 16.9 mV) with that tail closed the eye. At tt the same aperture left 0.44 UI.

**Fix.** Two devices in spice/integ.sp:
- a source lift in hold (an rvt NMOS from VDDA to each source, gate INTB): as the window ends the
  sources rise to about VDDA - Vt, near the held outputs, so the pair stops drawing on them. Alone it
  shortened the tail (at +50, +55, +60 ps: 0.28, 0.21, 0.06 -> 0.25, 0.14, 0.01 of the peak) and raised the
  gain at ff 0.619 -> 0.638; the eye at ff with the lane's lags and no width jitter 0 -> 0.128 UI.
- the first INT inverter's pull-down 3 -> 1 fin: INTB falls slowly, so INTI rises 8.4 ps later than INT at
  ff (18.4 ps after INT's rise against 10.0 before; INTI 55.6 ps wide, falls as before). The aperture's
  half-height width: 53.0 ps at tt, 48.5 ps at ss, 55.8 ps at ff.

With both (hand, 2026-12-20; tt and ff: the model's aperture run alone on the new integrator, set into the
model built on the old one at that corner, noise terms and compression kept from it; ss: the whole model
built on the new integrator):

| corner | gain | main cursor | eye width | eye height (model) |
|---|---|---|---|---|
| tt | 0.842 (0.707) | 152.0 mV (119.5) | 0.512 UI (0.44) | 75.6 mV (36.3) |
| ss | 0.589 (0.694) | 118.2 mV (131.6) | 0.448 UI (0.376) | 39.4 mV |
| ff | 0.693 (0.619) | 99.8 mV (83.8) | 0.312 UI (0) | 20.0 mV (0) |

(in brackets: run CI-1dbff4a.) The window is now narrower than INT by a gate's delay, which grows at the slow
corner: the gain at ss falls 15 %, but the eye at every corner widens. The architecture's window width
(62.5 +- 3 ps, section 1) is INT's and does not move (INT 64.1 ps at ff before and after). The next CI run
gives the figures of record; the lane's eye height at ss (row eye_height) is checked there.

The lane at ss on the new integrator (hand, 2026-12-20: `python3 bench/lane.py --corner ss --tag w2`, its model
at ss first, then the four transistor decks): errors 0 over 564 bits, eye height 95.2 mV (72.9 mV in run
CI-1dbff4a), the model's noiseless eye over the same bits 96.6 mV (gap 1.45 %), trim codes 48 47 48 48,
3.64 CPU-s a bit.
