# The lane bench's clock figures from a deck (bench/lane.py: edge_delays, retime_margin, analyse):
# ph_to_int_ps (PH0's rise to slice 0's INT rise, design review R3), int_to_ckc_ps (INT's fall to CKC's rise,
# R4, the least over the checked span) and retime_margin_ps (the least time between a CKR fall and a change
# of its slice's decisions).
import numpy as np
import pytest

import common
import lane
from test_lane_latency import synthetic_table


@pytest.fixture(scope="module")
def deck():
    p = lane.plan(0, lane.PHASE_PS * 1e-12, [20, 20, 20, 20])
    return p, synthetic_table(p, 0.7, 20, 790e-12)


def test_known_delays_of_the_synthetic_deck(deck):
    # synthetic_table: PH0 rises 260 ps, INT rises 200 ps and falls 137.5 ps, CKC rises 100 ps before each
    # CKR0 fall; the decisions change half a slice period (125 ps) before each CKR fall
    r = lane.analyse(*deck[:2], 0.7)
    assert r["ph_to_int"] == pytest.approx(60e-12, abs=1e-14)
    assert r["int_to_ckc"] == pytest.approx(37.5e-12, abs=1e-14)
    assert r["margin"] == pytest.approx(125e-12, abs=1e-14)


def test_edge_delays_known_answer_and_edge_order():
    starts = np.array([1.0, 2.0, 3.0]) * 1e-9
    ends = starts + np.array([30e-12, 10e-12, 20e-12])
    d = lane.edge_delays(starts, ends, 0.0, 4e-9, "test")
    assert d == pytest.approx([30e-12, 10e-12, 20e-12])
    assert np.min(d) == pytest.approx(10e-12)
    # swapped edges (ends before starts) pair each start with the next period's end: not the delay above
    assert np.min(lane.edge_delays(ends, starts, 0.0, 4e-9, "test")) > 900e-12


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_gap_is_found_in_either_order(order):
    starts = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    gaps = np.array([40e-12, 25e-12, 33e-12, 19e-12])[::order]
    d = lane.edge_delays(starts, starts + gaps, 0.0, 5e-9, "test")
    assert np.min(d) == pytest.approx(19e-12)


def test_no_edges_or_nan_fail():
    with pytest.raises(common.BenchError, match="no pair"):
        lane.edge_delays([], [1e-9], 0.0, 2e-9, "test")
    with pytest.raises(common.BenchError, match="no pair"):
        lane.edge_delays([1e-9], [], 0.0, 2e-9, "test")
    with pytest.raises(common.BenchError, match="no pair"):
        lane.edge_delays([5e-9], [6e-9], 0.0, 2e-9, "test")       # outside the span
    with pytest.raises(common.BenchError, match="NaN"):
        lane.edge_delays([1e-9, np.nan], [1.1e-9], 0.0, 2e-9, "test")


def chk_changes(before, after):
    chk = [(1e-9, 0, 4, 1), (2e-9, 1, 3, 0)]
    changes = {(k, j): np.array([]) for k in range(4) for j in range(1, 8)}
    changes[(0, 3)] = np.array([1e-9 - before[0], 1e-9 + after[0]])
    changes[(1, 5)] = np.array([2e-9 - before[1], 2e-9 + after[1]])
    return chk, changes


@pytest.mark.parametrize("before,after,least", [((120e-12, 130e-12), (125e-12, 140e-12), 120e-12),
                                                 ((130e-12, 120e-12), (140e-12, 125e-12), 120e-12),
                                                 ((130e-12, 125e-12), (111e-12, 140e-12), 111e-12),
                                                 ((130e-12, 125e-12), (140e-12, 111e-12), 111e-12)])
def test_retime_margin_takes_the_least_either_side_in_either_order(before, after, least):
    assert lane.retime_margin(*chk_changes(before, after)) == pytest.approx(least)


def test_retime_margin_without_any_change_fails():
    chk = [(1e-9, 0, 4, 1)]
    changes = {(k, j): np.array([]) for k in range(4) for j in range(1, 8)}
    with pytest.raises(common.BenchError, match="no decision changes"):
        lane.retime_margin(chk, changes)


def test_a_deck_without_int_falls_fails(deck):
    p, data = deck
    bad = data.copy()
    col = 1 + lane.VECTORS.index("v(xafe.xs0.int)")
    bad[:, col] = 0.0                               # INT never rises or falls
    with pytest.raises(common.BenchError):
        lane.analyse(p, bad, 0.7)
