# The channel bench's figures (bench/channel.py): il_8g_db, fext_a_8g_db, fext_b_8g_db from read_s and
# loss_fext, pulse_err_pct from predicted_pulse and pulse_error, launch_mvppd from launch_mvppd.
import numpy as np
import pytest
from scipy.signal import lfilter

import channel as ch
import common

N = len(ch.PORTS)
IDX = {p: i for i, p in enumerate(ch.PORTS)}
F = ch.DF * np.arange(1, int(round(ch.F_MAX / ch.DF)) + 1)


def s_matrix(il8_db=14.0, fa8_db=-30.0, fb8_db=-36.0, victim_n=True):
    """A 12-port S whose victim pair passes straight through with a loss of il8_db * f / 8 GHz and a delay
    of 0.5 ns, and whose A and B near ends couple into the victim's far end with fa8_db and fb8_db at 8 GHz
    (rising 20 dB a decade); each pair differential only (P to P, N to N), no reflections."""
    s = np.zeros((len(F), N, N), complex)
    t = 10 ** (-il8_db * (F / 8e9) / 20) * np.exp(-2j * np.pi * F * 0.5e-9)
    for near, far in (("NVP", "FVP"), ("NVN", "FVN")):
        if near == "NVN" and not victim_n:
            continue
        s[:, IDX[far], IDX[near]] = s[:, IDX[near], IDX[far]] = t
    for db, agg in ((fa8_db, "A"), (fb8_db, "B")):
        x = 10 ** (db / 20) * F / 8e9
        s[:, IDX["FVP"], IDX[f"N{agg}P"]] = s[:, IDX["FVN"], IDX[f"N{agg}N"]] = x
    return s


def write_runs(d, s, f=F, only=ch.PORTS):
    """The ac_*.txt tables that bench/channel.py's .ac runs write for S (V_i = (S_ij + delta_ij) / 2)."""
    for j, p in enumerate(ch.PORTS):
        if p not in only:
            continue
        v = (s[:, :, j] + np.eye(N)[:, j]) / 2
        cols = [f] + [x for i in range(N) for x in (v[:, i].real, v[:, i].imag)]
        np.savetxt(d / f"ac_{p.lower()}.txt", np.column_stack(cols), fmt="%.17e")


# --- il_8g_db, fext_a_8g_db, fext_b_8g_db -------------------------------------------------------------------

def test_known_loss_and_fext_from_the_tables(tmp_path):
    write_runs(tmp_path, s_matrix())
    f, s = ch.read_s(tmp_path)
    _, _, _, fig = ch.loss_fext(f, s)
    assert fig["il_8g_db"] == pytest.approx(14.0, abs=1e-9)      # a positive loss; 10 log would give 7
    assert fig["fext_a_8g_db"] == pytest.approx(-30.0, abs=1e-9)
    assert fig["fext_b_8g_db"] == pytest.approx(-36.0, abs=1e-9)


def test_loss_is_differential():
    # the through on P alone is half the differential through: 6.02 dB more loss
    _, _, _, fig = ch.loss_fext(F, s_matrix(victim_n=False))
    assert fig["il_8g_db"] == pytest.approx(14.0 + 20 * np.log10(2), abs=1e-9)


def test_fext_a_and_b_in_both_orders():
    _, _, _, one = ch.loss_fext(F, s_matrix(fa8_db=-30.0, fb8_db=-36.0))
    _, _, _, two = ch.loss_fext(F, s_matrix(fa8_db=-36.0, fb8_db=-30.0))
    assert (one["fext_a_8g_db"], one["fext_b_8g_db"]) == pytest.approx((-30.0, -36.0), abs=1e-9)
    assert (two["fext_a_8g_db"], two["fext_b_8g_db"]) == pytest.approx((-36.0, -30.0), abs=1e-9)


def test_missing_table_fails(tmp_path):
    write_runs(tmp_path, s_matrix())
    (tmp_path / "ac_fbn.txt").unlink()
    with pytest.raises(common.BenchError, match="missing"):
        ch.read_s(tmp_path)


def test_empty_table_fails(tmp_path):
    write_runs(tmp_path, s_matrix())
    (tmp_path / "ac_nvp.txt").write_text("")
    with pytest.raises(common.BenchError, match="no data"):
        ch.read_s(tmp_path)


def test_truncated_table_fails(tmp_path):
    write_runs(tmp_path, s_matrix())
    p = tmp_path / "ac_nvp.txt"
    p.write_text("".join(p.read_text().splitlines(keepends=True)[:600]))
    with pytest.raises(common.BenchError, match="frequencies"):
        ch.read_s(tmp_path)


def test_every_table_truncated_fails(tmp_path):
    # the same short grid in all twelve: the .ac did not reach F_MAX
    write_runs(tmp_path, s_matrix()[:600], F[:600])
    with pytest.raises(common.BenchError, match="frequencies"):
        ch.read_s(tmp_path)


def test_truncated_line_fails(tmp_path):
    write_runs(tmp_path, s_matrix())
    p = tmp_path / "ac_nap.txt"
    lines = p.read_text().splitlines()
    lines[10] = " ".join(lines[10].split()[:20])
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(common.BenchError, match="columns"):
        ch.read_s(tmp_path)


def test_unparsable_line_fails(tmp_path):
    write_runs(tmp_path, s_matrix())
    p = tmp_path / "ac_fvp.txt"
    p.write_text(p.read_text() + "Warning: garbled\n")
    with pytest.raises(common.BenchError, match="unparsed"):
        ch.read_s(tmp_path)


def test_nan_in_table_fails(tmp_path):
    write_runs(tmp_path, s_matrix())
    p = tmp_path / "ac_nbp.txt"
    lines = p.read_text().splitlines()
    w = lines[159].split()
    w[17] = "nan"
    lines[159] = " ".join(w)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(common.BenchError, match="not a number"):
        ch.read_s(tmp_path)


