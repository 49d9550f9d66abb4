# Offset bench: a decision outside the rails or a NaN was read as a decision

**Seen.** The tests of the offset bench's trip search (tests/test_offset_trips.py, 2026-12-21) on the bench
as committed in d981e02: a hold at 1.5 vdd read as a high decision and one at -0.3 vdd as a low one; a NaN
hold read as low, a NaN end code bit as 0 and a NaN last input passed the check against the bench's own
account of the search; a seed whose measures were missing stopped with KeyError; `bisect` took 2 or NaN as
a high decision.

**Cause.** The rail check only refused values between 0.2 and 0.8 vdd; every comparison with NaN is
false, so a NaN passed it and the input check too; `bisect` took any true value as high.

**Fix.** `analyse` fails (BenchError) when a seed's measure is missing or not a number, and when a
decision or an end code bit lies more than 0.2 vdd from both rails (the saved runs' values lie within
-0.0013 and 1.007 vdd); `bisect` fails on a decision other than 0 or 1; `figures` holds the printed
statistics that `main` held, and fails on no rows. No printed figure moves: `main` run on run CI-32073ff's
saved deck logs (tt, ss, ff and each at wl 2; ngspice replaced by the saved files) prints the 22 figures of
each command.log digit for digit and writes offset_table.tsv unchanged.

**Command.** `.venv/bin/python -m pytest -q tests/test_offset_trips.py` (17 tests, under a second).
