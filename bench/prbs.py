"""PRBS patterns of the lane bench and its PRBS7 check (architecture, section 4; R2).

A pattern x^N + x^M + 1 is the Fibonacci sequence b[n] = b[n-M] xor b[n-N], seeded all-ones: b[0..N-1] = 1.
Victim PRBS7 x^7+x^6+1, aggressor A PRBS9 x^9+x^5+1, aggressor B PRBS11 x^11+x^9+1.

The checker (`check`) works as rtl/prbs7_chk does, bit by bit: unlocked, it predicts each received bit from
the seven before it, never from an all-zero state, and locks after 32 clean predictions in a row; locked, a
generator seeded from the last seven received bits runs free and each received bit that differs from it is
one error; more than 4 errors in the last 32 counted bits drop the lock and it seeds again. The lane bench
also compares the received bits against the transmitted pattern at the latency it measures (lane.latency),
so a lane stuck at one level can never pass (R2).
"""
import common

POLY = {7: 6, 9: 5, 11: 9}      # N: M of x^N + x^M + 1
LOCK_BITS = 32                  # clean predictions before the checker counts
RELOCK_ERRORS = 4               # more errors than this in RELOCK_WINDOW bits: seed again
RELOCK_WINDOW = 32


def prbs(order, length, start=0):
    """`length` bits of PRBS`order` seeded all-ones, from position `start` (start > 0 advances it)."""
    if order not in POLY:
        raise ValueError(f"prbs: no polynomial for order {order}; known {sorted(POLY)}")
    m = POLY[order]
    b = [1] * order
    while len(b) < start + length:
        b.append(b[-m] ^ b[-order])
    return b[start:start + length]


def check(bits, order=7):
    """Check of a received stream of 0s and 1s.

    Returns (locked_at, errors, checked): the index of the first bit counted after the last lock (None if
    the checker is not locked at the end), and the errors and bits counted while locked."""
    if any(b not in (0, 1) for b in bits):
        raise common.BenchError("prbs.check: a received bit is not 0 or 1")
    m = POLY[order]
    locked_at = None
    clean = 0
    errors = 0
    checked = 0
    window = []                 # error flags of the last RELOCK_WINDOW counted bits
    gen = []                    # locked: the generator's last `order` bits
    for n in range(order, len(bits)):
        if locked_at is None:
            state = bits[n - order:n]
            if not any(state):
                clean = 0       # a zero state predicts zeros for ever: never seed from it (R2)
                continue
            pred = state[-m] ^ state[0]
            clean = clean + 1 if pred == bits[n] else 0
            if clean >= LOCK_BITS:
                locked_at = n + 1
                gen = list(bits[n + 1 - order:n + 1])
                window = []
            continue
        pred = gen[-m] ^ gen[0]
        gen = gen[1:] + [pred]
        err = int(pred != bits[n])
        errors += err
        checked += 1
        window = (window + [err])[-RELOCK_WINDOW:]
        if sum(window) > RELOCK_ERRORS:
            locked_at, clean = None, 0
    return locked_at, errors, checked


if __name__ == "__main__":
    for n in POLY:
        s = prbs(n, 2 * (2 ** n - 1))
        period = 2 ** n - 1
        assert s[:period] == s[period:], f"PRBS{n} is not periodic with {period}"
        assert sum(s[:period]) == 2 ** (n - 1), f"PRBS{n} has the wrong number of ones"
        print(f"prbs{n}_period = {period}")
    s = prbs(7, 300)
    locked, err, chk = check(s)
    assert locked is not None and err == 0
    assert check([0] * 300)[0] is None and check([1] * 300)[0] is None
    print(f"prbs7_self_check_errors = {err}")
