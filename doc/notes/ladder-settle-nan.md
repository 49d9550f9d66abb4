# Ladder bench: a NaN in the CAL transient went through the settling time unseen

**Seen.** The committed CAL case (d981e02) with its ngspice run replaced by run CI-32073ff's saved tt
transient at LS 11, one value of M2 at 300 ns set to nan: cal_settle_fall 145.4 ns and cal_m_peak_max
2.106 mV, the figures of the clean run, with no error (2026-12-21, a scratch copy of the bench). The columns
were taken by place, so a file with two columns exchanged would also have been read under the wrong names.

**Cause.** Every comparison with NaN is false: the settling band and the last-fifth check skip it, and
Python's `max` keeps whichever value came first. The header line that names the vectors was skipped unread.

**Fix.** The arithmetic left the closure in `cal_case`: `cal_read` reads cal.txt and fails (BenchError) on a
missing file, a header that does not name the deck's vectors in order, an unparsed line, a wrong column count
or a value that is not a number; `at`, `settle` (which also fails on a NaN) and `cal_measure` measure one
LS code; `cal_worst` takes the worst over the four codes. No printed figure moves: `main --cal-only` run on
the saved transients at tt, ss and ff prints the 42 figures of each command.log digit for digit.

**Command.** `.venv/bin/python -m pytest -q tests/test_ladder_settling.py` (18 tests, about a second).
