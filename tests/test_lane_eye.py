# The lane bench's pooled eye at slice 0 (bench/lane.py: crossings, held_samples, prbs7_position, eye and
# the figures eye_height_mv, eye_height_deck_min_mv, eye_positions, slice0_samples).
import itertools

import numpy as np
import pytest

import common
import lane
import prbs

# ---- crossings ----


def test_crossings_rising_and_falling_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 0.0])
    assert lane.crossings(t, v, 0.25, rising=True) == pytest.approx([0.25, 2.5])
    assert lane.crossings(t, v, 0.25, rising=False) == pytest.approx([1.75, 3.5])


def test_crossings_of_a_waveform_with_nan_fail():
    t = np.arange(5.0)
    with pytest.raises(common.BenchError):
        lane.crossings(t, np.array([0.0, 1.0, np.nan, 1.0, 0.0]), 0.5, rising=True)


# ---- slice 0's held samples ----

def slice0_waveforms(values):
    """t, columns and events of slice 0: cycle m decides at 1 ns + m x 250 ps; CKC rises 100 ps and falls 20 ps
    before; hp - hn is values[m] from 130 to 60 ps before the decision and -0.5 V elsewhere (a reset)."""
    t = np.arange(0.0, 1e-9 + len(values) * 250e-12 + 0.2e-9, 1e-12)
    ckc_t, ckc_v, h_t, h_v = [0.0], [0.0], [0.0], [-0.5]
    events = []
    for m, h in enumerate(values):
        tf = 1e-9 + m * 250e-12
        ckc_t += [tf - 105e-12, tf - 95e-12, tf - 25e-12, tf - 15e-12]
        ckc_v += [0.0, 0.7, 0.7, 0.0]
        h_t += [tf - 132e-12, tf - 128e-12, tf - 62e-12, tf - 58e-12]
        h_v += [-0.5, h, h, -0.5]
        events.append((tf, 0, 0, 0))
        events += [(tf + k * 62.5e-12, k, 0, 0) for k in (1, 2, 3)]
    held = np.interp(t, h_t, h_v)
    col = {"v(xafe.xs0.ckc)": np.interp(t, ckc_t, ckc_v), "v(xafe.xs0.hp)": 0.45 + held / 2,
           "v(xafe.xs0.hn)": 0.45 - held / 2}
    return t, col, events


def test_held_value_is_taken_at_the_ckc_rise():
    values = [0.12, -0.08, 0.15, -0.03, 0.10, -0.05]
    tx = [0] * 24
    for m, v in enumerate(values):
        tx[4 * m] = int(v > 0)
    t, col, events = slice0_waveforms(values)
    s0 = lane.held_samples(t, col, 0.35, events, 0, 0, tx, 2)
    assert [s[0] for s in s0] == pytest.approx(values, abs=1e-12)      # not -0.5 (CKC's fall), not -values
    assert [s[3] for s in s0] == [0, 4, 8, 12, 16, 20]                 # sent-pattern index: slice 0 every 4th
    assert [s[1] for s in s0] == [tx[n] for n in range(0, 24, 4)]
    assert [s[2] for s in s0] == [(n + 2) % 127 for n in range(0, 24, 4)]
    assert lane.eye(s0) == pytest.approx(0.10 - (-0.03), abs=1e-12)


def test_held_samples_start_at_the_lock_and_follow_the_latency():
    values = [0.12, -0.08, 0.15, -0.03, 0.10, -0.05]
    t, col, events = slice0_waveforms(values)
    tx = prbs.prbs(7, 40)
    s0 = lane.held_samples(t, col, 0.35, events, 8, 3, tx, 0)
    assert [s[3] for s in s0] == [5, 9, 13, 17]
    assert [s[1] for s in s0] == [tx[5], tx[9], tx[13], tx[17]]
    assert [s[0] for s in s0] == pytest.approx(values[2:], abs=1e-12)
    with pytest.raises(common.BenchError):
        lane.held_samples(t, col, 0.35, events, 0, 3, tx, 0)           # decision 0 has no sent bit


def test_prbs7_position_of_each_deck():
    period = prbs.prbs(7, 127)
    for deck in range(4):
        pattern = prbs.prbs(7, 300, start=deck)
        assert all(pattern[n] == period[lane.prbs7_position(n, deck)] for n in range(300))
    assert lane.prbs7_position(126, 3) == 2


# ---- the eye ----

