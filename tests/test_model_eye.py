# The model's eye (model/stateye.py ber, ber_jitter, gauss_weights, open_span; model/__init__.py eye_width,
# height_crossings and worst_lags_of, which give eye_width_ui, eye_height_mv and the worst lags).
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import ndtr

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))   # the package model/ before bench/model.py
import model  # noqa: E402
from model import stateye  # noqa: E402
import common  # noqa: E402

UI, DX, TARGET = stateye.UI, stateye.DX, stateye.TARGET
XP = 100e-12                    # s: the main cursor's peak of the hand-made held functions


def zero(x):
    return np.zeros(np.shape(x))


# --- ber: the error rate of a known set of cursors ------------------------------------------------------------

C0, SIG, CA, LAG = 0.08, 0.01, 0.012, 0.3 * UI


def tri(x):
    """Victim: a triangle of peak C0 at XP, one UI each side; off the peak, cursors -1 and +1 take the rest."""
    return C0 * np.maximum(0.0, 1 - np.abs(np.asarray(x) - XP) / UI)


def agg(x):
    """Aggressor: CA within a quarter UI of XP - LAG (its bit m of lag L is taken at x0 - L + m UI)."""
    return np.where(np.abs(np.asarray(x) - (XP - LAG)) < 0.25 * UI, CA, 0.0)


def ber_exact(x, v):
    m, c1 = tri(x), tri(x + UI) + tri(x - UI)
    out = 0.0
    for s1 in (1, -1):
        for sa in (1, -1):
            y = m + s1 * c1 + sa * CA
            out += 0.25 * 0.5 * (ndtr((v - y) / SIG) + ndtr((-v - y) / SIG))
    return out


def test_ber_known_answer():
    x0 = XP + np.array([0.0, 10e-12, -10e-12])
    v = np.array([0.0, 0.02, -0.03])
    b = stateye.ber(tri, agg, zero, x0, LAG, 0.0, SIG, v)
    want = np.array([[ber_exact(x, vv) for vv in v] for x in x0])
    assert b.shape == (3, 3)
    assert np.allclose(b, want, rtol=1e-3, atol=0)
    assert b[0, 0] == pytest.approx(0.5 * (ndtr(-(C0 + CA) / SIG) + ndtr(-(C0 - CA) / SIG)), rel=1e-3)


def test_ber_aggressor_lag_direction():
    # the same aggressor taken at x0 + lag instead of x0 - lag misses it: the rate of the victim alone
    x0 = np.array([XP])
    with_lag = stateye.ber(tri, agg, zero, x0, LAG, 0.0, SIG, np.array([0.0]))[0, 0]
    wrong_way = stateye.ber(tri, agg, zero, x0, -LAG, 0.0, SIG, np.array([0.0]))[0, 0]
    assert with_lag == pytest.approx(0.5 * (ndtr(-(C0 + CA) / SIG) + ndtr(-(C0 - CA) / SIG)), rel=1e-3)
    assert wrong_way == pytest.approx(ndtr(-C0 / SIG), rel=1e-3)


# --- ber_jitter: the window edges' jitter -------------------------------------------------------------------

XE, RJ = 200e-12, 1e-12


def step(x):
    """C0 = 10 SIG over [XE - 0.9 UI, XE), zero elsewhere: the victim's only cursor near XE is the main one."""
    x = np.asarray(x)
    return np.where((x >= XE - 0.9 * UI) & (x < XE), 0.1, 0.0)


def test_ber_jitter_common_shift_known_answer():
    # BER 0.5 from XE on, ndtr(-10) before; each edge's rj moves both by a common rj / sqrt 2, so at d before
    # XE the rate is 0.5 Q((d - DX/2) / (rj / sqrt 2)) on the DX grid (the Normal's bin masses)
    x0 = XE + DX * np.arange(-80, 11)
    b = stateye.ber_jitter(lambda dw: step, zero, zero, x0, 0.0, 0.0, 0.01, np.array([0.0]), RJ, n_width=1)[:, 0]
    d = XE - x0
    sc = RJ / np.sqrt(2)
    p = np.where(d > 0, ndtr(-(d - DX / 2) / sc), ndtr((DX / 2 - d) / sc))
    want = 0.5 * p + (1 - p) * ndtr(-10.0)
    near = np.abs(d) <= 3e-12
    assert np.allclose(b[near], want[near], rtol=1e-6, atol=0)
    assert b[np.argmin(np.abs(d - 2e-12))] == pytest.approx(0.5 * ndtr(-1.75e-12 / sc), rel=1e-6)


