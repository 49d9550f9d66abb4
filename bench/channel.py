"""Bench `channel`: the board channel and the transmitter (architecture, section 4). Runs with no corner.

1. ngspice .ac of bench/channel.sp with all 12 ends in 50 ohm, one run per driven end; scikit-rf turns the
   12-port into mixed mode (se2gmm, consecutive ends as pairs): il_8g_db (victim |Sdd21| loss, positive dB),
   fext_a_8g_db and fext_b_8g_db (each aggressor's differential FEXT at the victim's far end).
2. A transient of the channel driven on the victim by a 1-UI differential pulse behind 50 ohm per side, every
   end in 50 ohm, against the pulse predicted from the FFT of its Sdd21 with the same source waveform:
   pulse_err_pct is the largest gap as a share of the pulse peak.
3. bench/tx.py into a matched 100 ohm: launch_mvppd, the differential peak-to-peak of a long-run pattern.

Writes doc/plots/channel.png. Prints `name = number` lines; exits non-zero, printing no figure, when a run
fails. Usage: python bench/channel.py
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import tx  # noqa: E402

CHANNEL = "bench/channel.sp"
PORTS = ("NAP", "NAN", "NVP", "NVN", "NBP", "NBN", "FAP", "FAN", "FVP", "FVN", "FBP", "FBN")
DF = 50e6               # Hz: .ac step; also the FFT's bin, so the pulse check's window is 1/DF = 20 ns
F_MAX = 50e9            # Hz: .ac top; Sdd21 is below -70 dB there and the pulse's spectrum small
UI = 62.5e-12
EDGE = tx.EDGE          # the transmitter's 25 ps linear edge, 0-100 %
T_PULSE = 0.2e-9        # s: centre of the pulse's rising edge
T_STOP = 6e-9           # s: the transient's span (the pulse arrives at ~0.6 ns; its tail is < 0.1 % by 6 ns)
PLOT = common.ROOT / "doc" / "plots" / "channel.png"


def ac_deck(chan):
    lines = ["* channel .ac: each end driven in turn, 1 V open circuit behind 50 ohm (made by bench/channel.py)",
             f".include {chan}",
             "Xch " + " ".join(p.lower() for p in PORTS) + " channel"]
    for p in PORTS:
        lines += [f"Vs{p.lower()} s{p.lower()} 0 dc 0 ac 0", f"Rs{p.lower()} s{p.lower()} {p.lower()} 50"]
    npts = int(round(F_MAX / DF))
    vecs = " ".join(f"v({p.lower()})" for p in PORTS)
    lines += [".control", "set wr_singlescale"]
    for p in PORTS:
        lines += [f"alter vs{p.lower()} acmag = 1", f"ac lin {npts} {DF:g} {F_MAX:g}",
                  f"wrdata ac_{p.lower()}.txt {vecs}", f"alter vs{p.lower()} acmag = 0"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_s(workdir):
    """12-port S (50 ohm) from the runs: column j is the run driving end j; S_ij = 2 V_i - delta_ij. Each
    run's table must be there, with 25 finite columns on every line and the grid k * DF up to F_MAX."""
    cols, f = [], None
    grid = DF * np.arange(1, int(round(F_MAX / DF)) + 1)
    for p in PORTS:
        path = Path(workdir) / f"ac_{p.lower()}.txt"
        if not path.is_file():
            raise common.BenchError(f"{path}: missing")
        rows = common.read_wrdata(path)
        bad = [r for r in rows if len(r) != 1 + 2 * len(PORTS)]
        if bad:
            raise common.BenchError(f"{path.name}: a line of {len(bad[0])} columns, expected {1 + 2 * len(PORTS)}")
        d = np.array(rows)
        if not np.all(np.isfinite(d)):
            raise common.BenchError(f"{path.name}: a value that is not a number")
        if len(d) != len(grid) or not np.allclose(d[:, 0], grid, rtol=1e-6):
            raise common.BenchError(f"{path.name}: {len(d)} frequencies, not the grid k * {DF:g} Hz up to {F_MAX:g}")
        if f is not None and not np.array_equal(d[:, 0], f):
            raise common.BenchError(f"{path.name}: its frequencies differ from ac_{PORTS[0].lower()}.txt's")
        f = d[:, 0]
        cols.append(2 * (d[:, 1::2] + 1j * d[:, 2::2]))
    s = np.stack(cols, axis=2)          # [freq, i (measured), j (driven)]
    s -= np.eye(len(PORTS))[None]
    return f, s


def mixed_mode(f, s):
    import skrf
    nw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)
    nw.se2gmm(p=6)                      # d0..d5 = A, V, B near; A, V, B far; then the common modes
    return nw.s


