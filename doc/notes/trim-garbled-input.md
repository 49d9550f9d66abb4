# Trim bench: a NaN in the waveforms or the table went through unseen

**Seen.** The tests of the trim bench's measurements (tests/test_trim_delays.py, 2026-12-21) on the bench as
committed in d981e02: a NaN inside INT's high plateau of trim.txt gave every code's delays as if it were not
there, with no error; `sweep_figures` given one NaN delay (code 30) returned step_max_ps and step_min_ps as
nan and step_min_code 30; an unparsed line or a missing trim.txt stopped with numpy's ValueError or
FileNotFoundError instead of the bench's one line; `read_table` stopped with IndexError on a short row,
read a NaN delay as a number, and read a table with only its header as empty columns.

**Cause.** np.loadtxt reads `nan` as a number, and every comparison with NaN is false: the rail-to-rail
check (`max < 0.9 vdd`) passes, and a crossing is lost only next to the NaN. `read_table` indexed each row
without checking its width.

**Fix.** `analyse` fails (BenchError) on a missing file, an unparsed line or a value that is not a number;
`sweep_figures` and `slice_figures` fail when a measure is missing or not a number; `read_table` fails on a
missing file, no rows, a row of the wrong width, an unparsed value, or a NaN anywhere but the first row's two
steps (`table` writes nan there: no code below it). No printed figure moves: the analysis re-run on run
CI-32073ff's saved sweep and slice waveforms (tt, ss, ff, ss and ff with wl 2) prints the 18 figures of each
command.log digit for digit, and `table` rewrites each trim_table.tsv byte for byte.

**Command.** `.venv/bin/python -m pytest -q tests/test_trim_delays.py` (20 tests, under a second).
