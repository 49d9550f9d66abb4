"""The statistical eye at slice 0's held node (architecture, section 6). Pure NumPy; no simulator here.

Notation (all times in s, voltages in V):

    h(t)        pulse response at the CTLE output for one +1 symbol sent at t = 0 (victim h_v; aggressor
                FEXT h_a, h_b), from model/pulse.py and the CTLE's .ac
    a(tau)      the integrator's aperture (1/s): held difference per volt-second of input at tau after
                PH0's source mid-rise, at trim code 32 (model/blocks.py, aperture run)
    H(x)        = integral a(tau) h(x + tau) dtau : the held value of one symbol sent x before the window's
                PH edge (a window at PH time t_w holds sum_n s_n H(t_w - t_n) for symbols s_n sent at t_n)
    x0          = t_w - t_n0 : the window against the decided bit n0; cursor i (bit n0 - i, i > 0 post,
                i < 0 pre) is H(x0 + i UI); aggressor bit m of lag L gives H_agg(t_w - t_start - L - m UI)

The integrator follows "A Jitter-Robust 40Gb/s ADC-Based Multicarrier Receiver Front End in 22nm FinFET"
(receiver front-end section, Fig. 2): a resettable dynamic-amplifier integrator is a sinc filter whose
window is set by its clock edges, so a window edge moved by d moves that side of the aperture by d.

Held value of a pattern (noiseless):   held = C(sum_n s_n H_v(...) + sum_m a_m H_a(...) + ...) + off_int
    C: the integrator's compression (long runs against the linear sum), off_int: its held offset; the
    reset's residue r enters H as r H(x - T_CK) (the same slice's previous window).

Error rate at window position x0 and threshold v, for a sent 1 (sent 0 by symmetry):
    Y = sum_{i != 0} s_i H_v(x0 + i UI) + sum_m a_m H_a(x0 - L_a + m UI) + sum_m b_m H_b(...)
    s, a, b independent, equally likely +-1: the PDF of Y is the convolution of two-point PDFs (cursors
    below C_SMALL are pooled into a Gaussian of their summed variance)
    F1(v) = P(H_v(x0) + Y + N < v),  N ~ Normal(0, sigma^2) (CTLE, integrator and comparator noise)
    BER(x0, v) = (F1(v) + F1(-v)) / 2
Jitter: each window edge moves by its own Normal(0, 1 ps): the common part (sigma 1/sqrt 2 ps) shifts
x0 (BER is averaged over x0 with that Gaussian); the width part (sigma sqrt 2 ps) moves the aperture's
two halves apart (a mixture over Gauss weights of apertures with edges moved by -dw/2 and +dw/2).
"""
import numpy as np
from scipy.special import ndtr

UI = 62.5e-12
DT = 0.25e-12
DX = 0.5e-12                    # s: window-position grid of the statistical eye
C_SMALL = 0.2e-3                # V: cursors below this join the Gaussian
N_PRE, N_POST = 3, 60           # victim cursors kept (UI before and after the main one)
N_AGG = 64                      # aggressor cursors each side of the window
BINS = 2048
TARGET = 1e-12


def aperture_shift(tau, a, t_mid, d1, d2):
    """The aperture with its first half (tau < t_mid) moved later by d1 and its second half by d2."""
    first = np.interp(tau - d1, tau, a, left=0.0, right=0.0)
    second = np.interp(tau - d2, tau, a, left=0.0, right=0.0)
    return np.where(tau < t_mid + (d1 + d2) / 2, first, second)


def held_function(h, tau, a):
    """H on the grid x_m = m DT - tau[0] (m = 0..len(h) - len(a)): H(x) = DT sum_j a_j h(x + tau_j)."""
    hh = np.correlate(h, a, mode="valid") * DT
    x = np.arange(len(hh)) * DT - tau[0]
    return x, hh


class HeldFn:
    """H(x) with linear interpolation; zero outside its grid (before the pulse arrives). With the reset's
    residue r, a slice's held value keeps r of its previous one (one slice period T_CK before), so
    H(x) + r H(x - T_CK) + r^2 H(x - 2 T_CK)."""

    def __init__(self, h, tau, a, residue=0.0):
        self.x, v = held_function(h, tau, a)
        k = int(round(4 * UI / DT))
        self.v = v.copy()
        for j in (1, 2):
            self.v[j * k:] += residue ** j * v[:-j * k]

    def __call__(self, x):
        return np.interp(x, self.x, self.v, left=0.0, right=0.0)


def cursor_sets(hv, ha, hb, x0, lag_a, lag_b):
    """Per position x0 (array): main cursor and the other cursors (victim ISI, A, B) as one array."""
    x0 = np.asarray(x0)[:, None]
    iv = np.array([i for i in range(-N_PRE, N_POST + 1) if i != 0])
    ia = np.arange(-N_AGG, N_AGG + 1)
    main = hv(x0[:, 0])
    isi = hv(x0 + iv * UI)
    xa = ha(x0 - lag_a + ia * UI)
    xb = hb(x0 - lag_b + ia * UI)
    return main, np.concatenate([isi, xa, xb], axis=1)


