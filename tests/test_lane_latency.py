# The lane bench's latency search and its error counts against the transmitted pattern (bench/lane.py:
# latency, analyse, figures), the deck table it reads (read_table), and the whole analysis of one
# synthetic deck with a known latency, delay and wrong bits.
import numpy as np
import pytest

import common
import lane
import prbs
from conftest import CASES

UI = lane.UI
T_START = lane.LEAD + lane.PHASE_PS * 1e-12


def decisions(tx, lat, delay, flips=(), n=None, t_start=T_START):
    """Events (time, slice, code, bit) of a lane whose decision i is sent bit i - lat (0 before the data),
    taken `delay` after that bit's start; the decisions in `flips` wrong."""
    n = len(tx) + lat if n is None else n
    ev = []
    for i in range(n):
        j = i - lat
        bit = (tx[j] if 0 <= j < len(tx) else 0) ^ (i in flips)
        ev.append((t_start + j * UI + delay, i % 4, 5 if bit else 2, bit))
    return ev


def search(ev, tx, t_start=T_START):
    locked_at, chk_err, _ = prbs.check([e[3] for e in ev])
    return locked_at, chk_err, lane.latency(ev, locked_at, tx, t_start)


def test_known_latency_delay_and_wrong_bits():
    tx = prbs.prbs(7, 195)
    flips = {80, 120, 170}
    locked_at, chk_err, (lat, pat_err, delay) = search(decisions(tx, 20, 790e-12, flips), tx)
    # zeros before the data: bit 26 is the first predicted right (b[20] xor 0 = b[26] = 1), and 32 clean
    # predictions end at bit 57
    assert locked_at == 58
    assert lat == 20
    assert pat_err == len(flips) == chk_err
    assert delay == pytest.approx(790e-12, abs=1e-16)


def test_wrong_bits_before_the_lock_are_not_counted():
    tx = prbs.prbs(7, 195)
    locked_at, chk_err, (lat, pat_err, _) = search(decisions(tx, 20, 790e-12, {30, 150}), tx)
    assert locked_at == 30 + 40                       # bit 30 restarts the clean run (bits 30, 36, 37)
    assert (lat, pat_err, chk_err) == (20, 1, 1)


@pytest.mark.parametrize("delay_ui", [0.4, 12.64, 126.6])
def test_the_match_is_found_at_either_end_of_the_search(delay_ui):
    # 150 decisions of a 195-bit pattern leave latencies -45..58 with a partner for every checked decision;
    # a short delay makes the true one the first of them with a delay inside one period, a long one the last
    tx = prbs.prbs(7, 195)
    _, _, (lat, pat_err, delay) = search(decisions(tx, 20, delay_ui * UI, {100}, n=150), tx)
    assert (lat, pat_err) == (20, 1)
    assert delay == pytest.approx(delay_ui * UI, abs=1e-16)


@pytest.mark.parametrize("true_lat", [9, 40])
def test_other_latencies(true_lat):
    tx = prbs.prbs(7, 195, start=2)
    _, _, (lat, pat_err, _) = search(decisions(tx, true_lat, 700e-12), tx)
    assert (lat, pat_err) == (true_lat, 0)


def test_a_decision_before_its_bit_is_no_match():
    # decided 5 ps before its bit starts: the true alignment is refused, and the best one left errs often
    tx = prbs.prbs(7, 195)
    _, _, (lat, pat_err, delay) = search(decisions(tx, 20, -5e-12), tx)
    assert lat != 20 and delay > 0
    assert pat_err > 30
    # decided more than a PRBS7 period before: no alignment at all
    ev = decisions(tx, 20, -130 * UI)
    with pytest.raises(common.BenchError, match="no latency"):
        lane.latency(ev, prbs.check([e[3] for e in ev])[0], tx, T_START)


def test_a_lane_stuck_after_lock_counts_against_the_pattern():
    # the pattern, then zeros: the checker loses its lock for good (R2)
    tx = prbs.prbs(7, 195)
    ev = decisions(tx, 20, 790e-12)
    ev = ev[:100] + [(e[0], e[1], 2, 0) for e in ev[100:]]
    locked_at, _, _ = prbs.check([e[3] for e in ev])
    with pytest.raises(common.BenchError, match="never locked"):
        lane.latency(ev, locked_at, tx, T_START)