def loss_fext(f, s):
    """The victim's Sdd21 and the differential FEXT of aggressors A and B at the victim's far end (mixed mode
    of s), and their figures at 8 GHz: il_8g_db (the loss, positive dB), fext_a_8g_db, fext_b_8g_db."""
    mm = mixed_mode(f, s)
    sdd21, fa, fb = mm[:, 4, 1], mm[:, 4, 0], mm[:, 4, 2]
    i8 = int(np.argmin(np.abs(f - 8e9)))
    if abs(f[i8] - 8e9) > 1e6:
        raise common.BenchError("8 GHz is not on the .ac grid")
    db = lambda x: 20 * np.log10(abs(x))
    fig = {"il_8g_db": -db(sdd21[i8]), "fext_a_8g_db": db(fa[i8]), "fext_b_8g_db": db(fb[i8])}
    if not all(np.isfinite(v) for v in fig.values()):
        raise common.BenchError(f"a figure at 8 GHz is not a number: {fig}")
    return sdd21, fa, fb, fig


def pulse_source(t):
    """Open-circuit differential source: a 1 V pulse of 1 UI at half height, linear 25 ps edges."""
    t = np.asarray(t)
    rise = np.clip((t - (T_PULSE - EDGE / 2)) / EDGE, 0, 1)
    fall = np.clip((t - (T_PULSE + UI - EDGE / 2)) / EDGE, 0, 1)
    return rise - fall


def pulse_spectrum(f):
    """Fourier transform of pulse_source: a UI-wide rectangle convolved with an EDGE-wide unit-area box."""
    return UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-2j * np.pi * f * (T_PULSE + UI / 2))


def tran_deck(chan):
    pts = [(0, 0), (T_PULSE - EDGE / 2, 0), (T_PULSE + EDGE / 2, 1), (T_PULSE + UI - EDGE / 2, 1),
           (T_PULSE + UI + EDGE / 2, 0)]
    pos = " ".join(f"{t:.9g} {0.5 * v:g}" for t, v in pts)
    neg = " ".join(f"{t:.9g} {-0.5 * v:g}" for t, v in pts)
    lines = ["* channel pulse: victim driven by a 1-UI differential pulse, every end in 50 ohm "
             "(made by bench/channel.py)",
             f".include {chan}",
             "Xch " + " ".join(p.lower() for p in PORTS) + " channel",
             f"Vsp sp 0 PWL({pos})", f"Vsn sn 0 PWL({neg})", "Rsp sp nvp 50", "Rsn sn nvn 50"]
    for p in PORTS:
        if p not in ("NVP", "NVN"):
            lines.append(f"Rt{p.lower()} {p.lower()} 0 50")
    lines += [f".tran 0.5p {T_STOP:g} 0 1p", ".control", "run", "let vd = v(fvp) - v(fvn)",
              "wrdata pulse.txt vd", "meas tran vpk max vd", ".endc", ".end", ""]
    return "\n".join(lines)


