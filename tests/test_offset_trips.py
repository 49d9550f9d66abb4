# Tests of the offset bench's trip search (bench/offset.py: bisect, analyse, figures): ideal comparators with
# known offsets, run through the deck's schedule as its behavioural sources run them, read as its measures.
import numpy as np
import pytest

import common
import offset

VDD = 0.7
MV = 1e-3
# The run's cycles by hand from offset.py's docstring (steps 1-4) and schedule(): five untrimmed decisions
# (cycles 0-4), the search's bit 5 (5), the cycle not used while T5 charges its hold (6), bits 4..0 (7-11),
# eight trimmed decisions at code c (12-19), a cycle not used (20), seven at code c - 1 (21-27), a cycle not
# used (28), eight at code c + 1 (29-36). The same for every seed: the controls are shared.
PLAN = ([("u", k) for k in range(5)] + [("s", 5), ("z", 0), ("s", 4), ("s", 3), ("s", 2), ("s", 1), ("s", 0)]
        + [("t", k) for k in range(8)] + [("w", 0)] + [("a", k) for k in range(7)] + [("w", 1)]
        + [("b", k) for k in range(8)])
CYCLES = {("u", 0): 0, ("u", 1): 1, ("u", 2): 2, ("u", 3): 3, ("u", 4): 4,
          ("s", 5): 5, ("z", 0): 6, ("s", 4): 7, ("s", 3): 8, ("s", 2): 9, ("s", 1): 10, ("s", 0): 11,
          ("t", 0): 12, ("t", 1): 13, ("t", 2): 14, ("t", 3): 15, ("t", 4): 16, ("t", 5): 17, ("t", 6): 18,
          ("t", 7): 19, ("w", 0): 20, ("a", 0): 21, ("a", 1): 22, ("a", 2): 23, ("a", 3): 24, ("a", 4): 25,
          ("a", 5): 26, ("a", 6): 27, ("w", 1): 28, ("b", 0): 29, ("b", 1): 30, ("b", 2): 31, ("b", 3): 32,
          ("b", 4): 33, ("b", 5): 34, ("b", 6): 35, ("b", 7): 36}


def deck_measures(offsets, unit=1 * MV, trip_of=None):
    """The measures a deck would print for comparators with input-referred offset offsets[s] (V) at OS code
    32, whose trip moves up by `unit` a code (a higher code lowers the comparator's input), or by
    trip_of(seed, code) (V, about the threshold) where given. Per seed: the untrimmed bisection about its
    threshold (input thr - sum over steps m of half / 2^m, + for a low decision and - for a high one, the
    deck's Bx), the OS search with CAL high at zero input (a step sets its trial bit, kept on a high
    decision), then the trimmed bisections at c, c - 1 and c + 1; holds at the rails, the codes, the inputs.
    Decisions go to the holds of the hand-made CYCLES; the plan and cycle map returned are the bench's own
    (schedule, controls), which analyse reads them through, as run_deck does."""
    cyc = CYCLES
    m = {}
    for i, (s, off) in enumerate(offsets.items()):
        thr = (offset.position(s) - 4) * offset.LSB
        dec = {}

        def bis(p, nstep, half, trip):
            x = thr
            for k in range(nstep):
                if k:
                    x -= half / 2 ** k * (1 if dec[cyc[(p, k - 1)]] else -1)
                dec[cyc[(p, k)]] = x > trip
            return x

        def trip(code, s=s, off=off):
            return trip_of(s, code) if trip_of else off + (code - 32) * unit

        xu = bis("u", offset.N_UNTRIM, offset.H_UNTRIM, thr + off if not trip_of else thr + trip_of(s, 32))
        code = 0
        for b in offset.BITS:
            trial = code | 1 << b
            dec[cyc[("s", b)]] = 0.0 > trip(trial)
            code |= int(dec[cyc[("s", b)]]) << b
        dec[cyc[("z", 0)]] = dec[cyc[("s", 5)]]
        lo, hi = max(code - 1, 0), min(code + 1, 63)
        xt = bis("t", offset.N_TRIM, offset.H_TRIM, thr + trip(code))
        dec[cyc[("w", 0)]] = dec[cyc[("t", 7)]]
        xa = bis("a", offset.N_LO, offset.H_LO, thr + trip(lo))
        dec[cyc[("w", 1)]] = dec[cyc[("a", 6)]]
        xb = bis("b", offset.N_HI, offset.H_HI, thr + trip(hi))
        for n in range(len(PLAN)):
            m[f"h{n}_{i}"] = VDD * 0.998 if dec[n] else 3e-5
        for key, cd in (("c", hi), ("ct", code), ("ca", lo)):
            for b in offset.BITS:
                m[f"{key}{b}_{i}"] = VDD if cd >> b & 1 else 0.0
        m[f"xu_{i}"], m[f"xt_{i}"], m[f"xa_{i}"], m[f"xb_{i}"] = xu, xt, xa, xb
    plan = offset.schedule()
    return m, plan, offset.controls(plan, VDD)[1]


