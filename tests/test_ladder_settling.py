# Tests of the ladder bench's CAL case (bench/blocks/ladder.py: at, settle, cal_measure, cal_read, cal_worst)
# on transients built here: known levels in use and in CAL, and known exponential settling after each edge.
import numpy as np
import pytest

import common
import ladder

NS, MV = 1e-9, 1e-3
DT = 0.1 * NS                                          # the deck's linearised step
T_F = ladder.T_RISE + ladder.WIN_CAL                   # CAL's fall
VEC = ["vcmh", "vrt", "vrb"] + [f"m{j}" for j in ladder.J] + [f"d{j}" for j in ladder.J]
LSB = 0.060


def transient(tau_fall=30 * NS, bump=5 * MV, tau_rise=1 * NS, m_shift=None, vcmh_cal=0.2 * MV):
    """cal_deck's vectors on a 0.1 ns grid. In use: VCMH 0.45 V, VRT/VRB at +-2 LSB, each M at 0.47 V, each
    reference d_j = (j - 4) LSB. CAL (T_RISE to T_F): VCMH 0.2 mV up, the ends within 0.13 mV of VCMH, M
    shifted by m_shift[j], d_j to zero, each with tau_rise. After CAL falls, every signal returns with
    tau_fall, VCMH overshooting by `bump` and decaying with tau_fall."""
    t = np.round(np.arange(0.0, T_F + ladder.WIN_USE + DT / 2, DT) / DT) * DT
    m_shift = m_shift or {j: 0.1 * MV * j for j in ladder.J}
    use = {"vcmh": 0.45, "vrt": 0.45 + 2 * LSB, "vrb": 0.45 - 2 * LSB}
    use.update({f"m{j}": 0.47 for j in ladder.J})
    use.update({f"d{j}": (j - 4) * LSB for j in ladder.J})
    cal = {"vcmh": 0.45 + vcmh_cal, "vrt": 0.45 + vcmh_cal + 0.13 * MV, "vrb": 0.45 + vcmh_cal - 0.05 * MV}
    cal.update({f"m{j}": 0.47 + m_shift[j] for j in ladder.J})
    cal.update({f"d{j}": 0.0 for j in ladder.J})
    w = {}
    for n in VEC:
        y = np.full_like(t, use[n])
        r = (t >= ladder.T_RISE) & (t < T_F)
        y[r] = cal[n] + (use[n] - cal[n]) * np.exp(-(t[r] - ladder.T_RISE) / tau_rise)
        fa = t >= T_F
        y_f = cal[n] + (use[n] - cal[n]) * (1 - np.exp(-(t[fa] - T_F) / tau_fall))
        if n == "vcmh":
            y_f = use[n] + bump * np.exp(-(t[fa] - T_F) / tau_fall)
        y[fa] = y_f
        w[n] = y
    return t, w


def write(tmp_path, t, w, header=None, name="cal.txt"):
    p = tmp_path / name
    head = header if header is not None else " ".join(["time"] + list(w))
    np.savetxt(p, np.column_stack([t] + list(w.values())), header=head, comments="")
    return p


def crossing_time(amp, tau):
    """Time for amp * exp(-t / tau) to fall to the 1 mV settling band."""
    return tau * np.log(amp / ladder.SETTLE_V)


def test_at_interpolates():
    assert ladder.at(np.array([0.0, 1.0]), np.array([0.2, 0.4]), 0.25) == pytest.approx(0.25)


def test_known_levels_and_settling():
    t, w = transient()
    r = ladder.cal_measure(t, w, "synthetic")
    assert r["lsb"] == pytest.approx(LSB)
    assert r["residual"] == pytest.approx(0.0, abs=1e-12)
    assert r["vcmh_shift"] == pytest.approx(0.2 * MV, abs=1e-9)
    assert r["m_shift"] == pytest.approx(0.7 * MV, abs=1e-9)           # m7
    assert r["ends_in_cal"] == pytest.approx(0.13 * MV, abs=1e-9)
    assert r["vcmh_peak"] == pytest.approx(5 * MV, abs=1e-9)            # the overshoot at CAL's fall
    # after the fall: VCMH's 5 mV bump (30 ns), and d1/d7 coming back 180 mV (30 ns): d1 is the last
    t_fall = crossing_time(3 * LSB, 30 * NS)
    assert r["settle_fall"] == pytest.approx(t_fall, abs=DT)
    assert r["settle_fall"] <= t_fall + 1e-15
    # after the rise: d1/d7 from 180 mV to zero with 1 ns
    assert r["settle_rise"] == pytest.approx(crossing_time(3 * LSB, 1 * NS), abs=DT)


def test_twice_the_time_constant_shows():
    r1 = ladder.cal_measure(*transient(tau_fall=15 * NS))
    r2 = ladder.cal_measure(*transient(tau_fall=30 * NS))
    assert r1["settle_fall"] == pytest.approx(crossing_time(3 * LSB, 15 * NS), abs=DT)
    assert r2["settle_fall"] == pytest.approx(2 * r1["settle_fall"], abs=2 * DT)
    assert r2["settle_fall"] - r1["settle_fall"] > 70 * NS


def test_the_slowest_signal_sets_the_time():
    t, w = transient(tau_fall=10 * NS)
    w["m3"][t >= T_F] = 0.47 + 4.3 * MV * np.exp(-(t[t >= T_F] - T_F) / (40 * NS))   # back to 0.47 V
    w["m3"][(t >= ladder.T_RISE) & (t < T_F)] = 0.47 + 0.3 * MV
    r = ladder.cal_measure(t, w)
    assert r["settle_fall"] == pytest.approx(crossing_time(4.3 * MV, 40 * NS), abs=DT)
    assert r["m_peak"] == pytest.approx(4.3 * MV, abs=1e-9)


