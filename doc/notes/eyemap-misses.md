# eyemap: where the logic's eye map and the model's disagree

**Seen.** The first runs of the eye-map bench (hand, 2026-12-21: `.venv/bin/python bench/eyemap.py --corner
C --jobs 5`; tt and ss on the model before its offset and noise were taken at the corner, ff after; the
codes run and the maps do not depend on that change, which moves only the statistical eye's estimate):

| corner | codes run | misses | the logic's map / the model's (open, lowest 1-code, highest 0-code) | eye scan's centre / model's |
|---|---|---|---|---|
| tt | 0, 19, 40, 41 | 1 | code 40: closed 3/3 against open 4/3; codes 0, 19: 5/2 both; 41: closed both | 19 / 19 |
| ss | 32, 33, 49, 63 | 3 | code 33: closed 4/4 against open 4/3; codes 49, 63: open 5/2 against open 4/3; 32: closed both | 48 / 49 |
| ff | 0, 24, 51, 52 | 1 | code 51: closed 3/3 against open 4/3; codes 0, 24: 5/2 both; 52: closed both | 25 / 24 |

At each corner one end of the model's open span is an end of the trim span (code 0 at tt and ff, 63 at ss),
so CI runs four codes there, not five. The latency measured on the centre code's deck equals the model's
(bit offset -23, -22, -23) and that deck decides every bit right.

**Cause.** Two kinds. (1) At the closing edge (tt code 40, ss code 33, ff code 51) the transistors close one
code earlier than the model: the model's last open code is open by one flash code (lowest 1 at code 4,
highest 0 at code 3), a margin the transistors' thresholds and kick do not keep; the model's noiseless
codes use the nominal thresholds (j - 4) LSB. (2) At ss inside the eye the transistors' outer codes are
wider (lowest 1 at 5, highest 0 at 2, where the model has 4 and 3): the flash's outer thresholds at ss sit
up to 56 mV off their places (row flash_thresholds, unmet at ss and ff; note "flash: the held CM at the
decision still moves with the corner"), so held values that the model files at code 3 or 4 land at 2 or 5.

**Fix.** None yet: the misses are listed by the bench (row eyemap_misses is a stretch row). Cause 2 closes
with the flash's thresholds (the issue "The held common mode and the flash's thresholds"); cause 1 would
need the model to take the flash's measured thresholds instead of the nominal ones.
