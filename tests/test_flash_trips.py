# Tests of the flash bench's bisection (bench/flash.py: window, schedule, analyse, figures, tap_lsb, load):
# ideal comparators with known trips, searched as the deck searches them, written as the deck writes them.
import numpy as np
import pytest

import common
import flash

PS = 1e-12
VDD = 0.7
LSB = 0.060
GAIN = 0.8              # held difference / input difference of the synthetic integrator
CM = 0.45
VEC = ["v(xs.hp)", "v(xs.hn)", "v(xs.ckc)", "v(xm)"] + [f"v(d{j})" for j in range(1, 8)]
CKC_EDGE = 20 * PS      # 0-100 %: 16 ps 10-90 %


def search(trip, steps=7, order=flash.ORDER):
    """The deck's search with ideal comparators tripping at trip[j] (V, held): per cycle the input and the
    seven decisions. After cycle n the master takes seg[n+1]: keep * (input + stp * (1 - 2 d)) + (1 - keep)
    * cnew, d the latched output of comparator usel (the deck's Btgt, Bsgn and Bdsel)."""
    plan, seg = flash.schedule(steps, order)
    x, xs, decs = seg[0]["cnew"], [], []
    for n in range(len(plan)):
        d = {j: GAIN * x > trip[j] for j in range(1, 8)}
        xs.append(x)
        decs.append(d)
        s = seg[n + 1]
        x = s["keep"] * (x + s["stp"] * (1 - 2 * d[int(s["usel"])])) + (1 - s["keep"]) * s["cnew"]
    return plan, xs, decs


def levels(values, t0, ramp=4 * PS):
    """Breakpoints of a signal that takes values[n] from t0 + n T_CK on (ramped), values[0] from time 0."""
    pts = [(0.0, values[0])]
    for n in range(1, len(values)):
        t = t0 + n * flash.T_CK
        pts += [(t - ramp / 2, values[n - 1]), (t + ramp / 2, values[n])]
    return pts


def waveforms(trip, steps=7, order=flash.ORDER, mid=None, no_ckc=None):
    """Columns as the deck's wrdata writes them: the held pair changes 60 ps after PH0's mid-rise, CKC
    rises 175 ps after it, each comparator's output follows 30 ps later and is held to the next one.
    mid: (cycle, j) whose output sits at half vdd; no_ckc: a cycle without a CKC rise."""
    plan, xs, decs = search(trip, steps, order)
    n = len(plan)
    t_ck = flash.CK_FIRST + 175 * PS
    h = [GAIN * x for x in xs]
    cols = {"hp": levels([CM + v / 2 for v in h], flash.CK_FIRST + 60 * PS),
            "hn": levels([CM - v / 2 for v in h], flash.CK_FIRST + 60 * PS)}
    ck = [(0.0, 0.0)]
    for k in range(n + 1):
        if k == no_ckc:
            continue
        r = t_ck + k * flash.T_CK
        ck += [(r - CKC_EDGE / 2, 0.0), (r + CKC_EDGE / 2, VDD), (r + 90 * PS, VDD), (r + 100 * PS, 0.0)]
    cols["ckc"] = ck
    cols["xm"] = levels(xs, flash.CK_FIRST - flash.T_CK + flash.CHANGE)
    for j in range(1, 8):
        out = [VDD * float(d[j]) for d in decs]
        if mid is not None and mid[1] == j:
            out[mid[0]] = VDD / 2
        cols[f"d{j}"] = levels([out[0]] + out, t_ck + 30 * PS - flash.T_CK)
    tstop = flash.CK_FIRST + (n + 1.5) * flash.T_CK
    t = np.unique(np.concatenate([[p[0] for p in v] for v in cols.values()] + [[tstop]]))
    t = t[t <= tstop]
    data = np.column_stack([t] + [np.interp(t, [p[0] for p in v], [p[1] for p in v]) for v in cols.values()])
    return data, plan