def pdf_sum(cursors, dy):
    """PDF (rows: positions) of Y = sum c_n s_n, s_n = +-1, on the grid y_j = (j - BINS/2) dy, and a
    variance: that of the cursors below C_SMALL (left out of the PDF) less the variance that the grid's
    linear split of each shift adds (fr (1 - fr) dy^2 a cursor), to be given to the Gaussian."""
    p_count = cursors.shape[0]
    pdf = np.zeros((p_count, BINS))
    pdf[:, BINS // 2] = 1.0
    small = np.abs(cursors) < C_SMALL
    var_small = np.sum(np.where(small, cursors, 0.0) ** 2, axis=1)
    j = np.arange(BINS)
    rows = np.arange(p_count)[:, None]
    half = np.zeros(p_count, int)
    for n in range(cursors.shape[1]):
        c = np.where(small[:, n], 0.0, np.abs(cursors[:, n])) / dy
        if not np.any(c):
            continue
        k = np.floor(c).astype(int)
        var_small -= (c - k) * (1 - (c - k)) * dy ** 2
        fr = (c - k)[:, None]
        pad = int(k.max()) + 1
        if np.max(half) + pad < BINS // 2 - 1:
            # no bin wraps round the grid: each row's four shifted copies are contiguous slices of the
            # zero-padded PDF, the same numbers as the modular gather below
            w = np.lib.stride_tricks.sliding_window_view(np.pad(pdf, ((0, 0), (pad, pad))), BINS, axis=1)
            r = rows[:, 0]
            up = (1 - fr) * w[r, pad - k] + fr * w[r, pad - k - 1]
            dn = (1 - fr) * w[r, pad + k] + fr * w[r, pad + k + 1]
        else:
            kk = k[:, None]
            up = (1 - fr) * pdf[rows, (j - kk) % BINS] + fr * pdf[rows, (j - kk - 1) % BINS]
            dn = (1 - fr) * pdf[rows, (j + kk) % BINS] + fr * pdf[rows, (j + kk + 1) % BINS]
        # shift by +c and -c, each split linearly between the two neighbouring bins
        pdf = 0.5 * (up + dn)
        half = np.minimum(half + k + 1, BINS // 2)
    return pdf, var_small


def f1(main, pdf, var, dy, sigma, v):
    """P(main + Y + N < v) per row, for each threshold of v (array): shape (positions, len(v))."""
    # only the bins where some row's PDF is not 0 (the others add nothing)
    nz = np.flatnonzero(np.any(pdf != 0, axis=0))
    sl = slice(nz[0], nz[-1] + 1) if len(nz) else slice(0, BINS)
    y = (np.arange(BINS)[sl] - BINS // 2) * dy
    s = np.sqrt(np.maximum(sigma ** 2 + var, 0.25 * sigma ** 2))[:, None, None]
    arg = (np.asarray(v)[None, :, None] - main[:, None, None] - y[None, None, :]) / s
    return np.einsum("pj,pvj->pv", pdf[:, sl], ndtr(arg))


def grid_step(cursors, main, sigma):
    span = 2 * (np.max(np.sum(np.abs(cursors), axis=1)) + np.max(np.abs(main)) + 8 * sigma)
    return span / BINS


def ber(hv, ha, hb, x0, lag_a, lag_b, sigma, v):
    """BER(x0, v) without jitter: rows x0, columns v."""
    main, cur = cursor_sets(hv, ha, hb, x0, lag_a, lag_b)
    dy = grid_step(cur, main, sigma)
    pdf, var = pdf_sum(cur, dy)
    v = np.atleast_1d(v)
    return 0.5 * (f1(main, pdf, var, dy, sigma, v) + f1(main, pdf, var, dy, sigma, -v))


def gauss_weights(sigma, step, n_sigma):
    """Points k*step within +-n_sigma*sigma and their Normal weights (bin masses, summing to 1)."""
    k = np.arange(-int(np.ceil(n_sigma * sigma / step)), int(np.ceil(n_sigma * sigma / step)) + 1)
    edges = (np.concatenate([k - 0.5, [k[-1] + 0.5]])) * step / sigma
    w = np.diff(ndtr(edges))
    return k * step, w / w.sum()


def ber_jitter(make_hv, ha, hb, x0, lag_a, lag_b, sigma, v, rj, n_width=11, n_sigma=7.0):
    """BER(x0, v) with rj rms on each window edge. make_hv(dw) gives H_v for an aperture whose edges are
    moved apart by dw (aggressor H's are taken at dw = 0: their cursors are small). x0 must be a uniform
    grid of step DX; the result is on the same grid (its ends are less exact by the common-shift span)."""
    sw, sc = np.sqrt(2) * rj, rj / np.sqrt(2)
    dws, wws = gauss_weights(sw, 2 * sw * n_sigma / (n_width - 1), n_sigma) if n_width > 1 else ([0.0], [1.0])
    total = 0.0
    for dw, ww in zip(dws, wws):
        total = total + ww * ber(make_hv(dw), ha, hb, x0, lag_a, lag_b, sigma, v)
    shifts, wc = gauss_weights(sc, DX, n_sigma)
    out = np.zeros_like(total)
    n = len(x0)
    for s, w in zip(shifts, wc):
        k = int(round(s / DX))
        idx = np.clip(np.arange(n) + k, 0, n - 1)
        out += w * total[idx]
    return out


def open_span(x, ok, centre=None):
    """The contiguous run of True in ok around `centre` (else the longest run): (first, last) indices."""
    runs, start = [], None
    for i, o in enumerate(ok):
        if o and start is None:
            start = i
        if not o and start is not None:
            runs.append((start, i - 1))
            start = None
    if start is not None:
        runs.append((start, len(ok) - 1))
    if not runs:
        return None
    if centre is not None:
        for r in runs:
            if x[r[0]] <= centre <= x[r[1]]:
                return r
    return max(runs, key=lambda r: r[1] - r[0])
