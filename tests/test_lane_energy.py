# The lane bench's energy a bit, in all and by supply (bench/lane.py: window, window_mean, supply_power,
# energy and the figures energy_pj_per_bit, energy_vdda_pj_per_bit, energy_vddck_pj_per_bit).
import numpy as np
import pytest

import common
import lane

UI = lane.UI
PERIOD = 127 * UI


def grid(t_end=12e-9, step=2.5e-12, offset=1.3e-12):
    """A time grid like ngspice's at its largest step, not aligned with the window's ends."""
    return np.concatenate([[0.0], np.arange(offset, t_end, step)])


# ---- the window ----

def test_window_is_a_whole_number_of_prbs7_periods_ending_at_the_last_decision():
    t_b = 11e-9
    for span_ui, n in ((100, 1), (126.5, 1), (130, 1), (200, 1), (260, 2), (400, 3)):
        t0, t1 = lane.window(t_b - span_ui * UI, t_b)
        assert t1 == t_b
        assert (t1 - t0) == pytest.approx(n * PERIOD, rel=1e-12)


def test_window_mean_of_known_signals():
    t = grid()
    t0, t1 = 2e-9 + 0.4e-12, 2e-9 + 0.4e-12 + PERIOD
    assert lane.window_mean(t, np.full_like(t, 1.5e-3), t0, t1) == pytest.approx(1.5e-3, rel=1e-12)
    assert lane.window_mean(t, 2.0 * t, t0, t1) == pytest.approx(t0 + t1, rel=1e-12)
    # whole periods of a cosine at its peak at both ends: the mean is its offset alone
    for n in (1, 3):
        y = 1.0 + np.cos(2 * np.pi * n * (t - t0) / PERIOD)
        assert lane.window_mean(t, y, t0, t1) == pytest.approx(1.0, abs=1e-6)