def test_a_stream_that_never_locks_fails():
    tx = prbs.prbs(7, 195)
    ev = [(e[0], e[1], 5, 1) for e in decisions(tx, 20, 790e-12)]
    locked_at = prbs.check([e[3] for e in ev])[0]
    assert locked_at is None
    with pytest.raises(common.BenchError, match="never locked"):
        lane.latency(ev, locked_at, tx, T_START)


def test_no_sent_pattern_or_no_decisions_fail():
    tx = prbs.prbs(7, 195)
    ev = decisions(tx, 20, 790e-12)
    with pytest.raises(common.BenchError):
        lane.latency(ev, 39, [], T_START)
    with pytest.raises(common.BenchError):
        lane.latency([], 0, tx, T_START)


def res_deck(deck, pat_err, chk_err):
    return {"deck": deck, "checked": 141, "pad_diff": 0.0, "pad_cm": 0.0, "s0": [(0.1, 1, deck, 0), (-0.1, 0, 1, 1)],
            "codes": [5, 2], "power": 1e-3, "power_vdda": 6e-4, "power_vddck": 4e-4, "pat_err": pat_err,
            "chk_err": chk_err, "int_to_ckc": 30e-12, "ph_to_int": 60e-12, "margin": 50e-12,
            "latency_ps": 790.0, "lsb": 0.06}


@pytest.mark.parametrize("order", [1, -1])
def test_errors_take_the_larger_count_of_each_deck(order):
    res = [res_deck(0, 2, 1), res_deck(1, 0, 3), res_deck(2, 0, 0)][::order]
    f, _ = lane.figures(res, 1.0, {"vdd": 0.7})
    assert (f["errors"], f["pattern_errors"], f["checker_errors"]) == (5, 2, 4)


# ---- the deck table and the whole analysis of one synthetic deck ----

def ramp_wave(t, edges, v0, v_high, edge=10e-12):
    """A wave from v0 that moves to each (time, level) of `edges` by a linear ramp centred on the time."""
    pts_t, pts_v = [t[0]], [v0]
    for tc, lev in edges:
        pts_t += [tc - edge / 2, tc + edge / 2]
        pts_v += [pts_v[-1], lev]
    return np.interp(t, pts_t, pts_v)


