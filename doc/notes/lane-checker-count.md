# Lane: the bench's PRBS7 checker counted each wrong bit three times

**Seen.** tests/test_prbs_check.py (2026-12-21) on bench/prbs.py of commit 32073ff: one wrong bit after the
lock gave `check` = (39, 3, 161), three errors; two wrong bits ten apart dropped the lock (5 errors > 4);
and a lane stuck at zero after the lock stayed locked with 3 errors (`.venv/bin/python
build/lane_tests/head_findings.py`, scratch, not committed).

**Cause.** After the lock `check` still predicted each bit from the received bits before it (b[n-6] xor
b[n-7]), a self-synchronising check: a wrong bit spoils its own prediction and those of the bits 6 and 7
after it, and zeros predict zeros (the failing case of design review R2). rtl/prbs7_chk, which the module
says it follows, runs a free generator once locked and counts one error a wrong bit. The lane's `errors`
figure takes the larger of this count and the count against the sent pattern, so it read three times the
isolated wrong bits; the relock came after two wrong bits instead of five.

**Fix (bench/prbs.py).** Once locked, `check` runs a generator seeded from the last seven received bits and
counts each received bit that differs from it, as the RTL does (bit by bit, not by 32-bit words); a stuck
lane now loses the lock for good and the lane bench fails it (R2). Unlocked it is unchanged: no seed from an
all-zero state, lock after 32 clean predictions, more than 4 errors in the last 32 counted bits drop the
lock. `check` also refuses a bit that is not 0 or 1. The unused `align` is gone (the lane's latency search
is `lane.latency`). No printed figure of run CI-32073ff's decks moves: they have no wrong bit, and each
deck's lock index, latency and counts re-analyse the same (note "Lane: the pads' and supplies' window fell
short of whole PRBS7 periods" names the re-analysis).

**Command.** `.venv/bin/python -m pytest -q tests/test_prbs_check.py tests/test_lane_latency.py`