def trips_of(err_mv):
    return {j: (j - 4) * LSB + err_mv[j] * 1e-3 for j in range(1, 8)}


ERR = {1: 9.0, 2: -1.0, 3: 2.0, 4: -0.5, 5: 1.5, 6: -2.5, 7: 3.0}     # mV, held: trip - (j - 4) LSB


# By hand from flash.py's definition: comparator j's input window holds (j - 4) LSB +- MARGIN (60 mV) of held
# difference at every gain in 0.5..1.0, so it runs from the smaller to the larger of those ends divided by 0.5
# and by 1.0 (width 240 mV for j = 3, 4, 5; 300 mV for 2, 6; 360 mV for 1, 7); the search starts at its
# centre and step k moves the input a quarter of the window halved k times, so its seventh decision leaves a
# bracket of window / 2^7 of input, GAIN (0.8) x window / 128 of held difference.
WINDOW = {1: (-0.48, -0.12), 2: (-0.36, -0.06), 3: (-0.24, 0.0), 4: (-0.12, 0.12), 5: (0.0, 0.24),
          6: (0.06, 0.36), 7: (0.12, 0.48)}
BRACKET_MV = {1: 2.25, 2: 1.875, 3: 1.5, 4: 1.5, 5: 1.5, 6: 1.875, 7: 2.25}
# the trips of ERR bisected by hand: the middle of the closest held differences decided 0 and 1, less (j-4) LSB
# (comparator 4: input 0, -60, -30, -15, -7.5, -3.75, -1.875 mV decided 1, 0, 0, 0, 0, 0, 0: held bracket
# [-1.5, 0] mV, -0.75; comparator 7: 300, 210, 255, 232.5, 221.25, 226.875, 229.6875 mV decided 1, 0, 1, 1,
# 0, 0, 1 against a trip at 183 / 0.8 = 228.75 mV: held [181.5, 183.75] mV, +2.625 from 180)
THRESHOLD_ERR_MV = {1: 8.625, 2: -0.1875, 3: 2.25, 4: -0.75, 5: 2.25, 6: -1.6875, 7: 2.625}


def test_windows_cover_each_threshold_at_every_gain():
    assert flash.window(4) == pytest.approx((-0.12, 0.12))
    assert flash.window(7) == pytest.approx((0.12, 0.48))
    assert flash.window(1) == pytest.approx((-0.48, -0.12))
    for j in range(1, 8):
        assert flash.window(j) == pytest.approx(WINDOW[j], abs=1e-12)
        lo, hi = flash.window(j)
        for g in flash.GAIN_RANGE:
            assert g * lo <= (j - 4) * LSB - flash.MARGIN + 1e-12
            assert g * hi >= (j - 4) * LSB + flash.MARGIN - 1e-12


def test_schedule_counts_and_first_step():
    plan, seg = flash.schedule(7)
    assert len(plan) == flash.N_SETTLE + 7 * 8 and len(seg) == len(plan) + 1
    n = plan.index((7, 0))                             # comparator 7's first step: a quarter of its window
    assert seg[n + 1]["stp"] == pytest.approx(0.36 / 4) and seg[n + 1]["keep"] == 1.0


