# Tests of the trim bench's delays and steps (bench/trim.py: crossings, one, analyse, sweep_figures,
# slice_figures, read_table) on waveforms and tables built here with known edges.
import numpy as np
import pytest

import common
import trim

PS = 1e-12
VDD = 0.7
EDGE = 10 * PS          # 0-100 % ramp of every synthetic edge: its 10 % point lies 4 ps from its mid-swing


def pulses(pairs, edge=EDGE):
    """Breakpoints (t, v) of a rail-to-rail pulse train: (mid-rise, mid-fall) pairs, low from time 0."""
    pts = [(0.0, 0.0)]
    for r, f in pairs:
        pts += [(r - edge / 2, 0.0), (r + edge / 2, VDD), (f - edge / 2, VDD), (f + edge / 2, 0.0)]
    return pts


def read_periods(n_codes):
    """The periods the deck reads, by hand from plan()'s docstring (scheme 2): LEAD = 6 periods of lead-in at
    code 0, then code i set 35 ps before PH0's rise of period 6 + 2i, settled over that period and read in
    period 6 + 2i + 1. Not taken from trim.plan, whose answer the tests check against it."""
    return [6 + 2 * i + 1 for i in range(n_codes)]


def waveforms(codes, rise, fall, i2c, cka, tail=None, drop=None, end=None):
    """Columns time, pa, pb, cka, int, ckc (and INTI) as the trim deck writes them, and the read periods the
    bench hands analyse (trim.plan's). In each read period (read_periods: hand-made) INT rises rise[i] after
    PH0's pin, falls fall[i] after PH1's pin, CKC rises i2c[i] after INT's fall, ckbuf A rises cka[i] after
    PH0, INTI is INT delayed by tail[i]; every other period (lead-in, settle, the period after the last
    read) carries the settle edges of its code, the same delays moved by SETTLE_SHIFT, so a bench that
    reads any period but the read one gives a clearly different answer. drop: the index of a
    code whose read period has no INT pulse; end: cut the run there."""
    known = {"rise": rise, "fall": fall, "i2c": i2c, "cka": cka, "tail": tail}
    settle = {k: None if v is None else np.asarray(v) + SETTLE_SHIFT[k] for k, v in known.items()}
    read = read_periods(len(codes))
    n_per = read[-1] + 2
    code_of = [min(max(0, (n - 6) // 2), len(codes) - 1) for n in range(n_per)]

    def at(key, n):
        return (known if n in read else settle)[key][code_of[n]]

    a = [trim.CK_FIRST + n * trim.T_CK for n in range(n_per)]
    cols = {"pa": pulses([(x, x + trim.T_CK / 2) for x in a]),
            "pb": pulses([(x + trim.UI, x + trim.UI + trim.T_CK / 2) for x in a]),
            "cka": pulses([(x + at("cka", n), x + trim.T_CK / 2 + at("cka", n)) for n, x in enumerate(a)])}
    ints, ckcs, tails = [], [], []
    for n, x in enumerate(a):
        if drop is not None and n == read[drop]:
            continue
        r, f = x + at("rise", n), x + trim.UI + at("fall", n)
        ints.append((r, f))
        ckcs.append((f + at("i2c", n), x + trim.T_CK + 20 * PS))
        if tail is not None:
            tails.append((r + at("tail", n), f + at("tail", n)))
    cols["int"], cols["ckc"] = pulses(ints), pulses(ckcs)
    if tail is not None:
        cols["inti"] = pulses(tails)
    t = np.unique(np.concatenate([[p[0] for p in v] for v in cols.values()]))
    if end is not None:
        t = t[t < end]
    data = [t] + [np.interp(t, [p[0] for p in v], [p[1] for p in v]) for v in cols.values()]
    return np.column_stack(data), trim.plan(codes, 2)[2]


CODES = [0, 1, 2, 63]
RISE = np.array([67.0, 68.0, 69.5, 127.0]) * PS
FALL = np.array([68.0, 68.7, 69.4, 125.5]) * PS       # width - UI = fall - rise: +1, +0.7, -0.1, -1.5 ps
I2C = np.array([45.0, 45.5, 46.0, 44.0]) * PS
CKA = np.array([44.0, 45.0, 46.0, 100.0]) * PS
TAIL = np.array([14.0, 15.0, 13.0, 16.0]) * PS
# the settle period's edges: each delay moved by more than any step between the codes read (rise +11, fall
# +7: the window 4 ps narrower, CKC 6 ps sooner after INT's fall, ckbuf A 9 ps later, INTI 4 ps later)
SETTLE_SHIFT = {"rise": 11.0 * PS, "fall": 7.0 * PS, "i2c": -6.0 * PS, "cka": 9.0 * PS, "tail": 4.0 * PS}


def write(tmp_path, data, name="trim.txt"):
    p = tmp_path / name
    np.savetxt(p, data)
    return p


def test_crossings_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert trim.crossings(t, v, 0.25, True) == pytest.approx([0.25])
    assert trim.crossings(t, v, 0.25, False) == pytest.approx([2.75])


def test_one_edge_or_a_failed_run():
    assert trim.one(np.array([3e-12]), "edges", 5) == 3e-12
    for x in (np.array([]), np.array([1e-12, 2e-12])):
        with pytest.raises(common.BenchError):
            trim.one(x, "edges", 5)


def test_delays_of_known_edges(tmp_path):
    data, read = waveforms(CODES, RISE, FALL, I2C, CKA, TAIL)
    m = trim.analyse({"vdd": VDD}, write(tmp_path, data), CODES, read)
    tol = 1e-3 * PS
    assert m["rise"] == pytest.approx(RISE, abs=tol)       # PH0's pin rising to INT rising
    assert m["fall"] == pytest.approx(FALL, abs=tol)       # PH1's pin rising to INT falling
    assert m["width"] == pytest.approx(trim.UI + FALL - RISE, abs=tol)
    assert m["i2c"] == pytest.approx(I2C, abs=tol)
    assert m["cka"] == pytest.approx(CKA, abs=tol)
    assert m["tail2c"] == pytest.approx(I2C - TAIL, abs=tol)
    # INT's fall reaching 10 % to CKC's rise leaving 10 %: each 4 ps from its mid-swing
    assert m["done2c"] == pytest.approx(I2C - 0.8 * EDGE, abs=tol)
    f = trim.sweep_figures(CODES, m)
    assert f["range_ps"] == pytest.approx(60.0, abs=1e-3)
    assert f["delay_code0_ps"] == pytest.approx(67.0, abs=1e-3)
    assert f["delay_code63_ps"] == pytest.approx(127.0, abs=1e-3)
    assert f["step_max_ps"] == pytest.approx(57.5, abs=1e-3)
    assert f["step_min_ps"] == pytest.approx(1.0, abs=1e-3)
    assert f["step_min_code"] == 1
    assert f["fall_step_min_ps"] == pytest.approx(0.7, abs=1e-3)
    assert f["width_err_ps"] == pytest.approx(1.5, abs=1e-3)   # the narrowest window, 1.5 ps under a UI
    assert f["width_min_ps"] == pytest.approx(61.0, abs=1e-3)
    assert f["width_max_ps"] == pytest.approx(63.5, abs=1e-3)


def test_plan_reads_the_period_after_settling():
    # by hand (plan's docstring, scheme 2, LEAD 6): code i set 35 ps before PH0's mid-rise of period 6 + 2i
    # (0.1 ns + n 250 ps), read in the next period
    t_a, t_b, read, tstop = trim.plan(CODES, 2)
    assert read == [7, 9, 11, 13]
    assert t_a == pytest.approx(np.array([1600.0, 2100.0, 2600.0, 3100.0]) * PS - 35 * PS, abs=1e-3 * PS)
    assert t_b == pytest.approx(t_a)
    assert tstop >= trim.CK_FIRST + 13 * trim.T_CK + trim.UI + FALL[3] + I2C[3]    # the last CKC rise is run
    assert trim.plan([0, 63], 2)[2] == [7, 9]


def test_the_settle_period_is_not_read(tmp_path):
    data, read = waveforms(CODES, RISE, FALL, I2C, CKA, TAIL)
    p = write(tmp_path, data)
    tol = 1e-3 * PS
    m = trim.analyse({"vdd": VDD}, p, CODES, read)
    for k, known in (("rise", RISE), ("fall", FALL), ("i2c", I2C), ("cka", CKA)):
        assert m[k] == pytest.approx(known, abs=tol)
        assert np.all(np.abs(m[k] - (known + SETTLE_SHIFT[k])) > 3 * PS), k
    # the same file read in each code's settle period (one earlier) or in the next code's settle period (one
    # later) gives the settle edges, not the known delays: a bench reading there fails the test above
    s = trim.analyse({"vdd": VDD}, p, CODES, [r - 1 for r in read])
    assert s["rise"] == pytest.approx(RISE + SETTLE_SHIFT["rise"], abs=tol)
    assert s["fall"] == pytest.approx(FALL + SETTLE_SHIFT["fall"], abs=tol)
    assert s["i2c"] == pytest.approx(I2C + SETTLE_SHIFT["i2c"], abs=tol)
    assert s["cka"] == pytest.approx(CKA + SETTLE_SHIFT["cka"], abs=tol)
    assert s["tail2c"] == pytest.approx(I2C - TAIL - 10 * PS, abs=tol)
    later = trim.analyse({"vdd": VDD}, p, CODES, [r + 1 for r in read])
    assert later["rise"] == pytest.approx(np.append(RISE[1:], RISE[3]) + SETTLE_SHIFT["rise"], abs=tol)
    assert not np.allclose(s["rise"], RISE, atol=3 * PS) and not np.allclose(later["rise"], RISE, atol=3 * PS)


def test_slice_codes_of_known_edges(tmp_path):
    codes = [0, 63]
    data, read = waveforms(codes, RISE[[0, 3]], FALL[[0, 3]], I2C[[0, 3]], CKA[[0, 3]], TAIL[[0, 3]])
    f = trim.slice_figures(trim.analyse({"vdd": VDD}, write(tmp_path, data), codes, read))
    assert f["int_to_ckc_ps_c0"] == pytest.approx(45.0, abs=1e-3)
    assert f["int_to_ckc_ps_c63"] == pytest.approx(44.0, abs=1e-3)
    assert f["int_to_ckc_ps"] == pytest.approx(44.0, abs=1e-3)
    assert f["tail_off_to_ckc_ps"] == pytest.approx(28.0, abs=1e-3)   # 44 - 16 (c63) against 45 - 14 (c0)
    assert f["int_done_to_ckc_ps"] == pytest.approx(36.0, abs=1e-3)
    assert f["slice_delay_code0_ps"] == pytest.approx(67.0, abs=1e-3)


def sweep(steps, width_err=None, fall_steps=None):
    """Measures of 64 codes whose delay steps are `steps` (ps, 63 of them) from 67 ps (the fall's steps
    fall_steps from 68 ps, or the same)."""
    rise = (67.0 + np.concatenate([[0.0], np.cumsum(steps)])) * PS
    fs = steps if fall_steps is None else fall_steps
    fall = (68.0 + np.concatenate([[0.0], np.cumsum(fs)])) * PS
    width = np.full(64, trim.UI) + (np.zeros(64) if width_err is None else np.asarray(width_err) * PS)
    return {"rise": rise, "fall": fall, "width": width}


@pytest.mark.parametrize("first", [True, False])
def test_step_extremes_in_both_orders(first):
    steps = np.full(63, 0.9)
    big, small = (0, 62) if first else (62, 0)
    steps[big], steps[small] = 2.5, 0.3
    f = trim.sweep_figures(list(range(64)), sweep(steps))
    assert f["step_max_ps"] == pytest.approx(2.5)
    assert f["step_min_ps"] == pytest.approx(0.3)
    assert f["step_min_code"] == small + 1           # the code that ends the smallest step
    assert f["range_ps"] == pytest.approx(0.9 * 61 + 2.8)
    fall = np.full(63, 0.8)
    fall[big], fall[small] = 2.2, 0.1
    f = trim.sweep_figures(list(range(64)), sweep(steps, fall_steps=fall))
    assert f["fall_step_max_ps"] == pytest.approx(2.2)
    assert f["fall_step_min_ps"] == pytest.approx(0.1)
    assert f["step_max_ps"] == pytest.approx(2.5)     # the rise's steps, not the fall's


def test_a_code_that_lowers_the_delay_gives_a_negative_step():
    steps = np.full(63, 0.9)
    steps[7] = -0.4                                   # code 8 (a thermometer group) 0.4 ps earlier than code 7
    f = trim.sweep_figures(list(range(64)), sweep(steps))
    assert f["step_min_ps"] == pytest.approx(-0.4)
    assert f["step_min_code"] == 8
    f = trim.sweep_figures(list(range(64)), sweep(-np.full(63, 0.9)))
    assert f["range_ps"] == pytest.approx(-0.9 * 63)  # a trim that runs backwards has a negative range


@pytest.mark.parametrize("first", [True, False])
def test_width_error_in_both_orders(first):
    err = np.zeros(64)
    err[0], err[63] = (-2.0, 1.2) if first else (1.2, -2.0)
    f = trim.sweep_figures(list(range(64)), sweep(np.full(63, 0.9), err))
    assert f["width_err_ps"] == pytest.approx(2.0)
    assert f["width_min_ps"] == pytest.approx(62.5 - 2.0)
    assert f["width_max_ps"] == pytest.approx(62.5 + 1.2)


@pytest.mark.parametrize("rev", [False, True])
def test_slice_guards_smaller_of_two_codes_in_both_orders(rev):
    pairs = {"i2c": [45.0, 45.5], "done2c": [29.0, 28.5], "tail2c": [31.0, 30.0]}
    m = {k: np.array(v[::-1] if rev else v) * PS for k, v in pairs.items()}
    m["rise"] = np.array([67.0, 127.0]) * PS
    f = trim.slice_figures(m)
    assert f["tail_off_to_ckc_ps"] == pytest.approx(30.0)
    assert f["int_done_to_ckc_ps"] == pytest.approx(28.5)
    assert f["int_to_ckc_ps"] == pytest.approx(45.0)
    assert f["int_to_ckc_ps_c0"] == pytest.approx(45.5 if rev else 45.0)


def test_table_round_trip(tmp_path):
    codes = list(range(64))
    m = sweep(np.full(63, 0.9))
    m.update({"i2c": np.full(64, 45 * PS), "cka": np.full(64, 44 * PS)})
    trim.table(codes, m, tmp_path / "t.tsv")
    t = trim.read_table(tmp_path / "t.tsv")
    assert list(t["code"]) == codes
    assert t["delay_ps"][[0, 63]] == pytest.approx([67.0, 67.0 + 0.9 * 63], abs=1e-3)
    assert np.isnan(t["step_ps"][0]) and t["step_ps"][1:] == pytest.approx(0.9, abs=1e-3)


# A missing or garbled input fails.

def test_a_code_with_no_edge_fails(tmp_path):
    data, read = waveforms(CODES, RISE, FALL, I2C, CKA, drop=2)
    with pytest.raises(common.BenchError, match="code 2"):
        trim.analyse({"vdd": VDD}, write(tmp_path, data), CODES, read)


def test_a_run_that_ends_before_the_last_code_fails(tmp_path):
    data, read = waveforms(CODES, RISE, FALL, I2C, CKA, end=trim.CK_FIRST + 12 * trim.T_CK)
    with pytest.raises(common.BenchError, match="code 63"):
        trim.analyse({"vdd": VDD}, write(tmp_path, data), CODES, read)


def test_a_nan_fails(tmp_path):
    data, read = waveforms(CODES, RISE, FALL, I2C, CKA)
    flat = np.nonzero((data[1:-1, 4] == VDD) & (data[:-2, 4] == VDD) & (data[2:, 4] == VDD))[0] + 1
    data[flat[len(flat) // 2], 4] = np.nan           # INT inside a high plateau: no edge is lost
    with pytest.raises(common.BenchError):
        trim.analyse({"vdd": VDD}, write(tmp_path, data), CODES, read)


def test_a_missing_column_fails(tmp_path):
    data, read = waveforms(CODES, RISE, FALL, I2C, CKA)
    with pytest.raises(common.BenchError, match="columns"):
        trim.analyse({"vdd": VDD}, write(tmp_path, data[:, :5]), CODES, read)


def test_an_unparsed_line_fails(tmp_path):
    data, read = waveforms(CODES, RISE, FALL, I2C, CKA)
    p = write(tmp_path, data)
    lines = p.read_text().split("\n")
    lines[10] = "Error: timestep too small"
    p.write_text("\n".join(lines))
    with pytest.raises(common.BenchError):
        trim.analyse({"vdd": VDD}, p, CODES, read)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_a_missing_or_empty_file_fails(tmp_path):
    read = trim.plan(CODES, 2)[2]
    with pytest.raises(common.BenchError):
        trim.analyse({"vdd": VDD}, tmp_path / "none.txt", CODES, read)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(common.BenchError):
        trim.analyse({"vdd": VDD}, tmp_path / "empty.txt", CODES, read)


def test_figures_of_a_nan_or_short_sweep_fail():
    m = sweep(np.full(63, 0.9))
    m["rise"][30] = np.nan
    with pytest.raises(common.BenchError):
        trim.sweep_figures(list(range(64)), m)
    with pytest.raises(common.BenchError):
        trim.sweep_figures(list(range(64)), {k: v[:63] for k, v in sweep(np.full(63, 0.9)).items()})
    with pytest.raises(common.BenchError):
        trim.slice_figures({"rise": np.array([67.0]) * PS, "i2c": np.array([45.0]) * PS,
                            "done2c": np.array([29.0]) * PS, "tail2c": np.array([])})


def test_a_short_or_garbled_table_fails(tmp_path):
    head = "\t".join(trim.TABLE_COLS)
    good = "0\t67.333\tnan\t68.206\tnan\t63.373\t50.519\t44.672"
    cases = {"short_row": [head, good, "1\t67.975\t0.642\t68.812"],
             "header_only": [head],
             "word": [head, good, "1\t67.975\tabc\t68.812\t0.606\t63.336\t50.509\t45.301"],
             "nan_delay": [head, good, "1\tnan\t0.642\t68.812\t0.606\t63.336\t50.509\t45.301"],
             "not_a_table": ["code\tdelay_ps", good]}
    for name, rows in cases.items():
        p = tmp_path / f"{name}.tsv"
        p.write_text("\n".join(rows) + "\n")
        with pytest.raises(common.BenchError):
            trim.read_table(p)
    with pytest.raises(common.BenchError):
        trim.read_table(tmp_path / "none.tsv")
