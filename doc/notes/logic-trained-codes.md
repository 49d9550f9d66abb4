# Logic: the trained trim codes against the model's rule

**Seen.** The lane now trains the logic on the model's slice table at its corner (bench/train.py) and its
decks use the trims read over APB. By hand on 2026-12-21 (commands below), table of model/export_logic.py at
PHASE_PS 36, case train_tt with 0 failed checks of 23 at each corner:

| corner | logic's TRIM0..3 | model's rule (Model.centre_codes) | slice 0's open codes, noise-free pattern eye of the table |
|---|---|---|---|
| tt | 21 21 21 22 | 19 18 18 19 | 0..43 |
| ss | 46 46 47 47 | 49 48 49 49 | 30..63 |
| ff | 26 25 26 27 | 24 23 22 23 | 0..54 |

The logic's codes lie 2 to 4 codes from the model's, higher at tt and ff, lower at ss. At tt, deck 0 on
the logic's codes: 0 errors in 140 bits, slice 0's eye 158.6 mV (model 151.9 mV, gap 4.2 %).

**Cause.** The two judge an open code differently, which moves one edge of the open span, and at every
corner the span's other end is an end of the trim range (code 0 at tt and ff, 63 at ss), so the centre
moves by half of that edge's move. The model's rule moves the highest held 0 and the lowest held 1 towards
each other by 3 sigma of its noise, with both aggressors and the integrator's compression, over 128
windows. The logic bench's slice model has the table's five victim cursors (no aggressors, linear) with
Gaussian noise on each decision, and eye_scan calls a code open on its 128 decisions with no margin; its
open span reaches further (to code 43 at tt, where the model's centre 19 puts its edge at 38 or 39).

**Fix.** None in the product: the lane's decks take the logic's codes (architecture, section 6) and the
lane prints the model's rule beside them (`model_centre_code_s0`..`s3`). Not changed here and left to the
lead: at each corner the eye reaches past one end of the trim range at PHASE_PS 36, so the codes centre on
the part of the eye the range reaches, not on the eye's middle.

**Command.** `python3 bench/lane.py --corner tt --decks 0 --tag h1_`, `python3 bench/lane.py --corner ss
--train-only --tag h1_`, the same at ff (2026-12-21, each pinned to two cores); the open spans from
bench/logic.py's pattern-eye rule on the tables the runs wrote (build/bench/lane/CORNER/h1_train/).