def test_schedule_drives_the_search_by_hand():
    # the input of each cycle, by hand from the schedule's definition: 8 settling cycles and comparator 4's
    # centre cycle at its centre (0 V), its seven decisions at 0 and then 60, 30, 15, 7.5, 3.75, 1.875 mV
    # down for a 1 and up for a 0 (the trip at -0.5 / 0.8 mV: 1, then six 0s), then comparator 3's centre
    plan, xs, decs = search(trips_of(ERR))
    assert plan[:17] == [(4, -1)] * 9 + [(4, k) for k in range(7)] + [(3, -1)]
    assert np.array(xs[:17]) * 1e3 == pytest.approx(
        [0.0] * 9 + [0.0, -60.0, -30.0, -15.0, -7.5, -3.75, -1.875] + [-120.0], abs=1e-9)
    assert [int(d[4]) for d in decs[9:16]] == [1, 0, 0, 0, 0, 0, 0]
    # comparator 7, searched last: its centre cycle 56, its steps 57..63 (90, 45, 22.5, ... mV)
    assert plan[56:] == [(7, -1)] + [(7, k) for k in range(7)] and len(plan) == 64
    assert np.array(xs[56:]) * 1e3 == pytest.approx(
        [300.0, 300.0, 210.0, 255.0, 232.5, 221.25, 226.875, 229.6875], abs=1e-9)
    assert [int(d[7]) for d in decs[57:]] == [1, 0, 1, 1, 0, 0, 1]
    _, seg = flash.schedule(7)
    assert [s["stp"] * 1e3 for s in seg[10:16]] == pytest.approx([60.0, 30.0, 15.0, 7.5, 3.75, 1.875])
    assert [s["keep"] for s in seg[10:17]] == [1.0] * 6 + [0.0]
    assert seg[16]["cnew"] == pytest.approx(-0.12)      # after comparator 4's last step: comparator 3's centre


