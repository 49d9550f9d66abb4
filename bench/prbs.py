"""PRBS patterns of the lane bench and the self-synchronising PRBS7 check (architecture, section 4; R2).

A pattern x^N + x^M + 1 is the Fibonacci sequence b[n] = b[n-M] xor b[n-N], seeded all-ones: b[0..N-1] = 1.
Victim PRBS7 x^7+x^6+1, aggressor A PRBS9 x^9+x^5+1, aggressor B PRBS11 x^11+x^9+1.

The checker (`check`) predicts each received bit from the seven before it. It seeds only from a non-zero
state, locks after 32 clean bits, and relocks (seeds again) after more than 4 errors in 32 bits, like
rtl/prbs7_chk. The lane bench also compares the received bits against the transmitted pattern at the
latency that `align` measures, so a lane stuck at one level can never pass.
"""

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
    """Self-synchronising check of a received stream.

    Returns (locked_at, errors, checked): the index of the first bit counted after lock (None if the
    checker never locked), the errors counted after lock, and the number of bits counted after lock."""
    m = POLY[order]
    locked_at = None
    clean = 0
    errors = 0
    checked = 0
    window = []                 # error flags of the last RELOCK_WINDOW counted bits
    for n in range(order, len(bits)):
        state = bits[n - order:n]
        if locked_at is None:
            if not any(state):
                clean = 0       # a zero state predicts zeros for ever: never seed from it (R2)
                continue
            pred = state[-m] ^ state[0]
            clean = clean + 1 if pred == bits[n] else 0
            if clean >= LOCK_BITS:
                locked_at = n + 1
                window = []
            continue
        pred = bits[n - m] ^ bits[n - order]
        err = int(pred != bits[n])
        errors += err
        checked += 1
        window = (window + [err])[-RELOCK_WINDOW:]
        if sum(window) > RELOCK_ERRORS:
            locked_at, clean = None, 0
    return locked_at, errors, checked


def align(rx, tx, lo, hi, span=64):
    """The latency c (rx[i] is tx[i - c]) in [lo, hi] that best matches the first `span` bits of rx that
    have a partner; returns (c, mismatches over those bits)."""
    best = None
    for c in range(lo, hi + 1):
        pairs = [(rx[i], tx[i - c]) for i in range(len(rx)) if 0 <= i - c < len(tx)][:span]
        if len(pairs) < span:
            continue
        miss = sum(a != b for a, b in pairs)
        if best is None or miss < best[1]:
            best = (c, miss)
    return best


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