def rows_of(offsets, unit=1 * MV):
    m, plan, cyc = deck_measures(offsets, unit)
    return offset.analyse(m, list(offsets), plan, cyc, VDD)


def test_bisect_known_trip():
    # a trip at +7.3 mV about 0, +-128 mV in 5 decisions: low at 0, high at 64, 32, 16 and 8 mV
    trip, width, xs, (lo, hi) = offset.bisect([False, True, True, True, True], 0.0, 0.128)
    assert xs == pytest.approx([0.0, 0.064, 0.032, 0.016, 0.008])
    assert (lo, hi) == pytest.approx((0.0, 0.008)) and width == pytest.approx(0.008)
    assert trip == pytest.approx(0.004)
    trip, _, xs, _ = offset.bisect([True, False, False, False, False], 0.0, 0.128)     # at -7.3 mV
    assert xs == pytest.approx([0.0, -0.064, -0.032, -0.016, -0.008]) and trip == pytest.approx(-0.004)


def test_cycle_map_by_hand():
    plan = offset.schedule()
    assert plan == PLAN
    _, cyc = offset.controls(plan, VDD)
    assert cyc == CYCLES


# Seed 4 (position 4, threshold 0) at +7.3 mV, 1 mV a code, decided by hand cycle by cycle: untrimmed at 0,
# 64, 32, 16, 8 mV: 0 1 1 1 1 (bracket [0, 8]); the search's trial codes 32 (7.3 > 0: bit 5 cleared), the
# unused cycle (its hold copies bit 5's), 16 (-8.7 mV: kept), 24 (-0.7: kept), 28 (+3.3), 26 (+1.3),
# 25 (+0.3): 0 0 1 1 0 0 0, code 24, trip -0.7 mV; trimmed at 0, -32, -16, -8, -4, -2, -1, -0.5 mV:
# 1 0 0 0 0 0 0 1 (bracket [-1, -0.5]); the unused cycle (its hold copies the last); code 23 (-1.7 mV) at 0,
# -32, -16, -8, -4, -2, -1 mV: 1 0 0 0 0 0 1 (bracket [-2, -1]); the unused cycle; code 25 (+0.3 mV) at 0,
# 32, 16, 8, 4, 2, 1, 0.5 mV: 0 1 1 1 1 1 1 1 (bracket [0, 0.5]). The nearer of c and c + 1 is code 25
# (+0.25 mV against -0.75); steps 0.75 and 1 mV.
SEED4_DECISIONS = ([0, 1, 1, 1, 1] + [0, 0, 1, 1, 0, 0, 0] + [1, 0, 0, 0, 0, 0, 0, 1] + [1]
                   + [1, 0, 0, 0, 0, 0, 1] + [1] + [0, 1, 1, 1, 1, 1, 1, 1])