def synthetic_table(p, vdd, lat, delay, flips=(), held=None):
    """A deck table whose decisions are the plan's victim at latency `lat`, `delay` after each bit, with the
    decisions in `flips` wrong; slice 0's held value is held(m, bit) at each of its CKC rises."""
    t = np.arange(0.0, p["tstop"], 1e-12)
    tx = p["victim"]
    t0 = p["t_start"] + delay - lat * UI              # time of decision 0
    n = int((t[-1] - 0.2e-9 - t0) // UI)
    cols = {name: np.zeros_like(t) for name in lane.VECTORS}
    for k in range(4):
        falls = [t0 + i * UI for i in range(k, n, 4)]
        edges = []
        for tf in falls:
            edges += [(tf - lane.T_CK / 2, vdd), (tf, 0.0)]
        cols[f"v(ckr{k})"] = ramp_wave(t, edges, 0.0, vdd)
        for j in range(1, 8):
            edges = []
            for i in range(k, n, 4):
                jj = i - lat
                bit = (tx[jj] if 0 <= jj < len(tx) else 0) ^ (i in flips)
                code = 5 if bit else 2
                edges.append((t0 + i * UI - lane.T_CK / 2, vdd if j <= code else 0.0))
            cols[f"v(d{k}_{j})"] = ramp_wave(t, edges, 0.0, vdd, edge=4e-12)
    # slice 0: PH0 rise, INT rise and fall, CKC rise, the held value valid around the CKC rise
    falls0 = [t0 + i * UI for i in range(0, n, 4)]
    ph, integ, ckc, hp, hn = [], [], [], [], []
    for m, tf in enumerate(falls0):
        jj = 4 * m - lat
        bit = tx[jj] if 0 <= jj < len(tx) else 0
        h = held(m, bit) if held else (0.1 if bit else -0.1)
        ph += [(tf - 260e-12, vdd), (tf - 135e-12, 0.0)]
        integ += [(tf - 200e-12, vdd), (tf - 137.5e-12, 0.0)]
        ckc += [(tf - 100e-12, vdd), (tf - 20e-12, 0.0)]
        hp += [(tf - 130e-12, 0.45 + h / 2), (tf - 60e-12, 0.45)]
        hn += [(tf - 130e-12, 0.45 - h / 2), (tf - 60e-12, 0.45)]
    cols["v(ph0)"] = ramp_wave(t, ph, 0.0, vdd)
    cols["v(xafe.xs0.int)"] = ramp_wave(t, integ, 0.0, vdd)
    cols["v(xafe.xs0.ckc)"] = ramp_wave(t, ckc, 0.0, vdd)
    cols["v(xafe.xs0.hp)"] = ramp_wave(t, hp, 0.45, vdd, edge=4e-12)
    cols["v(xafe.xs0.hn)"] = ramp_wave(t, hn, 0.45, vdd, edge=4e-12)
    w = 2 * np.pi * t / (127 * UI)
    cols["v(rxp)"] = 0.35 + 0.1 * np.sin(3 * w) + 0.0015
    cols["v(rxn)"] = 0.35 - 0.1 * np.sin(3 * w) - 0.0015
    cols["v(xafe.vcmt)"] = np.full_like(t, 0.348)
    cols["v(xafe.vrt)"] = np.full_like(t, 0.57)
    cols["v(xafe.vrb)"] = np.full_like(t, 0.33)
    cols["i(vvdda)"] = -2e-3 * (1 + 0.5 * np.cos(w))
    cols["i(vvddck)"] = -1e-3 * (1 + 0.5 * np.cos(2 * w))
    return np.column_stack([t] + [cols[name] for name in lane.VECTORS])


@pytest.fixture(scope="module")
def deck1():
    p = lane.plan(1, lane.PHASE_PS * 1e-12, [21, 21, 21, 22])
    data = synthetic_table(p, 0.7, 20, 790e-12, flips={90, 130})
    return p, data


def test_whole_deck_latency_errors_and_supplies(deck1):
    p, data = deck1
    r = lane.analyse(p, data, 0.7)
    # deck 1's pattern starts with six ones: after the zeros bit 27 is the first predicted right, and 32
    # clean predictions end at bit 58
    assert r["locked_at"] == 59
    assert r["latency_ps"] == pytest.approx(790.0, abs=1e-3)
    assert (r["pat_err"], r["chk_err"]) == (2, 2)
    assert r["checked"] == len(r["codes"]) >= lane.MIN_CHECKED
    assert r["pad_diff"] == pytest.approx(3e-3, abs=1e-9)
    assert r["pad_cm"] == pytest.approx(2e-3, abs=1e-9)
    assert r["power_vdda"] == pytest.approx(1.4e-3, rel=1e-6)
    assert r["power_vddck"] == pytest.approx(0.7e-3, rel=1e-6)
    assert r["power"] == pytest.approx(2.1e-3, rel=1e-6)
    assert r["lsb"] == pytest.approx(0.06, rel=1e-9)
    # slice 0's held values: +-100 mV by the sent bit, at the PRBS7 positions of deck 1
    for v, bit, pos, n in r["s0"]:
        assert v == pytest.approx(0.1 if bit else -0.1, abs=1e-9)
        assert bit == p["victim"][n]
        assert pos == (n + 1) % 127


def test_deck_table_read_and_garbled(tmp_path, deck1):
    _, data = deck1
    good = tmp_path / "lane.txt"
    np.savetxt(good, data[:50], fmt="%.10e")
    assert lane.read_table(good).shape == (50, len(lane.VECTORS) + 1)
    with pytest.raises(common.BenchError, match="no table"):
        lane.read_table(tmp_path / "missing.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(common.BenchError):
        lane.read_table(tmp_path / "empty.txt")
    narrow = tmp_path / "narrow.txt"
    np.savetxt(narrow, data[:50, :-1], fmt="%.10e")
    with pytest.raises(common.BenchError, match="expected rows of"):
        lane.read_table(narrow)
    with pytest.raises(common.BenchError, match="unparsed"):
        lane.read_table(CASES / "lane_wrdata_garbled.txt")


def test_garbled_table_fails_the_analysis(deck1):
    p, data = deck1
    with pytest.raises(common.BenchError):
        lane.analyse(p, data[:, :-1], 0.7)
    bad = data.copy()
    bad[len(bad) // 2, 1 + lane.VECTORS.index("i(vvdda)")] = np.nan
    with pytest.raises(common.BenchError, match="not finite"):
        lane.analyse(p, bad, 0.7)
    with pytest.raises(common.BenchError):
        lane.analyse(p, data[:1], 0.7)