@pytest.mark.parametrize("worst", [1, 7])
def test_worst_comparator_node_in_both_orders(worst):
    shift = {j: 0.1 * MV for j in ladder.J}
    shift[worst] = -0.6 * MV
    r = ladder.cal_measure(*transient(m_shift=shift))
    assert r["m_shift"] == pytest.approx(0.6 * MV, abs=1e-9)


@pytest.mark.parametrize("slowest", [0, 3])
def test_worst_over_ls_codes_in_both_orders(slowest):
    taus = [12 * NS, 20 * NS, 16 * NS, 14 * NS]
    taus[slowest] = 40 * NS
    res = []
    for k, tau in enumerate(taus):
        shift = {j: (0.3 if k == slowest else 0.1) * MV for j in ladder.J}
        res.append(ladder.cal_measure(*transient(tau_fall=tau, m_shift=shift,
                                                 vcmh_cal=(0.5 if k == 3 - slowest else 0.2) * MV)))
    f = {n: v for n, v, _ in ladder.cal_worst(res)}
    assert f["cal_settle_ns"] == pytest.approx(crossing_time(3 * LSB, 40 * NS) / NS, abs=DT / NS)
    assert f["cal_m_shift_max_mv"] == pytest.approx(0.3, abs=1e-6)
    assert f["cal_vcmh_shift_mv"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("first", [True, False])
def test_worst_residual_and_rise_in_both_orders(first):
    base = {"residual": 0.0, "vcmh_shift": 1e-4, "m_shift": 1e-4, "vcmh_peak": 4e-3, "m_peak": 2e-3,
            "settle_rise": 4e-9, "settle_fall": 100e-9}
    res = [dict(base) for _ in range(4)]
    k = 0 if first else 3
    res[k].update({"residual": 1.7e-6, "settle_rise": 150e-9, "vcmh_peak": 4.7e-3})
    f = {n: v for n, v, _ in ladder.cal_worst(res)}
    assert f["cal_residual_max_mv"] == pytest.approx(0.0017)
    assert f["cal_settle_ns"] == pytest.approx(150.0)         # the rise's settling, when it is the longer
    assert f["cal_vcmh_peak_mv"] == pytest.approx(4.7)


# A waveform that never settles, or a missing or garbled input, fails.

def test_a_signal_that_never_comes_back_fails():
    t, w = transient()
    w["m5"][t >= T_F] = 0.47 + 2 * MV                  # stays 2 mV off the operating point in use
    with pytest.raises(common.BenchError, match="m5"):
        ladder.cal_measure(t, w)


def test_a_settling_slower_than_the_window_fails():
    t, w = transient(tau_fall=150 * NS)                 # 180 mV * exp(-240/150) is 36 mV at the last fifth
    with pytest.raises(common.BenchError, match="last fifth"):
        ladder.cal_measure(t, w)


def test_a_ringing_signal_fails():
    t, w = transient()
    fa = t >= T_F
    w["vcmh"][fa] = 0.45 + 1.5 * MV * np.sin(2 * np.pi * (t[fa] - T_F) / (20 * NS))
    with pytest.raises(common.BenchError, match="vcmh"):
        ladder.cal_measure(t, w)


def test_a_cal_state_still_moving_fails():
    t, w = transient()
    r = (t >= ladder.T_RISE) & (t < T_F)
    w["m2"][r] += 2 * MV * (t[r] - ladder.T_RISE) / ladder.WIN_CAL        # 0.4 mV over the last fifth
    with pytest.raises(common.BenchError, match="still moves"):
        ladder.cal_measure(t, w)


def test_a_run_that_ends_early_fails():
    t, w = transient()
    keep = t < T_F + 200 * NS
    with pytest.raises(common.BenchError, match="ended"):
        ladder.cal_measure(t[keep], {n: y[keep] for n, y in w.items()})


def test_a_nan_fails(tmp_path):
    t, w = transient()
    w["d2"][3000] = np.nan
    with pytest.raises(common.BenchError):
        ladder.cal_measure(t, w)
    with pytest.raises(common.BenchError):
        ladder.cal_read(write(tmp_path, t, w), VEC)


def test_the_file_round_trip(tmp_path):
    t, w = transient()
    t2, w2 = ladder.cal_read(write(tmp_path, t, w), VEC)
    assert ladder.cal_measure(t2, w2)["settle_fall"] == pytest.approx(ladder.cal_measure(t, w)["settle_fall"])


def test_a_missing_garbled_or_reordered_file_fails(tmp_path):
    t, w = transient()
    with pytest.raises(common.BenchError, match="missing"):
        ladder.cal_read(tmp_path / "none.txt", VEC)
    short = dict(list(w.items())[:-1])                 # d7 left out, header and columns agreeing
    with pytest.raises(common.BenchError):
        ladder.cal_read(write(tmp_path, t, short, name="short.txt"), VEC)
    swapped = " ".join(["time", "vrt", "vcmh"] + VEC[2:])
    with pytest.raises(common.BenchError, match="header"):
        ladder.cal_read(write(tmp_path, t, w, header=swapped, name="swapped.txt"), VEC)
    p = write(tmp_path, t, w, name="garbled.txt")
    lines = p.read_text().split("\n")
    lines[100] = lines[100][:40]                       # a line cut short
    p.write_text("\n".join(lines))
    with pytest.raises(common.BenchError):
        ladder.cal_read(p, VEC)
    with pytest.raises(common.BenchError):
        ladder.cal_worst([])
