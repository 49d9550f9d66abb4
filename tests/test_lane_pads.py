# The lane bench's pad checks of design review R1 (bench/lane.py: pads, pad_check and the figures
# pad_mean_diff_mv, pad_cm_err_mv): the pads' mean differential and their CM against VCMT.
import numpy as np
import pytest

import common
import lane

UI = lane.UI
PERIOD = 127 * UI


def pad_waves(diff, cm_off, swing=0.2, vcmt=0.35):
    """Pads around VCMT + cm_off with a mean differential `diff` and a swing of whole PRBS7 periods."""
    t = np.concatenate([[0.0], np.arange(0.7e-12, 12e-9, 2.5e-12)])
    t0, t1 = lane.window(3e-9, 11e-9)
    s = swing / 2 * np.cos(2 * np.pi * 3 * (t - t0) / PERIOD)
    col = {"v(rxp)": vcmt + cm_off + s + diff / 2, "v(rxn)": vcmt + cm_off - s - diff / 2,
           "v(xafe.vcmt)": np.full_like(t, vcmt)}
    return t, col, t0, t1


def test_pads_known_diff_and_cm():
    t, col, t0, t1 = pad_waves(3e-3, 4e-3)
    diff, cm = lane.pads(t, col, t0, t1)
    assert diff == pytest.approx(3e-3, abs=1e-7)
    assert cm == pytest.approx(4e-3, abs=1e-7)


def test_pads_signs_show():
    t, col, t0, t1 = pad_waves(3e-3, -4e-3)
    col["v(rxp)"], col["v(rxn)"] = col["v(rxn)"], col["v(rxp)"]
    diff, cm = lane.pads(t, col, t0, t1)
    assert diff == pytest.approx(-3e-3, abs=1e-7)
    assert cm == pytest.approx(-4e-3, abs=1e-7)


def test_pads_with_a_nan_fail():
    t, col, t0, t1 = pad_waves(3e-3, 4e-3)
    col["v(rxn)"][2000] = np.nan
    with pytest.raises(common.BenchError):
        lane.pads(t, col, t0, t1)


def deck(d, diff, cm):
    return {"deck": d, "pad_diff": diff, "pad_cm": cm}


def test_pad_check_returns_the_worst_magnitudes_in_mv():
    wd, wc = lane.pad_check([deck(0, 2e-3, -6e-3), deck(1, -4e-3, 1e-3), deck(2, 1e-3, 3e-3)])
    assert (wd, wc) == pytest.approx((4.0, 6.0))


@pytest.mark.parametrize("diff,cm", [(5.01e-3, 0.0), (-5.01e-3, 0.0), (0.0, 10.01e-3), (0.0, -10.01e-3)])
def test_a_pad_beyond_its_limit_fails_either_sign(diff, cm):
    with pytest.raises(common.BenchError, match="deck 1"):
        lane.pad_check([deck(0, 1e-3, 1e-3), deck(1, diff, cm)])


def test_pads_at_the_limits_pass():
    assert lane.pad_check([deck(0, -4.99e-3, 9.99e-3)]) == pytest.approx((4.99, 9.99))


@pytest.mark.parametrize("order", [1, -1])
def test_the_failing_deck_is_named_in_either_order(order):
    # deck 0 has the larger differential (within its limit); deck 1 fails on its CM alone
    res = [deck(0, 4.5e-3, 0.0), deck(1, 0.5e-3, 12e-3)][::order]
    with pytest.raises(common.BenchError, match=r"deck 1$"):
        lane.pad_check(res)
    res = [deck(0, -6e-3, 0.0), deck(1, 0.0, 9e-3)][::order]
    with pytest.raises(common.BenchError, match=r"deck 0$"):
        lane.pad_check(res)


@pytest.mark.parametrize("order", [1, -1])
def test_a_nan_pad_fails_in_either_order(order):
    for key in ("pad_diff", "pad_cm"):
        bad = deck(1, 1e-3, 1e-3)
        bad[key] = float("nan")
        with pytest.raises(common.BenchError):
            lane.pad_check([deck(0, 1e-3, 1e-3), bad][::order])


def test_no_decks_fail():
    with pytest.raises(common.BenchError):
        lane.pad_check([])


def test_figures_fail_on_a_pad_beyond_its_limit_and_print_the_worst():
    base = {"checked": 141, "s0": [(0.1, 1, 0, 0), (-0.1, 0, 1, 1)], "codes": [5, 2], "power": 1e-3,
            "power_vdda": 6e-4, "power_vddck": 4e-4, "pat_err": 0, "chk_err": 0, "int_to_ckc": 30e-12,
            "ph_to_int": 60e-12, "margin": 50e-12, "latency_ps": 790.0, "lsb": 0.06}
    res = [dict(base, **deck(0, 2e-3, 0.1e-3)), dict(base, **deck(1, -3e-3, -0.2e-3))]
    f, _ = lane.figures(res, 1.0, {"vdd": 0.7})
    assert (f["pad_mean_diff_mv"], f["pad_cm_err_mv"]) == pytest.approx((3.0, 0.2))
    res[0]["pad_diff"] = 5.5e-3
    with pytest.raises(common.BenchError, match="R1"):
        lane.figures(res, 1.0, {"vdd": 0.7})