def predicted_pulse(f, sdd21, t):
    """Far-end differential voltage from Sdd21 and the source: V = Sdd21 * Vs / 2 (matched 100 ohm)."""
    if len(f) < 2 or not np.allclose(f, DF * np.arange(1, len(f) + 1), rtol=1e-6):
        raise common.BenchError("the .ac grid is not k * DF")
    if len(sdd21) != len(f) or not np.all(np.isfinite(sdd21)):
        raise common.BenchError("Sdd21 is not a finite number at every frequency of the grid")
    dt = 0.25e-12                                           # fine grid: zero padding above F_MAX
    n = int(round(1 / (DF * dt)))
    spec = np.zeros(n // 2 + 1, complex)
    spec[1:len(f) + 1] = sdd21 * pulse_spectrum(f) / 2
    # DC: |Sdd21| at DF stands for Sdd21(0), with the sign of its phase taken linearly back to 0 Hz
    ph = np.unwrap(np.angle(sdd21[:2]))
    spec[0] = np.sign(np.cos(2 * ph[0] - ph[1])) * abs(sdd21[0]) * UI / 2
    v = np.fft.irfft(spec, n=n) / dt                        # x(t) = sum X(f) df e^(jwt); n * df = 1 / dt
    return np.interp(t, np.arange(n) * dt, v)


def pulse_error(f, sdd21, rows):
    """The transient's far-end pulse (the rows `t vd` of pulse.txt, 0 to T_STOP) against the one predicted
    from Sdd21: (t, v_tran, v_pred, pulse_err_pct), the largest gap as a share of the predicted peak."""
    if len(rows) < 2 or any(len(r) != 2 for r in rows):
        raise common.BenchError("pulse.txt: expected two columns (t, vd) on two lines or more")
    d = np.array(rows)
    t, v_tran = d[:, 0], d[:, 1]
    if not np.all(np.isfinite(d)):
        raise common.BenchError("pulse.txt: a value that is not a number")
    if t[0] != 0 or abs(t[-1] - T_STOP) > 1e-9 * T_STOP or np.any(np.diff(t) <= 0):
        raise common.BenchError(f"pulse.txt: time runs {t[0]:g}..{t[-1]:g} s, not rising from 0 to {T_STOP:g}")
    v_pred = predicted_pulse(f, sdd21, t)
    peak = np.max(np.abs(v_pred))
    if not peak > 0:
        raise common.BenchError("the predicted pulse has no peak")
    return t, v_tran, v_pred, 100 * np.max(np.abs(v_tran - v_pred)) / peak


def launch_mvppd(log):
    """The launch's differential peak-to-peak (mV) from the log's measures vhi (max) and vlo (min)."""
    m = common.measures(log, ["vhi", "vlo"])
    if not m["vhi"] > m["vlo"]:
        raise common.BenchError(f"launch: vhi {m['vhi']:g} is not above vlo {m['vlo']:g}")
    return 1e3 * (m["vhi"] - m["vlo"])


def launch_deck():
    bits = ([1] * 16 + [0] * 16) * 3
    lines = ["* transmitter launch into a matched 100 ohm (made by bench/channel.py)",
             tx.tx_lines("tx", "p", "n", bits, 1e-9),
             "Rl p n 100",
             f".tran 0.5p {1e-9 + len(bits) * UI + 0.1e-9:g} 0 1p",
             ".control", "run", "let vd = v(p) - v(n)",
             "meas tran vhi max vd from=1.5n", "meas tran vlo min vd from=1.5n", ".endc", ".end", ""]
    return "\n".join(lines)


def plot(f, sdd21, fa, fb, t, v_tran, v_pred):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    db = lambda x: 20 * np.log10(np.abs(x))
    sel = f <= 25e9
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    ax[0].plot(f[sel] / 1e9, db(sdd21[sel]), label="Sdd21 victim")
    ax[0].plot(f[sel] / 1e9, db(fa[sel]), label="FEXT A")
    ax[0].plot(f[sel] / 1e9, db(fb[sel]), "--", label="FEXT B")
    ax[0].axvline(8, color="grey", lw=0.6)
    ax[0].set(xlabel="frequency (GHz)", ylabel="dB", title="channel, ngspice .ac", ylim=(-80, 2))
    ax[0].grid(alpha=0.3)
    ax[0].legend(fontsize=7)
    win = (t > 0.4e-9) & (t < 2.5e-9)
    ax[1].plot(t[win] * 1e9, v_tran[win] * 1e3, label="ladder transient")
    ax[1].plot(t[win] * 1e9, v_pred[win] * 1e3, "--", label="FFT of Sdd21")
    ax[1].plot(t[win] * 1e9, (v_tran[win] - v_pred[win]) * 1e4, lw=0.8, label="gap x10")
    ax[1].set(xlabel="time (ns)", ylabel="mV (1 V open-circuit pulse)", title="1-UI pulse at the far end")
    ax[1].grid(alpha=0.3)
    ax[1].legend(fontsize=7)
    fig.text(0.01, 0.01, "made by bench/channel.py", fontsize=6, color="grey")
    fig.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(PLOT)
    plt.close(fig)


def warn_if_stale(chan):
    """A warning (not a failure) when bench/channel.sp differs from what model/channel.py now writes."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("channel_model", common.ROOT / "model" / "channel.py")
    model = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(model)
    if Path(chan).read_text() != model.netlist():
        print(f"channel: warning: {CHANNEL} differs from model/channel.py's output: "
              "run python model/channel.py", file=sys.stderr)


def main():
    if len(sys.argv) > 1:
        common.die("takes no arguments: the channel and transmitter are board and bench models (no corner)")
    chan = common.include(CHANNEL)
    warn_if_stale(chan)
    c = common.corner("tt")
    try:
        wd = common.rundir("channel", c, "ac")
        common.run(ac_deck(chan), wd, "ac")
        f, s = read_s(wd)
        sdd21, fa, fb, fig = loss_fext(f, s)

        wd = common.rundir("channel", c, "pulse")
        common.measures(common.run(tran_deck(chan), wd, "pulse"), ["vpk"])
        t, v_tran, v_pred, err = pulse_error(f, sdd21, common.read_wrdata(wd / "pulse.txt"))

        wd = common.rundir("channel", c, "launch")
        launch = launch_mvppd(common.run(launch_deck(), wd, "launch"))
    except common.BenchError as e:
        common.die(str(e), 1)

    plot(f, sdd21, fa, fb, t, v_tran, v_pred)
    for k, v in fig.items():
        common.figure(k, v)
    common.figure("pulse_err_pct", err)
    common.figure("launch_mvppd", launch)


if __name__ == "__main__":
    main()
