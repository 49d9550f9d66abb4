# Bench model's estimate of comparator 4's worst offset after trim over 200 seeds from its fixed seed set
# (bench/offset.py worst_of; model/__init__.py tail_check, comparator_results, own_figures), which gives
# offset_residue_mv and the figures offset_c4_*.
from concurrent.futures import Future

import numpy as np
import pytest

import common
import model
import offset

MV = 1e-3
Z200 = 2.807033768           # the standard normal's level passed once in 400 draws (either sign, once in 200)


def rows_of(trimmed, first=1):
    return [{"seed": first + k, "j": 4, "untrimmed": 0.0, "code": 32, "trimmed": t, "res_u": 0.008,
             "res_t": 0.0005, "errors": []} for k, t in enumerate(trimmed)]


def done(value):
    f = Future()
    f.set_result(value)
    return f


def test_worst_of_known_answer():
    # three seeds: mean 0, sigma 1 mV; chi-square of 2 degrees of freedom at 5 % is -2 ln 0.95
    est, basis = offset.worst_of(rows_of([-1 * MV, 0.0, 1 * MV]), 200)
    s_up = 1 * MV * np.sqrt(2 / (-2 * np.log(0.95)))
    assert est == pytest.approx(Z200 * s_up, rel=1e-6)
    assert "normal fit of 3 seeds" in basis and "taken" not in basis


@pytest.mark.parametrize("rev", [False, True])
def test_worst_of_takes_the_mean_at_its_size_in_both_orders(rev):
    t = [1 * MV, 2 * MV, 3 * MV]           # mean 2 mV, sigma 1 mV
    est, _ = offset.worst_of(rows_of(t[::-1] if rev else t), 200)
    assert est == pytest.approx(2 * MV + Z200 * 1 * MV * np.sqrt(2 / (-2 * np.log(0.95))), rel=1e-6)


def test_worst_of_never_below_the_sets_own_worst():
    # 25 seeds at 0 and one at -30 mV: sigma 5.88 mV, upper bound ~7.7 mV, fit ~22.8 mV, below the worst
    est, basis = offset.worst_of(rows_of([0.0] * 25 + [-30 * MV]), 200)
    assert est == pytest.approx(30 * MV)
    assert "(taken: above the fit)" in basis


def test_worst_of_too_few_seeds_fails():
    with pytest.raises(common.BenchError):
        offset.worst_of(rows_of([1 * MV, -1 * MV]), 200)


@pytest.mark.parametrize("n,g_crit", [(10, 2.290), (20, 2.709), (25, 2.822), (30, 2.908)])
def test_tail_check_level_is_grubbs_table(n, g_crit):
    # the two-sided 5 % critical values of Grubbs' test as commonly tabled
    rows = rows_of(list(np.linspace(-1, 1, n) * MV))
    g, level, words = model.tail_check(rows)
    assert level == pytest.approx(g_crit, abs=1e-3)
    assert g == pytest.approx(1 / np.std(np.linspace(-1, 1, n), ddof=1))
    assert "no outlier" in words


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_check_sees_a_far_seed_of_either_sign(sign):
    t = [0.5 * MV, -0.5 * MV] * 12 + [0.0, sign * 20 * MV]
    g, level, words = model.tail_check(rows_of(t))
    assert g > level and "outlier, a tail heavier" in words and "seed 26" in words


def test_tail_check_of_a_set_without_spread_fails():
    with pytest.raises(common.BenchError):
        model.tail_check(rows_of([1 * MV] * 26))


def jobs_of(rows, split=13):
    nz = done((1.8, 1e-3, 0.84, 0.16, 100, 0.0))
    return [done((rows[:split], 0, 4.5e-12)), done((rows[split:], 1, 3.6e-12))], nz


def test_comparator_results_take_every_seed_of_the_fixed_set():
    t = [0.1 * k * MV * (-1) ** k for k in range(26)]
    est, basis, rows, reruns, noise, _ = model.comparator_results({"temp": 27}, jobs_of(rows_of(t)))
    assert est == pytest.approx(offset.worst_of(rows_of(t), 200)[0])
    assert "seeds 1-26 at position 4, fixed before their results" in basis
    assert reruns == 1 and noise == pytest.approx(1.8e-3) and len(rows) == 26
    f = model.own_figures(rows, reruns)
    assert f["offset_c4_seeds"] == 26 and f["offset_c4_worst_mv"] == pytest.approx(2.5)
    assert f["offset_c4_mean_mv"] == pytest.approx(np.mean(t) / MV)
    assert f["offset_c4_grubbs_g"] == pytest.approx(model.tail_check(rows)[0])


@pytest.mark.parametrize("first,count", [(1, 25), (2, 26), (41, 26)])
def test_comparator_results_with_other_seeds_fail(first, count):
    with pytest.raises(common.BenchError):
        model.comparator_results({"temp": 27}, jobs_of(rows_of([0.0] * count, first)))


def test_comparator_results_with_a_trip_at_its_window_edge_fail():
    rows = rows_of([0.0] * 26)
    rows[5]["errors"] = ["seed 6: trimmed trip at the edge of its window"]
    with pytest.raises(common.BenchError):
        model.comparator_results({"temp": 27}, jobs_of(rows))


def test_the_lane_and_eye_map_take_the_stated_nominals():
    assert model.NOMINAL_OFFSET == pytest.approx(2.0e-3) and model.NOMINAL_NOISE == pytest.approx(1.5e-3)
    assert not hasattr(model, "OFFSET_NOISE") and not hasattr(model, "OWN_WORST")
    assert model.OWN_SEEDS == tuple(range(1, 27))