@pytest.mark.parametrize("bad", ["nan", "empty", "length", "backwards", "before", "after", "reversed-window"])
def test_window_mean_of_garbled_input_fails(bad):
    t = grid()
    y = np.ones_like(t)
    t0, t1 = 2e-9, 2e-9 + PERIOD
    if bad == "nan":
        y[len(y) // 2] = np.nan
    elif bad == "empty":
        t, y = t[:0], y[:0]
    elif bad == "length":
        y = y[:-1]
    elif bad == "backwards":
        t = t[::-1].copy()
    elif bad == "before":
        t0 = -1e-12
    elif bad == "after":
        t1 = t[-1] + 1e-12
    elif bad == "reversed-window":
        t0, t1 = t1, t0
    with pytest.raises(common.BenchError):
        lane.window_mean(t, y, t0, t1)


# ---- the supplies' power ----

def supplies(t, i_a, i_ck):
    return {"i(vvdda)": i_a, "i(vvddck)": i_ck}


def test_supply_power_by_supply_with_known_means():
    t = grid()
    t0, t1 = lane.window(3e-9, 11e-9)
    w = 2 * np.pi * (t - t0) / PERIOD
    # sources deliver: currents negative; ripple of whole PRBS7 periods, at its peak at the window's ends
    col = supplies(t, -2.0e-3 * (1 + 0.8 * np.cos(w)), -0.5e-3 * (1 + 0.8 * np.cos(4 * w)))
    total, vdda, vddck = lane.supply_power(t, col, t0, t1, 0.7)
    assert vdda == pytest.approx(1.40e-3, rel=1e-6)
    assert vddck == pytest.approx(0.35e-3, rel=1e-6)
    assert total == pytest.approx(1.75e-3, rel=1e-6)
    assert total == pytest.approx(vdda + vddck, rel=1e-12)


def test_supply_power_sign_and_supply_order_show():
    t = grid()
    t0, t1 = lane.window(3e-9, 11e-9)
    total, vdda, vddck = lane.supply_power(t, supplies(t, np.full_like(t, 1e-3), np.zeros_like(t)), t0, t1, 0.7)
    assert (total, vdda, vddck) == pytest.approx((-0.7e-3, -0.7e-3, 0.0))      # a source that takes power
    _, vdda, vddck = lane.supply_power(t, supplies(t, np.zeros_like(t), np.full_like(t, -1e-3)), t0, t1, 0.7)
    assert (vdda, vddck) == pytest.approx((0.0, 0.7e-3))


def test_supply_power_with_a_nan_current_fails():
    t = grid()
    i = np.full_like(t, -1e-3)
    i[1000] = np.nan
    t0, t1 = lane.window(3e-9, 11e-9)
    with pytest.raises(common.BenchError):
        lane.supply_power(t, supplies(t, np.full_like(t, -1e-3), i), t0, t1, 0.7)


# ---- energy a bit over decks ----

def deck(d, checked, power_vdda, power_vddck):
    return {"deck": d, "checked": checked, "pad_diff": 0.0, "pad_cm": 0.0, "s0": [(0.1, 1, 0, 0), (-0.1, 0, 1, 1)],
            "codes": [5, 2], "power": power_vdda + power_vddck, "power_vdda": power_vdda,
            "power_vddck": power_vddck, "pat_err": 0, "chk_err": 0, "int_to_ckc": 30e-12, "ph_to_int": 60e-12,
            "margin": 50e-12, "latency_ps": 790.0, "lsb": 0.06}


def test_energy_of_one_deck_is_power_over_rate():
    e = lane.energy([deck(0, 141, 1.0e-3, 0.6e-3)])
    assert e["energy_pj_per_bit"] == pytest.approx(0.1, rel=1e-12)            # 1.6 mW / 16 Gb/s
    assert e["energy_vdda_pj_per_bit"] == pytest.approx(0.0625, rel=1e-12)
    assert e["energy_vddck_pj_per_bit"] == pytest.approx(0.0375, rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_energy_weights_each_deck_by_its_checked_bits_in_either_order(order):
    res = [deck(0, 100, 1.0e-3, 0.6e-3), deck(1, 300, 2.0e-3, 1.2e-3)][::order]
    e = lane.energy(res)
    assert e["energy_pj_per_bit"] == pytest.approx((1.6e-3 * 100 + 3.2e-3 * 300) / 400 / 16e9 * 1e12, rel=1e-12)
    assert e["energy_pj_per_bit"] == pytest.approx(0.175, rel=1e-12)
    assert e["energy_vdda_pj_per_bit"] + e["energy_vddck_pj_per_bit"] == pytest.approx(e["energy_pj_per_bit"],
                                                                                        rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_figures_print_the_split_beside_the_total_and_it_sums(order):
    res = [deck(0, 141, 1.13e-3, 0.61e-3), deck(1, 140, 1.12e-3, 0.62e-3)][::order]
    f, _ = lane.figures(res, 1.0, {"vdd": 0.7})
    keys = list(f)
    i = keys.index("energy_pj_per_bit")
    assert keys[i + 1:i + 3] == ["energy_vdda_pj_per_bit", "energy_vddck_pj_per_bit"]
    assert f["energy_vdda_pj_per_bit"] + f["energy_vddck_pj_per_bit"] == pytest.approx(f["energy_pj_per_bit"],
                                                                                        rel=1e-12)
    assert f["energy_vdda_pj_per_bit"] == pytest.approx((1.13e-3 * 141 + 1.12e-3 * 140) / 281 / 16e9 * 1e12)


@pytest.mark.parametrize("bad", ["nan", "no-decks", "no-bits"])
def test_energy_of_garbled_decks_fails(bad):
    res = [deck(0, 141, 1.0e-3, 0.6e-3), deck(1, 140, 1.0e-3, 0.6e-3)]
    if bad == "nan":
        res[1]["power_vddck"] = float("nan")
    elif bad == "no-decks":
        res = []
    else:
        for r in res:
            r["checked"] = 0
    with pytest.raises(common.BenchError):
        lane.energy(res)