def test_a_hand_written_deck_read_through_the_bench_map():
    m = {f"h{n}_0": VDD * 0.998 if d else 3e-5 for n, d in enumerate(SEED4_DECISIONS)}
    m.update({f"ct{b}_0": VDD if b in (4, 3) else 0.0 for b in range(6)})          # code 24
    m.update({f"ca{b}_0": VDD if b in (4, 2, 1, 0) else 0.0 for b in range(6)})    # code 23
    m.update({f"c{b}_0": VDD if b in (4, 3, 0) else 0.0 for b in range(6)})        # code 25, at the end
    m.update({"xu_0": 8 * MV, "xt_0": -0.5 * MV, "xa_0": -1 * MV, "xb_0": 0.5 * MV})
    assert deck_measures({4: 7.3 * MV})[0] == pytest.approx(m)   # the fake deck puts each decision where CYCLES says
    plan = offset.schedule()
    _, cyc = offset.controls(plan, VDD)
    (r,) = offset.analyse(m, [4], plan, cyc, VDD)
    assert r["untrimmed"] == pytest.approx(4.0 * MV)
    assert r["code"] == 24 and r["final"] == 25
    assert r["trip_c"] == pytest.approx(-0.75 * MV) and r["trip_lo"] == pytest.approx(-1.5 * MV)
    assert r["trimmed"] == r["trip_hi"] == pytest.approx(0.25 * MV)
    assert r["step_lo"] == pytest.approx(0.75 * MV) and r["step_hi"] == pytest.approx(1.0 * MV)
    assert not r["errors"]
    # a map with bit 4's decision and the unused cycle's swapped reads another code than the deck's: fails
    wrong = dict(cyc)
    wrong[("s", 4)], wrong[("z", 0)] = cyc[("z", 0)], cyc[("s", 4)]
    with pytest.raises(common.BenchError, match="code"):
        offset.analyse(m, [4], plan, wrong, VDD)


@pytest.mark.parametrize("sign", [1, -1])
def test_known_offset_found_searched_and_trimmed(sign):
    (r,) = rows_of({4: sign * 7.3 * MV})                # seed 4: flash position 4, threshold 0
    assert r["j"] == 4
    assert r["untrimmed"] == pytest.approx(sign * 4.0 * MV)     # the 8 mV bracket [0, 8] or [-8, 0]
    assert r["res_u"] == pytest.approx(8 * MV) and r["res_t"] == pytest.approx(0.5 * MV)
    if sign > 0:
        assert r["code"] == 24                          # the largest code whose trip is still below zero
        assert r["trip_c"] == pytest.approx(-0.75 * MV)    # -0.7 mV, in the bracket [-1, -0.5]
        assert r["final"] == 25                         # +0.3 mV at code 25 is nearer
        assert r["trimmed"] == pytest.approx(0.25 * MV)    # in the bracket [0, 0.5]
    else:
        assert r["code"] == 39 and r["final"] == 39     # -0.3 mV at 39, +0.7 at 40: c is nearer
        assert r["trimmed"] == pytest.approx(-0.25 * MV)   # -0.3 mV, in the bracket [-0.5, 0]
    assert not r["errors"]


def test_offset_at_an_outer_position():
    (r,) = rows_of({1: -21.2 * MV}, unit=2 * MV)        # seed 1: position 1, threshold -180 mV
    assert r["j"] == 1
    assert r["untrimmed"] == pytest.approx(-20.0 * MV)  # bracket [-24, -16]
    assert r["code"] == 42                              # -21.2 + 2 (c - 32) < 0: c < 42.6
    assert r["trip_c"] == pytest.approx(-1.25 * MV)     # -1.2 mV, in the bracket [-1.5, -1.0]
    assert r["final"] == 43 and r["trimmed"] == pytest.approx(0.75 * MV)    # +0.8 mV, bracket [0.5, 1.0]
    assert not r["errors"]