def test_trips_of_ideal_comparators():
    trip = trips_of(ERR)
    data, plan = waveforms(trip)
    trips, br, res, obs = flash.analyse(data, VEC, plan, VDD, LSB)
    for j in range(1, 8):
        assert br[j] * 1e3 == pytest.approx(BRACKET_MV[j], rel=1e-6)     # 7 halvings of the window
        assert abs(trips[j] - trip[j]) <= br[j] / 2 + 1e-9
        assert len(obs[j]) == 7
    assert [(round(h * 1e3, 6), d) for h, d in obs[4]] == [
        (0.0, True), (-48.0, False), (-24.0, False), (-12.0, False), (-6.0, False), (-3.0, False), (-1.5, False)]
    f = {n: v for n, v, _ in flash.figures(trips, br, res, LSB)}
    for j in range(1, 8):
        assert f[f"threshold_err_j{j}_mv"] == pytest.approx(ERR[j], abs=BRACKET_MV[j] / 2 + 1e-6)
        assert f[f"threshold_err_j{j}_mv"] == pytest.approx(THRESHOLD_ERR_MV[j], abs=1e-6)
    assert f["threshold_err_j1_mv"] > 0 and f["threshold_err_j6_mv"] < 0
    assert f["threshold_err_mv"] == pytest.approx(8.625, abs=1e-6)
    assert f["res_mv"] == pytest.approx(2.25, rel=1e-6)
    assert f["inverted"] == 0
    assert f["lsb_mv"] == pytest.approx(60.0)
    assert f["held_cm_mv"] == pytest.approx(450.0, abs=1e-6)
    assert f["ckc_rise_ps"] == pytest.approx(0.8 * CKC_EDGE / PS, abs=1e-6)
    assert f["kick_cm_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("worst", [1, 7])
def test_worst_comparator_in_both_orders(worst):
    err = dict(ERR)
    err[1], err[7] = (9.0, 3.0) if worst == 1 else (3.0, -9.0)
    data, plan = waveforms(trips_of(err))
    trips, br, res, _ = flash.analyse(data, VEC, plan, VDD, LSB)
    f = {n: v for n, v, _ in flash.figures(trips, br, res, LSB)}
    res_mv = BRACKET_MV[worst] / 2                    # 1.125 mV: comparators 1 and 7 alike
    assert f["threshold_err_mv"] == pytest.approx(9.0, abs=res_mv + 1e-6)
    assert f["threshold_err_mv"] == pytest.approx(abs(f[f"threshold_err_j{worst}_mv"]))
    assert np.sign(f[f"threshold_err_j{worst}_mv"]) == (1 if worst == 1 else -1)


def test_a_one_below_a_zero_counts_as_inverted():
    f = {n: v for n, v, _ in flash.figures({j: 0.0 for j in range(1, 8)}, {1: -0.002, 2: 0.001, 7: 0.0015},
                                           {"cm": [0.45], "rise": [1e-11], "kick_cm": [0.0], "kick_diff": [0.0]},
                                           LSB)}
    assert f["inverted"] == 1
    assert f["res_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("rev", [False, True])
def test_slowest_edge_and_largest_kick_in_both_orders(rev):
    res = {"cm": [0.44, 0.46], "rise": [16e-12, 19e-12, 17e-12], "kick_cm": [-0.004, 0.003, 0.001],
           "kick_diff": [0.01, -0.03, 0.02]}
    if rev:
        res = {k: v[::-1] for k, v in res.items()}
    f = {n: v for n, v, _ in flash.figures({j: (j - 4) * LSB for j in range(1, 8)}, {4: 0.001}, res, LSB)}
    assert f["ckc_rise_ps"] == pytest.approx(19.0)
    assert f["kick_cm_mv"] == pytest.approx(-4.0)     # the largest move, its sign kept
    assert f["kick_diff_pct"] == pytest.approx(-3.0)
    assert f["held_cm_mv"] == pytest.approx(450.0)
    assert f["threshold_err_mv"] == pytest.approx(0.0, abs=1e-9)


def test_lsb_from_the_outer_taps():
    assert flash.tap_lsb({"tap1": CM - 1.5 * LSB, "tap7": CM + 1.5 * LSB}) == pytest.approx(LSB)


# A missing or garbled input fails.

def test_a_comparator_that_never_decides_one_fails():
    trip = trips_of(ERR)
    trip[3] = 0.5                                      # outside comparator 3's window: every decision 0
    data, plan = waveforms(trip)
    with pytest.raises(common.BenchError, match="comparator 3"):
        flash.analyse(data, VEC, plan, VDD, LSB)


def test_an_output_off_the_rails_fails():
    data, plan = waveforms(trips_of(ERR), mid=(20, 5))
    with pytest.raises(common.BenchError, match="not at a rail"):
        flash.analyse(data, VEC, plan, VDD, LSB)


def test_a_cycle_without_a_ckc_rise_fails():
    data, plan = waveforms(trips_of(ERR), no_ckc=30)
    with pytest.raises(common.BenchError, match="cycle 30"):
        flash.analyse(data, VEC, plan, VDD, LSB)


def test_a_run_that_ends_before_the_last_decision_fails():
    data, plan = waveforms(trips_of(ERR))
    with pytest.raises(common.BenchError, match="ends before"):
        flash.analyse(data[data[:, 0] < data[-1, 0] - 330 * PS], VEC, plan, VDD, LSB)


def test_a_missing_column_fails():
    data, plan = waveforms(trips_of(ERR))
    with pytest.raises(common.BenchError, match="columns"):
        flash.analyse(data[:, :-1], VEC, plan, VDD, LSB)


def test_a_nan_fails():
    data, plan = waveforms(trips_of(ERR))
    data[len(data) // 2, 1] = np.nan
    with pytest.raises(common.BenchError):
        flash.analyse(data, VEC, plan, VDD, LSB)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(common.BenchError):
        flash.load(tmp_path / "flash.txt")
    (tmp_path / "flash.txt").write_text("0 0.45 0.45\n1e-12 0.45 x\n")
    with pytest.raises(common.BenchError):
        flash.load(tmp_path / "flash.txt")
    (tmp_path / "empty.txt").write_text("")
    plan, _ = flash.schedule(7)
    with pytest.raises(common.BenchError):
        flash.analyse(flash.load(tmp_path / "empty.txt"), VEC, plan, VDD, LSB)


def test_taps_missing_swapped_or_nan_fail():
    with pytest.raises(common.BenchError):
        common.measures("tap1                =  3.605753e-01 from=  2.1e-09 to=  1.6e-08\n", ["tap1", "tap7"])
    for m in ({"tap1": CM + 1.5 * LSB, "tap7": CM - 1.5 * LSB}, {"tap1": np.nan, "tap7": CM}):
        with pytest.raises(common.BenchError):
            flash.tap_lsb(m)
