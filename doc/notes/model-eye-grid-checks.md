# Model: the eye width read a NaN or an eye cut by its grid as a width

**Seen.** The tests of the model's eye (tests/test_model_eye.py, 2026-12-21), on the arithmetic of
model/__init__.py as committed in d981e02 (its eye_width lines run on hand-made grids): a BER grid with
20 open positions and one NaN elsewhere gave 0.16 UI, as if the NaN were not there; an eye open from the
grid's first position gave 0.248 UI, the part inside the grid; an empty grid stopped with NumPy's
"attempt to get argmin of an empty sequence". The height's crossings (the same lines run on a hand-made
BER against threshold) gave NaN for a NaN outside the eye and the clean answer for one at its centre. In the
centre codes a NaN held value made its trim code closed (every comparison with NaN is false), by reading.

**Cause.** `np.argmin` returns the place of a NaN, `open_span` then finds no run around it and falls back
to the longest run; the width has no check that its contour closes inside the grid (the height had one).

**Fix (model/__init__.py).** The arithmetic moved out of the Model's methods into `eye_width`,
`height_crossings` and `worst_lags_of` (and the eye scan's centre into `open_codes`, `centre_code` and
`centre_pick`), which the methods call; each fails (BenchError) on an empty grid, unequal lengths, a value
that is not a number, and the width on a grid of another step than DX or an eye open at an end of its grid.
A closed eye still gives width 0. The moved lines are the same arithmetic, by reading (the model was not
rebuilt); the figures of run CI-32073ff (eye widths 0.312 UI at tt and 0 at ss and ff, its centre 0.94 ps
from the peak in a grid of 1.25 UI) lie far from the new checks. Run CI-ba0c749 (clean clone of commit ba0c749, the moved code) printed the
model bench's figures of run CI-32073ff at tt, ss and ff to the digit (eye width 0.312 / 0 / 0 UI, height
66.7262 mV at tt, the centre codes).

**Command.** `.venv/bin/python -m pytest -q tests/test_model_eye.py tests/test_eyescan_centre.py`.
