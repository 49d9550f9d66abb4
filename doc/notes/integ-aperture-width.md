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

**Fix.** The first INT inverter's pull-down 3 -> 1 fin (spice/integ.sp, NB1N): INTB falls slowly, so INTI
rises 8.4 ps later than INT at ff (18.4 ps after INT's rise against 10.0 before; INTI 55.6 ps wide, falling
as before), and the window starts later by that much while INT, the architecture's window (62.5 +- 3 ps,
section 1), keeps its timing.

Hand runs, 2026-12-20 (tt and ff: the model's aperture run alone on the new integrator, set into the model
built on the old one at that corner, its noise terms and compression kept; `python3 bench/model.py
--corner ff` on the committed tree for the figure of record below):

| integrator | aperture half-height width at ff | gain at ff | eye width at ff (estimate) |
|---|---|---|---|
| run CI-1dbff4a's | 65.3 ps | 0.619 | 0 UI |
| a source lift in hold alone (below) | 65.2 ps | 0.638 | 0.128 UI (lane's lags, no width jitter) |
| the source lift and NB1N 1 fin | 55.8 ps | 0.693 | 0.312 UI (0.32 by the model bench) |
| NB1N 1 fin alone (committed) | - | 0.666 | 0.256 UI |

**Tried and dropped: a source lift in hold.** An rvt NMOS from VDDA to each of the pair's sources, gate INTB,
to stop the pair drawing on the outputs after the window. It shortened the aperture's tail (at +50, +55, +60
ps from the window's middle: 0.28, 0.21, 0.06 -> 0.25, 0.14, 0.01 of the peak), but in hold it lifted the
sources above the held outputs, so the pair conducted backwards into them, more from the side whose gate is
higher: the integ block bench's droop + kickback rose to 120.9 mV at ff and 42.9 mV at tt (5.95 mV at ff
without it; `python3 bench/blocks/integ.py --corner ff`, the read point 15 ps after INTI's fall), the held CM
moved with the corner (the flash bench's held CM 426.3 mV at ff, 496.6 mV at ss; thresholds 79.1 and 63.0
mV off), and the block bench's trim deck found no operating point at tt. With the sources left to the
pair, the lift's gain in eye width (about 0.06 UI at ff) is not worth a held value that moves in hold.

**Figures of record** (run CI-f2f324f, the integrator above): the model's eye width 0.512 / 0.448 / 0.256 UI
at tt / ss / ff (row model_eye_width met at every corner; the stretch row's 0.3 UI missed at ff), gain at
G = 10 0.817 / 0.599 / 0.666, main cursor 145.6 / 119.0 / 94.3 mV; the lane's eye 135.8 / 89.0 / 71.4 mV and
91.0 mV at ss wl 2, errors 0 everywhere. The cost: the held CM spreads over the corners and the flash's outer
thresholds with it (row flash_thresholds 6.02 / 56.08 / 72.70 mV; note "flash: the held CM at the decision
still moves with the corner").
