# Eye map: a short sample list, a doubled MAP line or a NaN rate went through

**Seen.** The tests of the eye map's misses and the eye scan's printout (tests/test_eyemap_misses.py,
tests/test_eyescan_centre.py, 2026-12-21) on the benches as committed in d981e02: `map_of` mapped any
number of samples (bits shorter than codes are cut by `zip` without a word) and codes outside 0..7;
the arithmetic of `model_ber`'s last line (now `least_worse_log10`) gave NaN, a printed
`model_log10_ber_c = nan`, for a NaN rate at either offset sign; bench/eyescan.py's `parse` took a
`MAP 64` line, a second MAP line for a code (the last won) and a second CENTRE line.

**Cause.** No check of counts, ranges or repeats; the miss count sat inside main's loop.

**Fix.** `map_of` fails (BenchError) unless it has the eye scan's 128 samples of reference 0 or 1 and code
0..7; `compare_maps` holds main's miss rule and fails on no run code, a code twice, or a run code missing
from the logic's map or the model's; `least_worse_log10` holds the model's rate beside the map and fails on
a NaN or unequal rows; `parse` fails on a code out of 0..63 or given twice, a second CENTRE line, or a
CENTRE that is not slice 0's of CENTRES (a check that cannot fail on today's harness, which prints both
from the same register, bench/logic/tb_eye_scan.sv; it guards a later change of the harness). No printed figure moves: on run CI-32073ff's saved replays
(replay/eyescan.log) and the model's maps printed in its command.log at tt, ss and ff, the old loop and
`compare_maps` give the same misses (1, 3, 1) and the same `# MISS` lines as command.log, and `parse`
the same maps and scan centres (19, 48, 25); `map_of` on each replay's samples.txt equals rtl/eye_scan's
map at all 64 codes of the three corners.

**Command.** `.venv/bin/python -m pytest -q tests/test_eyemap_misses.py tests/test_eyescan_centre.py`.