def test_tables_on_different_grids_fail(tmp_path):
    write_runs(tmp_path, s_matrix())
    write_runs(tmp_path, s_matrix(), F * (1 + 1e-9), only=("FBN",))
    with pytest.raises(common.BenchError, match="differ"):
        ch.read_s(tmp_path)


def test_grid_without_8ghz_fails():
    with pytest.raises(common.BenchError, match="8 GHz"):
        ch.loss_fext(F + ch.DF / 2, s_matrix())


def test_nan_in_s_fails():
    s = s_matrix()
    s[159, IDX["FVP"], IDX["NVP"]] = np.nan
    with pytest.raises(common.BenchError, match="not a number"):
        ch.loss_fext(F, s)


# --- pulse_err_pct --------------------------------------------------------------------------------------------

G, TAU, FC = 0.4, 0.5e-9, 5e9
T = np.arange(0, ch.T_STOP + 1e-16, 1e-12)


def one_pole():
    return G * np.exp(-2j * np.pi * F * TAU) / (1 + 1j * F / FC)


def one_pole_in_time(t):
    """The same channel in the time domain: the source's pulse through a first-order low pass (fc), delayed
    by TAU, times G / 2 (a matched 100 ohm load takes half the open-circuit source)."""
    dt = 0.01e-12
    tf = np.arange(0, ch.T_STOP, dt)
    a = np.exp(-dt * 2 * np.pi * FC)
    y = lfilter([1 - a], [1, -a], ch.pulse_source(tf - TAU))
    return G / 2 * np.interp(t, tf, y)


def test_predicted_pulse_known_answer():
    ref = one_pole_in_time(T)
    v = ch.predicted_pulse(F, one_pole(), T)
    # a factor of 2, a reversed time axis (conjugate Sdd21) or a shift of one UI is off by 50 % or more
    assert np.max(np.abs(v - ref)) < 0.01 * np.max(ref)
    assert abs(T[np.argmax(v)] - T[np.argmax(ref)]) <= 1e-12


def test_predicted_pulse_follows_the_sign():
    v = ch.predicted_pulse(F, one_pole(), T)
    vn = ch.predicted_pulse(F, -one_pole(), T)
    assert np.max(np.abs(vn + v)) < 1e-9 * np.max(np.abs(v))


def test_pulse_error_known_answers():
    v = ch.predicted_pulse(F, one_pole(), T)
    rows = lambda vt: [[a, b] for a, b in zip(T, vt)]
    bump = v.copy()
    bump[3000] += 0.01 * np.max(v)
    assert ch.pulse_error(F, one_pole(), rows(v))[3] == pytest.approx(0.0, abs=1e-9)
    assert ch.pulse_error(F, one_pole(), rows(bump))[3] == pytest.approx(1.0, rel=1e-6)
    assert ch.pulse_error(F, one_pole(), rows(0.5 * v))[3] == pytest.approx(50.0, rel=1e-6)   # share of the prediction
    assert ch.pulse_error(F, one_pole(), rows(-v))[3] == pytest.approx(200.0, rel=1e-6)


@pytest.mark.parametrize("garble", ["nan", "three columns", "one line", "empty", "stops early", "time not rising"])
def test_pulse_error_garbled_transient_fails(garble):
    v = ch.predicted_pulse(F, one_pole(), T)
    rows = [[a, b] for a, b in zip(T, v)]
    if garble == "nan":
        rows[2000][1] = float("nan")
    elif garble == "three columns":
        rows = [r + [0.0] for r in rows]
    elif garble == "one line":
        rows = rows[:1]
    elif garble == "empty":
        rows = []
    elif garble == "stops early":
        rows = rows[:3000]
    else:
        rows[100], rows[101] = rows[101], rows[100]
    with pytest.raises(common.BenchError):
        ch.pulse_error(F, one_pole(), rows)


def test_pulse_prediction_garbled_spectrum_fails():
    rows = [[a, 0.0] for a in T]
    with pytest.raises(common.BenchError, match="k \\* DF"):
        ch.pulse_error(F + ch.DF / 2, one_pole(), rows)
    bad = one_pole()
    bad[10] = np.nan
    with pytest.raises(common.BenchError, match="finite"):
        ch.pulse_error(F, bad, rows)
    with pytest.raises(common.BenchError, match="k \\* DF"):
        ch.pulse_error(F[:0], one_pole()[:0], rows)


# --- launch_mvppd ---------------------------------------------------------------------------------------------

LOG = ("No. of Data Rows : 7145\n"
       "vhi                 =  4.000000e-01 at=  3.987500e-09\n"
       "vlo                 =  -3.500000e-01 at=  2.987500e-09\n")


def test_launch_known_answer():
    assert ch.launch_mvppd(LOG) == pytest.approx(750.0, rel=1e-12)


def test_launch_swapped_measures_fail():
    swapped = LOG.replace("vhi ", "tmp ").replace("vlo ", "vhi ").replace("tmp ", "vlo ")
    with pytest.raises(common.BenchError, match="not above"):
        ch.launch_mvppd(swapped)


@pytest.mark.parametrize("log", [LOG.split("vlo")[0], LOG.replace("-3.500000e-01", "failed"), ""])
def test_launch_missing_measure_fails(log):
    with pytest.raises(common.BenchError, match="missing or failed"):
        ch.launch_mvppd(log)


def test_a_missing_transient_table_fails_with_the_benchs_error(tmp_path):
    # the pulse's wrdata table is read by common.read_wrdata: a file never written fails as the bench's error
    with pytest.raises(common.BenchError, match="no file written"):
        common.read_wrdata(tmp_path / "pulse.txt")