def test_ber_jitter_width_part_known_answer():
    # a main cursor that closes once the window is widened by dw >= 0.99 step: the rate is 0.5 times the
    # mass of the width's Normal (sigma sqrt 2 rj) on the points k step, k >= 1, step = 2 * 7 sigma / 10
    sw = np.sqrt(2) * RJ
    delta = 2 * sw * 7.0 / 10
    box = lambda c: (lambda x: np.where(np.abs(np.asarray(x) - XP) < 0.45 * UI, c, 0.0))   # main cursor only
    make = lambda dw: box(0.1 if dw < 0.99 * delta else 0.0)
    x0 = XP + DX * np.arange(-20, 21)
    b = stateye.ber_jitter(make, zero, zero, x0, 0.0, 0.0, 0.01, np.array([0.0]), RJ, n_width=11)[:, 0]
    norm = ndtr(5.5 * 1.4) - ndtr(-5.5 * 1.4)
    p = (ndtr(5.5 * 1.4) - ndtr(0.7)) / norm
    assert np.allclose(b, 0.5 * p + (1 - p) * ndtr(-10.0), rtol=1e-9, atol=0)


def test_gauss_weights_moments():
    pts, w = stateye.gauss_weights(2e-12, 0.05e-12, 7.0)
    assert w.sum() == pytest.approx(1.0, abs=1e-12)
    assert np.dot(w, pts) == pytest.approx(0.0, abs=1e-18)
    assert np.sqrt(np.dot(w, pts ** 2)) == pytest.approx(2e-12, rel=1e-3)


# --- eye width: eye_width_ui from a BER grid ----------------------------------------------------------------

X0 = 50e-12 + DX * np.arange(200)


def bathtub(first, last, floor=1e-15):
    """BER floor on positions first..last, 1e-3 elsewhere."""
    b = np.full(len(X0), 1e-3)
    b[first:last + 1] = floor
    return b


def test_eye_width_known_span():
    w, xc = model.eye_width(X0, bathtub(60, 79))
    assert w / UI == pytest.approx(20 * DX / UI, rel=1e-9)            # 0.16 UI: 20 positions of DX
    assert xc == pytest.approx(0.5 * (X0[60] + X0[79]), rel=1e-12)


def test_eye_width_log_linear_crossings():
    # log10 BER linear in x, crossing 1e-12 half-way between positions 59/60 and 99/100: 40 DX wide
    mid = 0.5 * (X0[59] + X0[60]) + 20 * DX
    b = 10 ** (-12 + 2e12 * (np.abs(X0 - mid) - 20 * DX))
    w, xc = model.eye_width(X0, b)
    assert w == pytest.approx(40 * DX, rel=1e-9)
    assert xc == pytest.approx(mid, rel=1e-12)


def test_eye_width_at_target_counts_open():
    b = bathtub(60, 79)
    b[80] = TARGET
    assert model.eye_width(X0, b)[0] == pytest.approx(21 * DX, rel=1e-9)


@pytest.mark.parametrize("mirror", [False, True])
def test_eye_width_takes_the_run_of_least_ber_either_side(mirror):
    # a wide run (40 positions, 1e-14) and a narrow one (10 positions) holding the least BER (1e-20)
    b = bathtub(20, 59, 1e-14)
    b[120:130] = 1e-20
    x = X0
    if mirror:
        b = b[::-1].copy()
    w, xc = model.eye_width(x, b)
    first, last = (120, 129) if not mirror else (199 - 129, 199 - 120)
    assert w == pytest.approx(10 * DX, rel=1e-9)
    assert xc == pytest.approx(0.5 * (x[first] + x[last]), rel=1e-12)


def test_eye_width_closed_is_zero():
    b = np.full(len(X0), 1e-3)
    b[70] = 1e-9
    w, xc = model.eye_width(X0, b)
    assert w == 0.0
    assert xc == X0[70]