ONES = [0.12, 0.10, 0.15]
ZEROS = [-0.05, -0.08, -0.02]


def samples(ones, zeros):
    return [(v, 1, i, i) for i, v in enumerate(ones)] + [(v, 0, i, i) for i, v in enumerate(zeros)]


@pytest.mark.parametrize("ones,zeros", [(o, z) for o in itertools.permutations(ONES)
                                        for z in itertools.permutations(ZEROS)][::5])
def test_eye_is_lowest_one_less_highest_zero_in_any_order(ones, zeros):
    s = samples(ones, zeros)
    assert lane.eye(s) == pytest.approx(0.12, abs=1e-12)
    assert lane.eye(s[::-1]) == pytest.approx(0.12, abs=1e-12)


def test_a_closed_eye_is_negative():
    assert lane.eye(samples([0.05, 0.2], [0.08, -0.1])) == pytest.approx(-0.03, abs=1e-12)


@pytest.mark.parametrize("s", [[], samples(ONES, []), samples([], ZEROS)], ids=["empty", "no-zeros", "no-ones"])
def test_eye_without_both_bits_fails(s):
    with pytest.raises(common.BenchError):
        lane.eye(s)


@pytest.mark.parametrize("where", [0, -1])
def test_eye_with_a_nan_fails_wherever_it_stands(where):
    for bit in (0, 1):
        s = samples(ONES, ZEROS)
        nan = (float("nan"), bit, 9, 9)
        s = [nan] + s if where == 0 else s + [nan]
        with pytest.raises(common.BenchError):
            lane.eye(s)


def test_eye_with_a_bit_not_0_or_1_fails():
    with pytest.raises(common.BenchError):
        lane.eye(samples(ONES, ZEROS) + [(0.2, 2, 9, 9)])


# ---- the pooled figures over decks ----

def deck(d, s0):
    return {"deck": d, "checked": 141, "pad_diff": 0.0, "pad_cm": 0.0, "s0": s0, "codes": [5, 2],
            "power": 1e-3, "power_vdda": 6e-4, "power_vddck": 4e-4, "pat_err": 0, "chk_err": 0,
            "int_to_ckc": 30e-12, "ph_to_int": 60e-12, "margin": 50e-12, "latency_ps": 790.0, "lsb": 0.06}


# deck A: worst one 0.12, worst zero -0.03 (eye 0.15); deck B: worst one 0.14, worst zero 0.04 (eye 0.10);
# pooled: 0.12 - 0.04 = 0.08, below both
A = [(0.12, 1, 0, 0), (-0.03, 0, 1, 1), (0.2, 1, 2, 2), (-0.1, 0, 3, 3)]
B = [(0.14, 1, 4, 0), (0.04, 0, 5, 1), (0.3, 1, 6, 2), (-0.2, 0, 7, 3)]


@pytest.mark.parametrize("order", [1, -1])
def test_pooled_eye_and_worst_deck_in_both_orders(order):
    res = [deck(0, A), deck(1, B)][::order]
    f, pooled = lane.figures(res, 1.0, {"vdd": 0.7})
    assert f["eye_height_mv"] == pytest.approx(80.0, abs=1e-9)
    assert f["eye_height_deck_min_mv"] == pytest.approx(100.0, abs=1e-9)
    assert f["slice0_samples"] == len(pooled) == 8
    assert f["eye_positions"] == 8


@pytest.mark.parametrize("order", [1, -1])
def test_eye_positions_count_distinct_positions_over_decks(order):
    # deck 0 sees positions 0..69, deck 1 57..126 (13 shared): all 127; then one missing
    s_a = [(0.1 if i % 2 else -0.1, i % 2, p, i) for i, p in enumerate(range(0, 70))]
    s_b = [(0.1 if i % 2 else -0.1, i % 2, p, i) for i, p in enumerate(range(57, 127))]
    f, _ = lane.figures([deck(0, s_a), deck(1, s_b)][::order], 1.0, {"vdd": 0.7})
    assert f["eye_positions"] == 127
    assert f["slice0_samples"] == 140
    s_b = [s for s in s_b if s[2] != 100]
    f, _ = lane.figures([deck(0, s_a), deck(1, s_b)][::order], 1.0, {"vdd": 0.7})
    assert f["eye_positions"] == 126


def test_a_deck_without_slice0_samples_fails():
    with pytest.raises(common.BenchError):
        lane.figures([deck(0, A), deck(1, [])], 1.0, {"vdd": 0.7})