@pytest.mark.parametrize("worst_first", [True, False])
def test_worst_seed_in_both_orders(worst_first):
    # unit 5 mV: +12.2 mV searches to code 29 (-2.8 mV) and keeps 30 (+2.2 -> +2.25), -3.1 mV searches to
    # code 32 (-3.1) and keeps 33 (+1.9 -> +1.75)
    offs = {1: -3.1 * MV, 7: 12.2 * MV} if worst_first else {1: 12.2 * MV, 7: -3.1 * MV}
    rows = rows_of(offs, unit=5 * MV)
    f = {n: v for n, v, _ in offset.figures(rows)}
    assert f["trimmed_worst_mv"] == pytest.approx(2.25)
    assert f["trimmed_worst_j1_mv"] == pytest.approx(1.75 if worst_first else 2.25)
    assert f["trimmed_worst_j7_mv"] == pytest.approx(2.25 if worst_first else 1.75)
    assert f["untrimmed_worst_mv"] == pytest.approx(12.0)
    assert f["code_min"] == 30 and f["code_max"] == 33 and f["codes_at_end"] == 0
    assert f["trimmed_mean_mv"] == pytest.approx(2.0)
    # steps c - 1 -> c from 1 mV brackets (-7.5 -> -2.75, -8.5 -> -3.25), c -> c + 1 from 0.5 mV brackets
    assert f["step_max_mv"] == pytest.approx(5.25) and f["step_min_mv"] == pytest.approx(4.75)
    assert f["step_final_max_mv"] == pytest.approx(5.0)
    assert f["nearer_moved"] == 2
    assert f["seeds"] == 2


@pytest.mark.parametrize("rev", [False, True])
def test_statistics_of_hand_rows_in_both_orders(rev):
    vals = [(-0.010, -0.0020, 0), (0.020, 0.0005, 63), (0.004, 0.0010, 30), (-0.030, 0.0001, 40)]
    rows = [{"seed": k + 1, "j": 4, "untrimmed": u, "trimmed": t, "code": c, "res_u": 0.008, "res_t": 0.0005}
            for k, (u, t, c) in enumerate(vals)]
    f = {n: v for n, v, _ in offset.figures(rows[::-1] if rev else rows)}
    assert f["untrimmed_worst_mv"] == pytest.approx(30.0)
    assert f["untrimmed_mean_mv"] == pytest.approx(-4.0)
    assert f["untrimmed_sigma_mv"] == pytest.approx(np.std([-10, 20, 4, -30], ddof=1))
    assert f["trimmed_worst_mv"] == pytest.approx(2.0)
    assert f["trimmed_worst_j4_mv"] == pytest.approx(2.0)
    assert f["codes_at_end"] == 2 and f["code_min"] == 0 and f["code_max"] == 63


# A missing or garbled input fails.

def test_a_seed_whose_decisions_are_missing_fails():
    m, plan, cyc = deck_measures({1: 5 * MV, 2: -5 * MV})
    del m["h7_1"]
    with pytest.raises(common.BenchError, match="seed 2"):
        offset.analyse(m, [1, 2], plan, cyc, VDD)
    log = "\n".join(f"{k} = {v:.6e}" for k, v in m.items())
    with pytest.raises(common.BenchError, match="h7_1"):
        common.measures(log, list(deck_measures({1: 5 * MV, 2: -5 * MV})[0]))


@pytest.mark.parametrize("value", [0.5 * VDD, 1.5 * VDD, -0.3 * VDD, np.nan])
def test_a_decision_outside_0_and_1_fails(value):
    m, plan, cyc = deck_measures({4: 5 * MV})
    m["h3_0"] = value
    with pytest.raises(common.BenchError, match="not at a rail|not a number"):
        offset.analyse(m, [4], plan, cyc, VDD)


def test_a_trim_bit_or_input_off_or_nan_fails():
    for key, value in (("c2_0", 0.5 * VDD), ("c2_0", np.nan), ("xt_0", np.nan)):
        m, plan, cyc = deck_measures({4: 5 * MV})
        m[key] = value
        with pytest.raises(common.BenchError):
            offset.analyse(m, [4], plan, cyc, VDD)


