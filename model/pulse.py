"""Pulse responses at the receiver's pads: the channel as a mixed-mode network, the transmitter and the
receiver's pad load (architecture, sections 4 and 6).

The channel is the ngspice .ac of bench/channel.sp with its twelve ends in 50 ohm (bench/channel.py's
ac_deck and read_s), read by scikit-rf and turned into mixed mode (consecutive ends as pairs): six
differential ports d0..d5 (A, V, B near; A, V, B far, 100 ohm) and six common-mode ports c0..c5 (25 ohm).
Every termination is the same on both sides of a pair, so in mixed mode it is one admittance a port, and
the loaded network is solved by nodes:

    Y_ch = S-to-Y of the mixed-mode channel (scikit-rf)
    (Y_ch + Y_term) V = I_src                       V: mixed-mode port voltages, V_d = v_p - v_n

    transmitter (bench/tx.py): Thevenin Vs_d = 2 * AMP * S(f) behind 2 x 50 ohm, pad 150 fF a side
        Y_d = 1/100 + jw 150f/2,  Y_c = 1/25 + jw 2 * 150f,  I_d = Vs_d / 100
    aggressor far ends (bench/lane.py): 50 ohm and 150 fF a side, as the transmitter without a source
    victim far end: 100 nF a side in series, then the pad: Y_pad_d(f) from the CTLE run (rx_term's
        2 x 50 ohm * rscale, its 2 x 150 fF * cscale, the 10 fF * wl pad wires and the CTLE's input),
        Y_pad_c = 1/(25 * rscale) + jw 2 (150f * cscale + 10f * wl)  (VCMT taken as AC ground)
        V_pad = V_far * Z_pad / (Z_pad + 1/(jw 50n))   (100 nF a side is 50 nF differentially)

S(f) is the spectrum of one symbol: a 1-UI rectangle whose edges are the transmitter's linear 25 ps ramps
centred on the bit boundaries, starting at t = 0 (so S = UI sinc(f UI) sinc(f EDGE) e^(-jw UI/2)). A sent
pattern is the sum of such symbols s_n = 2 b_n - 1 at t_start + n UI, the transmitter's waveform exactly
(bench/tx.py ramps from one level to the next across each boundary).
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import channel as chb  # noqa: E402  bench/channel.py: ac_deck, read_s, mixed_mode
import common  # noqa: E402
import tx  # noqa: E402

UI = 62.5e-12
AMP = tx.AMP            # V a side, open circuit: the open-circuit differential symbol is 2 * AMP
EDGE = tx.EDGE          # s, 0-100 % linear edge
R_TX = tx.R_SRC         # ohm a side
C_TX = tx.C_PAD         # F a side
C_BOARD = 100e-9        # F a side: the board's AC coupling at the victim's far end
DT = 0.25e-12           # s: time grid of every response


def channel_s(workdir):
    """(f, S): the channel's 12-port single-ended S (50 ohm) from ngspice .ac runs (bench/channel.py)."""
    wd = Path(workdir)
    common.run(chb.ac_deck(common.include(chb.CHANNEL)), wd, "ac")
    return chb.read_s(wd)


def mixed_mode_y(f, s):
    """Mixed-mode Y of the channel: scikit-rf turns S into mixed mode (d0..d5, c0..c5) and then into Y."""
    import skrf
    nw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=50)
    nw.se2gmm(p=6)
    return nw.y


def symbol_spectrum(f):
    """Fourier transform of one +1 symbol (unit height, 1 UI, 25 ps ramps centred on t = 0 and t = UI)."""
    return UI * np.sinc(f * UI) * np.sinc(f * EDGE) * np.exp(-1j * np.pi * f * UI)


def pad_transfer(f, y_mm, y_pad_d, rscale, cscale, wl):
    """Victim pad differential per volt of open-circuit differential source at each near end (A, V, B)."""
    w = 2j * np.pi * f
    y_tx_d = 1 / (2 * R_TX) + w * C_TX / 2
    y_tx_c = 1 / (R_TX / 2) + w * 2 * C_TX
    z_pad_d = 1 / y_pad_d
    y_pad_c = 1 / (25 * rscale) + w * 2 * (150e-15 * cscale + 10e-15 * wl)
    c_ser_d, c_ser_c = C_BOARD / 2, 2 * C_BOARD
    y_rx_d = 1 / (z_pad_d + 1 / (w * c_ser_d))
    y_rx_c = 1 / (1 / y_pad_c + 1 / (w * c_ser_c))
    # mixed-mode ports: d0 dA near, d1 dV near, d2 dB near, d3 dA far, d4 dV far, d5 dB far, then c0..c5
    yt = np.zeros((len(f), 12), complex)
    for p in (0, 1, 2, 3, 5):
        yt[:, p] = y_tx_d
        yt[:, p + 6] = y_tx_c
    yt[:, 4] = y_rx_d
    yt[:, 10] = y_rx_c
    ytot = y_mm + np.einsum("fi,ij->fij", yt, np.eye(12))
    out = {}
    for name, port in (("a", 0), ("v", 1), ("b", 2)):
        i = np.zeros((len(f), 12), complex)
        i[:, port] = 1 / (2 * R_TX)                     # 1 V differential open circuit behind 100 ohm
        v = np.linalg.solve(ytot, i[..., None])[..., 0]
        out[name] = v[:, 4] * z_pad_d / (z_pad_d + 1 / (w * c_ser_d))
    return out


def to_time(f, spec, n_t):
    """Time response on the grid k * DT (k < n_t) of a spectrum given on f = k * DF (DF = f[0]); DC from
    the lowest bin, above f[-1] zero."""
    df = f[0]
    if not np.allclose(f, df * np.arange(1, len(f) + 1), rtol=1e-6):
        raise common.BenchError("the .ac grid is not k * DF")
    n = int(round(1 / (df * DT)))
    x = np.zeros(n // 2 + 1, complex)
    x[1:len(f) + 1] = spec
    x[0] = spec[0].real
    return np.fft.irfft(x, n=n)[:n_t] / DT
