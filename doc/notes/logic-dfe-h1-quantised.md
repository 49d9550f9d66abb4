# Logic: the DFE's h1 rested anywhere in a one-LSB dead zone

**Seen.** `python3 bench/logic.py --standin --cases train_tt`: `h1_lsb = 0.984` against the stand-in's
`model_h1_lsb = 0.625`. With the model's table (`python3 bench/logic.py --cases train_tt`, table generated
by model/export_logic.py at tt): `h1_lsb = 0.500` against `model_h1_lsb = 0.295`, and the check
`train_h1_thresholds` failed: after a 1 the DFE moved its threshold to +60 mV (code 5) where the pulse
wants it at 0 (code 4); the bits stayed error-free, with 76 instead of 136 mV of margin on the ones.

**Cause.** Sign-sign LMS settles where the error's sign balances: at the median of the code estimate
y = c - 3.5 given the decisions. The codes are one LSB (60 mV) wide. In the model's table at tt the held
values after 1, 1 (162 +- 25 mV) fall in codes 6 and 7 half and half, and after 1, 0 (126 +- 25 mV) in codes
5 and 6 half and half, so a + h1 balances anywhere in [2.5, 3.5] and a - h1 anywhere in [1.5, 2.5]: h1 can
rest anywhere from 0 to 1 LSB, at the point where the adaptation first entered the zone (0.5 here). In the
stand-in the splits are 3:1, the medians are sharp and h1 goes to 1.0; a tap inside one code cannot be
resolved from 3-bit codes by sign-sign LMS.

**Fix (rtl/rx_dfe.sv).** A leak on h1 towards zero, 4 accumulator units a word (half an LSB in 512 words):
inside a dead zone h1 settles at the smallest value the codes allow (0.016 LSB with the model's table,
threshold code 4, the same as the model's h1 picks); where the codes show a real imbalance (the stand-in:
about 8 signs a word) the leak cannot move it (1.0 LSB, code 5, the same as 0.625 picks). The data level
has no leak. The bench's check `train_h1_thresholds` fails when the adapted h1 picks another flash
threshold than the table's h1 (either one when the table's h1 is within 0.05 LSB of the edge); the h1
figures themselves differ by design and are printed, not judged.