def test_a_deck_that_searched_the_other_way_fails():
    m, plan, cyc = deck_measures({4: 7.3 * MV})
    for b in offset.BITS:
        m[f"c{b}_0"] = VDD - m[f"c{b}_0"]                 # code 39 where the decisions give 24
    with pytest.raises(common.BenchError, match="code"):
        offset.analyse(m, [4], plan, cyc, VDD)


def test_bisect_rejects_a_decision_outside_0_and_1():
    for bad in ([1, 0, 2, 1, 0], [1, 0, np.nan, 1, 0]):
        with pytest.raises(common.BenchError):
            offset.bisect(bad, 0.0, 0.128)


def test_figures_of_no_rows_fail():
    with pytest.raises(common.BenchError):
        offset.figures([])


# The nearer code and the steps either side of the search's code.

def test_a_gap_at_the_carry_is_measured_and_the_nearer_side_kept():
    # 1 mV a code but a 9 mV step from 31 to 32, with zero inside the gap (code 31 at -2.4 mV, code 32 at
    # +6.6): the search ends at 31, the nearer is 31; the steps are 1.25 (code 30 at -3.4 mV, 1 mV bracket
    # [-4, -3]) and 9 mV
    def trip(s, code):
        return 6.6 * MV + (code - 32) * MV - (8 * MV if code <= 31 else 0.0)
    (r,) = rows_of_trips({4: trip})
    assert r["code"] == 31 and r["final"] == 31
    assert r["trip_c"] == pytest.approx(-2.25 * MV) and r["trip_hi"] == pytest.approx(6.75 * MV)
    assert r["step_lo"] == pytest.approx(1.25 * MV) and r["step_hi"] == pytest.approx(9.0 * MV)
    f = {n: v for n, v, _ in offset.figures([r])}
    assert f["step_final_max_mv"] == pytest.approx(9.0) and f["trimmed_worst_j4_mv"] == pytest.approx(2.25)


def test_a_tie_keeps_the_search_code():
    # 0.4 mV a code, -0.2 mV at code 31 and +0.2 at 32: bisected to -0.25 and +0.25 (brackets [-0.5, 0] and
    # [0, 0.5]): equally near, code 31 stays
    (r,) = rows_of_trips({4: lambda s, code: (code - 31.5) * 0.4 * MV})
    assert abs(r["trip_c"]) == pytest.approx(abs(r["trip_hi"]))
    assert r["code"] == 31 and r["final"] == 31


@pytest.mark.parametrize("off, code", [(-40 * MV, 63), (40 * MV, 0)])
def test_end_codes_have_one_step_and_are_listed(off, code):
    # beyond the trim's range (1 mV a code: -32..+31 mV): the search ends at an end code and the missing
    # neighbour's bisection repeats the end code; that step is not defined
    (r,) = rows_of_trips({4: lambda s, c: off + (c - 32) * MV})
    assert r["code"] == code and r["final"] == code
    assert (r["step_hi"] if code == 63 else r["step_lo"]) is None
    f = {n: v for n, v, _ in offset.figures([r])}
    assert f["codes_at_end"] == 1


def test_a_neighbour_trip_at_the_edge_of_its_window_is_marked():
    # a 70 mV step from 32 to 33 puts code 33's trip beyond its +-64 mV window
    (r,) = rows_of_trips({4: lambda s, code: -0.4 * MV + (code - 32) * MV + (70 * MV if code >= 33 else 0.0)},
                         check_edges=False)
    assert r["code"] == 32 and any("c + 1" in e for e in r["errors"])


def rows_of_trips(trips, check_edges=True):
    """Rows of seeds whose trip (V, about the threshold) at each code is trips[seed](seed, code)."""
    m, plan, cyc = deck_measures({s: 0.0 for s in trips}, trip_of=lambda s, c: trips[s](s, c))
    rows = offset.analyse(m, list(trips), plan, cyc, VDD)
    if check_edges:
        assert not [e for r in rows for e in r["errors"]]
    return rows
