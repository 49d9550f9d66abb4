# The lane's patterns and its PRBS7 checker (bench/prbs.py): lock, error count, relock, and streams that
# must never lock (design review R2).
import pytest

import common
import prbs

N = 200
CLEAN_LOCK = 7 + prbs.LOCK_BITS          # a clean stream: seven bits of state, then 32 clean predictions


def flipped(bits, at):
    return [b ^ 1 if i in at else b for i, b in enumerate(bits)]


def test_prbs7_first_bits_by_hand():
    # b[n] = b[n-6] xor b[n-7] from seven ones: six zeros, a one, five zeros, then b[19] = b[20] = 1
    assert prbs.prbs(7, 21) == [1] * 7 + [0] * 6 + [1] + [0] * 5 + [1, 1]


def test_prbs_periods_and_balance():
    for order, period in ((7, 127), (9, 511), (11, 2047)):
        s = prbs.prbs(order, 2 * period)
        assert s[:period] == s[period:]
        assert sum(s[:period]) == (period + 1) // 2
        assert s[:period] != s[1:period + 1]


def test_prbs_start_advances_the_pattern():
    whole = prbs.prbs(7, 140)
    for start in (1, 2, 3):
        assert prbs.prbs(7, 100, start=start) == whole[start:start + 100]
    assert prbs.prbs(7, 50, start=127) == whole[:50]


def test_prbs_unknown_order_fails():
    with pytest.raises(ValueError):
        prbs.prbs(8, 10)


def test_clean_stream_locks_after_lock_bits():
    locked_at, errors, checked = prbs.check(prbs.prbs(7, N))
    assert (locked_at, errors, checked) == (CLEAN_LOCK, 0, N - CLEAN_LOCK)


def test_clean_stream_from_any_start_locks_the_same():
    for start in (0, 5, 64):
        assert prbs.check(prbs.prbs(7, N, start=start)) == (CLEAN_LOCK, 0, N - CLEAN_LOCK)


def test_a_wrong_bit_before_lock_restarts_the_clean_run():
    # bit 20 wrong spoils the predictions of bits 20, 26 and 27; 32 clean ones from bit 28 lock after bit 59
    locked_at, errors, checked = prbs.check(flipped(prbs.prbs(7, N), {20}))
    assert (locked_at, errors, checked) == (60, 0, N - 60)


def test_each_wrong_bit_after_lock_counts_once():
    # isolated wrong bits, further apart than the window: one error each, the lock kept
    at = {60, 100, 140, 190}
    locked_at, errors, checked = prbs.check(flipped(prbs.prbs(7, N), at))
    assert (locked_at, errors, checked) == (CLEAN_LOCK, len(at), N - CLEAN_LOCK)


def test_four_errors_in_the_window_keep_the_lock():
    locked_at, errors, checked = prbs.check(flipped(prbs.prbs(7, N), {60, 61, 62, 63}))
    assert (locked_at, errors, checked) == (CLEAN_LOCK, 4, N - CLEAN_LOCK)


def test_five_errors_within_32_bits_relock():
    # five wrong bits spanning 32 bits (60..91): the lock drops at bit 91; unlocked, bit 91 spoils the
    # predictions of bits 97 and 98; 32 clean predictions from bit 99 lock again after bit 130
    locked_at, errors, checked = prbs.check(flipped(prbs.prbs(7, N), {60, 67, 74, 81, 91}))
    assert (locked_at, errors, checked) == (131, 5, (91 - CLEAN_LOCK + 1) + (N - 131))


def test_five_errors_spanning_33_bits_keep_the_lock():
    locked_at, errors, checked = prbs.check(flipped(prbs.prbs(7, N), {60, 67, 74, 81, 92}))
    assert (locked_at, errors, checked) == (CLEAN_LOCK, 5, N - CLEAN_LOCK)


@pytest.mark.parametrize("bits", [[0] * N, [1] * N, [1 - b for b in prbs.prbs(7, N)], [], [1, 0, 1],
                                  prbs.prbs(7, CLEAN_LOCK - 1)],
                         ids=["all-zero", "all-one", "inverted", "empty", "three-bits", "one-short"])
def test_streams_that_never_lock(bits):
    assert prbs.check(bits)[0] is None


def test_a_lane_stuck_at_zero_after_lock_loses_the_lock_for_good():
    locked_at, errors, _ = prbs.check(prbs.prbs(7, 100) + [0] * 100)
    assert locked_at is None
    assert errors > prbs.RELOCK_ERRORS


def test_a_lane_stuck_at_one_after_lock_loses_the_lock_for_good():
    locked_at, errors, _ = prbs.check(prbs.prbs(7, 100) + [1] * 100)
    assert locked_at is None
    assert errors > prbs.RELOCK_ERRORS


@pytest.mark.parametrize("bits", [prbs.prbs(7, 60) + [2] + prbs.prbs(7, 60), [None] * 50,
                                  [0.5] + prbs.prbs(7, 60)], ids=["two", "none", "half"])
def test_a_garbled_stream_fails(bits):
    with pytest.raises(common.BenchError):
        prbs.check(bits)