@pytest.mark.parametrize("garble", ["empty", "nan", "lengths", "step", "open at the start", "open at the end"])
def test_eye_width_garbled_fails(garble):
    x, b = X0, bathtub(60, 79)
    if garble == "empty":
        x, b = X0[:0], b[:0]
    elif garble == "nan":
        b[75] = np.nan
    elif garble == "lengths":
        b = b[:-1]
    elif garble == "step":
        x = X0 * 1.01
    elif garble == "open at the start":
        b = bathtub(0, 30)
    else:
        b = bathtub(150, 199)
    with pytest.raises(common.BenchError):
        model.eye_width(x, b)


# --- eye height at 1e-12 ------------------------------------------------------------------------------------

V = np.linspace(-0.1, 0.1, 121)


def tub_v(vc, h, slope=200.0):
    """log10 BER = -12 + slope (|v - vc| - h / 2): it crosses 1e-12 at vc - h/2 and vc + h/2."""
    return 10 ** (-12 + slope * (np.abs(V - vc) - h / 2))


@pytest.mark.parametrize("vc", [0.0, 0.013, -0.021])
def test_height_known_answer(vc):
    lo, hi = model.height_crossings(V, tub_v(vc, 0.06))
    assert lo == pytest.approx(vc - 0.03, abs=1e-12)
    assert hi == pytest.approx(vc + 0.03, abs=1e-12)
    assert hi - lo == pytest.approx(0.06, abs=1e-12)


def test_height_closed_is_none():
    assert model.height_crossings(V, np.full(len(V), 1e-9)) is None


@pytest.mark.parametrize("garble", ["empty", "nan", "lengths", "falling", "leaves the grid"])
def test_height_garbled_fails(garble):
    v, b = V, tub_v(0.0, 0.06)
    if garble == "empty":
        v, b = V[:0], b[:0]
    elif garble == "nan":
        b[60] = np.nan
    elif garble == "lengths":
        b = b[1:]
    elif garble == "falling":
        v = V[::-1]
    else:
        b = tub_v(0.0, 0.25)
    with pytest.raises(common.BenchError):
        model.height_crossings(v, b)


# --- worst lags ---------------------------------------------------------------------------------------------

LAGS = np.arange(8) * UI / 8


def sweep(widths, heights):
    return [(lag, w, h) for lag, w, h in zip(LAGS, widths, heights)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_lags_both_orders(order):
    wid = [0.30, 0.28, 0.25, 0.27, 0.29, 0.31, 0.33, 0.32]
    hgt = [70.0, 66.0, 68.0, 64.0, 69.0, 71.0, 72.0, 73.0]
    a = sweep(wid, hgt)[::order]
    b = sweep(wid[::-1], hgt[::-1])[::order]
    (wa, wb), (ha, hb) = model.worst_lags_of({"a": a, "b": b})
    assert (wa, wb) == (LAGS[2], LAGS[5])
    assert (ha, hb) == (LAGS[3], LAGS[4])


def test_worst_lags_ties_broken_by_the_other_figure():
    a = sweep([0.25, 0.25, 0.30, 0.30, 0.30, 0.30, 0.30, 0.30], [70, 66, 60, 60, 80, 80, 80, 80])
    (wa, _), (ha, _) = model.worst_lags_of({"a": a, "b": a})
    assert wa == LAGS[1]            # equal least widths: the lower height
    assert ha == LAGS[2]            # equal least heights: the lower width, then the first


@pytest.mark.parametrize("garble", ["empty", "nan", "short row"])
def test_worst_lags_garbled_fails(garble):
    a = sweep([0.3] * 8, [70.0] * 8)
    if garble == "empty":
        s = {"a": a, "b": []}
    elif garble == "nan":
        s = {"a": a, "b": sweep([0.3] * 7 + [np.nan], [70.0] * 8)}
    else:
        s = {"a": a, "b": [r[:2] for r in a]}
    with pytest.raises(common.BenchError):
        model.worst_lags_of(s)


# --- open_span ----------------------------------------------------------------------------------------------

def test_open_span_runs():
    ok = [False, True, True, False, True, True, True, False, True]
    x = np.arange(len(ok))
    assert stateye.open_span(x, ok) == (4, 6)
    assert stateye.open_span(x, ok, centre=2) == (1, 2)
    assert stateye.open_span(x, ok, centre=8) == (8, 8)
    assert stateye.open_span(x, [True] * 5) == (0, 4)
    assert stateye.open_span(x, [False] * 5) is None
