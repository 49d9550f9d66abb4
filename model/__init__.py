"""badsinc's statistical model (architecture, section 6; specification, "Model").

    import model
    m = model.build(c, workdir)   # c: a bench/common.py corner dict; runs the block runs at that corner
    m = model.build(c, workdir, own=True)   # and comparator 4's offset after trim and the comparator's noise
    m.centre_codes(phase_ps)      # [code_s0, code_s1, code_s2, code_s3]: what the eye scan's rule centres on
    m.held_mv(victim, a, b, t_start, codes, k, n)   # slice k's noiseless held values (mV) for the victim
                                  # bit indices n (list), given the three sent bit lists and t_start (s),
                                  # with the lane's lags, clocks and skews, slice k at trim code codes[k]
    m.figures()                   # name -> number: eye width and height at an estimated 1e-12, worst lags,
                                  # noise terms, clock-path delays, gains

Error rates are estimates: Gaussian noise terms, a linear channel and CTLE, the integrator's aperture
from one small-signal run with its compression from long runs, and the stated offset and jitter. With own,
comparator 4's offset after trim (the worst of 200 seeds estimated from the fixed seeds OWN_SEEDS) and the
comparator's noise come from this build's own runs at the corner; without, from the stated nominals
NOMINAL_OFFSET and NOMINAL_NOISE, for the benches that take only held values and centre codes.
"""
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import common  # noqa: E402
import prbs  # noqa: E402

from . import blocks, pulse, stateye  # noqa: E402

UI = 62.5e-12
T_CK = 4 * UI
LEAD = 1.0e-9                   # bench/lane.py: TX lead-in
LAG_A, LAG_B = 0.50 * UI, 0.25 * UI
SKEW = (0.0, 1e-12, 0.0, -1e-12)
CK_FIRST = blocks.CK_FIRST
KT = 1.380649e-23               # J/K
RJ = 1.0e-12                    # s rms on each window edge (specification, "Model")
# The lane and the eye map build the model for its held values and centre codes only and skip the comparator's
# own runs (architecture, section 6): they take these stated nominals, whatever the corner, not a hand run's
# figures. The offset enters only the statistical eye (the eye map's printed error rates); the noise enters the
# centre rule's 3-sigma margin, the slice table's noise line that the logic trains on, and that eye.
NOMINAL_OFFSET = 2.0e-3         # V: half of sacmp's largest trim step (step <= 4 mV, architecture section 2), what
                                # the nearer-code search leaves at comparator 4, where calibration and use agree
                                # (section 3, "The nearer code" and the budget of a threshold after calibration)
NOMINAL_NOISE = 1.5e-3          # V rms: sacmp's noise budget, referred to the held node (architecture, section 2:
                                # sacmp "noise sigma <= 1.5 mV", and "Signal": comparator <= 1.5 referred there)
NOMINAL_SOURCE = ("stated nominal: half of sacmp's largest trim step of 4 mV, what the nearer-code search leaves "
                  "at comparator 4 (architecture, sections 2 and 3)",
                  "stated nominal: sacmp's noise budget (architecture, section 2)")
GAMMA = 1.0                     # channel-noise factor of the integrator's devices (as the sacmp estimate)
# Comparator 4's offset after trim in bench model: seeds 1-26 at position 4 in two decks of 13 (as the offset
# bench's), a set fixed before its results were read (architecture, section 6: a seed kept because a run found it
# worst describes the cell of that run only); the worst of 200 estimated by offset.worst_of, a normal fit with the
# 95 % upper bound of sigma, never below the set's own worst.
OWN_SEEDS = tuple(range(1, 27))
OWN_DECKS = 2
N_T = 32000                     # samples of each pulse response (8 ns at 0.25 ps)
N_LAGS = 8                      # aggressor lags swept over one UI
MIN_BIT = 64                    # first decided bit of the eye-scan patterns (the cursor memory is full)
SCAN_SAMPLES = 128              # eye-scan samples a trim code (16 words of 8)


def open_codes(lo1, hi0, thr, g):
    """Per trim code: open where a threshold of thr lies above the highest held 0 (hi0) plus g and below the
    lowest held 1 (lo1) less g. A held value that is not a number, or lists of unequal or no length, fail."""
    lo1, hi0 = np.asarray(lo1, float), np.asarray(hi0, float)
    if lo1.ndim != 1 or lo1.shape != hi0.shape or not len(lo1):
        raise common.BenchError(f"eye-scan map: {lo1.shape} lowest 1s against {hi0.shape} highest 0s")
    if not (np.all(np.isfinite(lo1)) and np.all(np.isfinite(hi0))):
        raise common.BenchError("eye-scan map: a held value that is not a number")
    return [bool(np.any((thr > h0 + g) & (thr < l1 - g))) for l1, h0 in zip(lo1, hi0)]


def centre_code(opened):
    """The eye scan's centre of one slice (rtl/eye_scan): the widest run of open trim codes (the first of
    equally wide runs) and its middle rounded down, as ((first, last), centre); None when no code is open."""
    r = stateye.open_span(np.arange(len(opened)), opened)
    return None if r is None else (r, (r[0] + r[1]) // 2)


def centre_pick(maps, thr, g, where=""):
    """The four slices' centre codes from maps[o][k] = (lo1, hi0) over the 64 trim codes of slice k under bit
    assignment o: the assignment whose narrowest slice has the widest open run (then the widest sum; the
    first of equal scores), among those that leave every slice an open code; none such fails."""
    best = None
    for o in sorted(maps):
        runs = []
        for lo1, hi0 in maps[o]:
            if len(lo1) != 64:
                raise common.BenchError(f"eye-scan map of {len(lo1)} trim codes, not 64")
            runs.append(centre_code(open_codes(lo1, hi0, thr, g)))
        if len(runs) != 4:
            raise common.BenchError(f"eye-scan maps of {len(runs)} slices, not 4")
        if any(r is None for r in runs):
            continue
        score = (min(r[0][1] - r[0][0] for r in runs), sum(r[0][1] - r[0][0] for r in runs))
        if best is None or score > best[0]:
            best = (score, [r[1] for r in runs])
    if best is None:
        raise common.BenchError(f"no bit assignment leaves every slice an open trim code{where}")
    return best[1]


def eye_width(x0, b):
    """(width, centre) in s of the statistical eye on window positions x0 (step stateye.DX) with BER b: the
    run of positions at or below stateye.TARGET that holds the least BER, each position counting DX wide.
    A closed eye has width 0 (its centre at the least BER); an eye open at an end of the grid (its contour
    leaves the grid), an empty grid, unequal lengths, a step other than DX or a value that is not a
    number fail."""
    x0, b = np.asarray(x0, float), np.asarray(b, float)
    if x0.ndim != 1 or x0.shape != b.shape or not len(x0):
        raise common.BenchError(f"eye width: {x0.shape} positions against {b.shape} error rates")
    if not (np.all(np.isfinite(x0)) and np.all(np.isfinite(b))):
        raise common.BenchError("eye width: a position or an error rate that is not a number")
    if len(x0) > 1 and not np.allclose(np.diff(x0), stateye.DX, rtol=1e-6, atol=0):
        raise common.BenchError("eye width: the positions are not a grid of step DX")
    ok = b <= stateye.TARGET
    r = stateye.open_span(x0, ok, centre=x0[np.argmin(b)])
    if r is None:
        return 0.0, x0[np.argmin(b)]
    if r[0] == 0 or r[1] == len(x0) - 1:
        raise common.BenchError("eye width: the 1e-12 contour leaves the position grid")
    return (x0[r[1]] - x0[r[0]] + stateye.DX), 0.5 * (x0[r[0]] + x0[r[1]])


def height_crossings(v, b):
    """(v_lo, v_hi): the thresholds either side of the least BER where b(v) crosses stateye.TARGET,
    interpolated in log10(BER); None when even the least BER is above it. A contour that leaves the grid,
    an empty or unequal grid, thresholds not rising or a value that is not a number fail."""
    v, b = np.asarray(v, float), np.asarray(b, float)
    if v.ndim != 1 or v.shape != b.shape or len(v) < 2:
        raise common.BenchError(f"eye height: {v.shape} thresholds against {b.shape} error rates")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(b))):
        raise common.BenchError("eye height: a threshold or an error rate that is not a number")
    if np.any(np.diff(v) <= 0):
        raise common.BenchError("eye height: the thresholds do not rise")
    lg = np.log10(np.maximum(b, 1e-300)) - np.log10(stateye.TARGET)
    i0 = int(np.argmin(lg))
    if lg[i0] > 0:
        return None
    hi = next((i for i in range(i0, len(v)) if lg[i] > 0), None)
    lo = next((i for i in range(i0, -1, -1) if lg[i] > 0), None)
    if hi is None or lo is None:
        raise common.BenchError("eye height: the 1e-12 contour leaves the threshold grid")
    v_hi = v[hi - 1] + (v[hi] - v[hi - 1]) * (-lg[hi - 1]) / (lg[hi] - lg[hi - 1])
    v_lo = v[lo + 1] + (v[lo] - v[lo + 1]) * (-lg[lo + 1]) / (lg[lo] - lg[lo + 1])
    return v_lo, v_hi


def worst_lags_of(sweep):
    """From a lag sweep {'a': [(lag, width, height), ...], 'b': [...]}: each aggressor's lag of least eye
    width (then least height) and of least height (then least width), the first of equal rows; an empty
    sweep fails."""
    if any(not sweep.get(k) for k in ("a", "b")):
        raise common.BenchError("worst lags: an aggressor's lag sweep is empty")
    rows = [r for k in ("a", "b") for r in sweep[k]]
    if not all(len(r) == 3 and np.all(np.isfinite(r)) for r in rows):
        raise common.BenchError("worst lags: a row is not (lag, width, height) in numbers")
    wa = min(sweep["a"], key=lambda r: (r[1], r[2]))[0]
    wb = min(sweep["b"], key=lambda r: (r[1], r[2]))[0]
    ha = min(sweep["a"], key=lambda r: (r[2], r[1]))[0]
    hb = min(sweep["b"], key=lambda r: (r[2], r[1]))[0]
    return (wa, wb), (ha, hb)


class Model:
    """The model at one corner; see the module's docstring for the calls."""

    def __init__(self, c, parts):
        self.c = c
        self.__dict__.update(parts)
        self._hv = {}
        self._fig = None

    # --- held functions ------------------------------------------------------------------------------
    def hv(self, code=32, dw=0.0, which="v"):
        """H for the victim ('v') or an aggressor ('a', 'b') at a trim code, edges moved apart by dw."""
        key = (code, round(dw * 1e15), which)
        if key not in self._hv:
            a = stateye.aperture_shift(self.tau, self.a, self.t_mid, self.d_rise[code] - dw / 2,
                                       self.d_fall[code] + dw / 2)
            self._hv[key] = stateye.HeldFn(self.h[which], self.tau, a, self.residue)
        return self._hv[key]

    def compress(self, y):
        """The integrator's held value for a linear held sum y (V), offset included."""
        return np.interp(y, self.comp_lin, self.comp_held, left=np.nan, right=np.nan) + self.off_int

    def x_peak(self, code=32):
        f = self.hv(code)
        return f.x[np.argmax(f.v)]

    # --- patterns ------------------------------------------------------------------------------------
    def window(self, k, m):
        """Slice k's m-th window: its PH source's mid-rise (s)."""
        return CK_FIRST + k * UI + SKEW[k] + m * T_CK

    def linear_held(self, victim, a, b, t_start, code, t_w):
        """Noiseless linear held sums for windows t_w (array) at a trim code."""
        t_w = np.asarray(t_w)[:, None]
        out = 0.0
        for bits, t0, which in ((victim, t_start, "v"), (a, t_start + LAG_A, "a"), (b, t_start + LAG_B, "b")):
            s = 2 * np.asarray(bits, float) - 1
            t_n = t0 + np.arange(len(s)) * UI
            out = out + np.sum(s[None, :] * self.hv(code, 0.0, which)(t_w - t_n[None, :]), axis=1)
        return out

    def decided_window(self, t_start, k, n, code=32):
        """Window index m of slice k whose main cursor is victim bit n, with the window at `code`: the
        window whose held response to bit n peaks nearest it."""
        xp = self.x_peak(code)
        n = np.asarray(n)
        m = np.round((t_start + n * UI + xp - CK_FIRST - k * UI - SKEW[k]) / T_CK).astype(int)
        err = self.window(k, m) - (t_start + n * UI) - xp
        bad = np.abs(err) > UI / 2
        if np.any(bad):
            raise ValueError(f"bits {list(n[bad])} are not decided by slice {k}")
        return m

    def held_mv(self, victim, a, b, t_start, codes, k, n):
        """Slice k's noiseless held values (mV) for victim bit indices n (list), at trim code codes[k]."""
        m = self.decided_window(t_start, k, n, codes[k])
        y = self.linear_held(victim, a, b, t_start, codes[k], self.window(k, m))
        return list(self.compress(y) * 1e3)

    def scan_patterns(self, t_start, k, o=0):
        """The eye scan's samples of slice k: 128 consecutive windows, victim PRBS7, aggressors PRBS9 and
        PRBS11 as in the lane (seeded all-ones from t_start), each with its reference bit. The reference is
        the checker's after one common lock of the four slices, so it is the same assignment of bits to
        windows for every slice and every code: window m of slice k refers to the bit whose main cursor
        at code 32 lies last before the window's skew-free position, plus o (0 or 1: the two bits that the
        trim span can reach)."""
        xp = self.x_peak(32)
        m0 = int(np.ceil((t_start + MIN_BIT * UI + xp - self.window(k, 0)) / T_CK))
        m = np.arange(m0, m0 + SCAN_SAMPLES)
        n = np.floor((self.window(k, m) - SKEW[k] - t_start - xp) / UI).astype(int) + o
        nb = int(n.max()) + 8
        v, a, b = prbs.prbs(7, nb), prbs.prbs(9, nb + 2), prbs.prbs(11, nb + 2)
        return v, a, b, m, n

    def scan_map(self, phase_ps, k, codes=range(64), o=0):
        """Per trim code: the lowest held 1 and highest held 0 (V) of the eye scan's samples."""
        t_start = LEAD + phase_ps * 1e-12
        v, a, b, m, n = self.scan_patterns(t_start, k, o)
        bit = np.asarray(v)[n]
        lo1, hi0 = [], []
        for code in codes:
            h = self.compress(self.linear_held(v, a, b, t_start, code, self.window(k, m)))
            lo1.append(np.min(h[bit == 1]))
            hi0.append(np.max(h[bit == 0]))
        return np.array(lo1), np.array(hi0)

    def centre_codes(self, phase_ps, margin_sigma=3.0):
        """Slice by slice, the trim code the logic's eye scan centres on (architecture, section 5): a code
        is open where a flash threshold (j - 4) LSB lies between the highest held 0 and the lowest held 1,
        each moved towards the other by 3 sigma of the stated noise; the centre is the middle (rounded
        down) of the widest run of open codes. The references are those of one common lock of the four
        slices (the logic's coarse common sweep, design review P2): of the two bit assignments that the trim
        span reaches, the one whose narrowest slice has the widest open run, so that no slice centres on
        its neighbour's bit."""
        thr = (np.arange(1, 8) - 4) * self.lsb
        maps = {o: [self.scan_map(phase_ps, k, o=o) for k in range(4)] for o in (0, 1)}
        return centre_pick(maps, thr, margin_sigma * self.sigma, f" at phase {phase_ps} ps")

    # --- statistical eye -----------------------------------------------------------------------------
    def eye(self, lag_a=LAG_A, lag_b=LAG_B, rj=RJ, n_width=11, span=1.25 * UI):
        """(x0 grid, BER at the bit threshold's worse offset sign) around the main cursor's peak."""
        xp = self.x_peak(32)
        x0 = xp + np.arange(-span / 2, span / 2 + 1e-15, stateye.DX)
        v = np.array([self.offset, -self.offset])
        b = stateye.ber_jitter(lambda dw: self.hv(32, dw), self.hv(32, 0, "a"), self.hv(32, 0, "b"),
                               x0, lag_a, lag_b, self.sigma, v, rj, n_width)
        return x0, np.max(b, axis=1)

    def eye_width(self, x0, b):
        return eye_width(x0, b)

    def eye_height(self, xc, lag_a, lag_b, rj=RJ, n_width=11):
        """Height (V, held domain) of the thresholds whose BER <= 1e-12 at window position xc: BER on 121
        thresholds across the main cursor, the 1e-12 crossings interpolated in log10(BER)."""
        x0 = xc + np.arange(-12, 13) * stateye.DX
        c0 = float(self.hv(32)(np.array([xc]))[0])
        v = np.linspace(-c0, c0, 121)
        b = stateye.ber_jitter(lambda dw: self.hv(32, dw), self.hv(32, 0, "a"), self.hv(32, 0, "b"),
                               x0, lag_a, lag_b, self.sigma, v, rj, n_width)[12]
        r = height_crossings(v, b)
        if r is None:
            return 0.0
        return float(self.compress(r[1]) - self.compress(r[0]))

    def worst_lags(self):
        """Each aggressor's lag swept over one UI in N_LAGS steps, the other at the lane's lag (the two are
        independent sources, so their worst lags are found apart); without the width jitter. Returns the
        lags of least eye width, the lags of least eye height, and the sweep (lag, width s, height V)."""
        lags = np.arange(N_LAGS) * UI / N_LAGS
        sweep = {}
        for name in ("a", "b"):
            rows = []
            for lag in lags:
                la, lb = (lag, LAG_B) if name == "a" else (LAG_A, lag)
                x0, b = self.eye(la, lb, n_width=1)
                w, xc = self.eye_width(x0, b)
                rows.append((lag, w, self.eye_height(xc, la, lb, n_width=1) if w > 0 else 0.0))
            sweep[name] = rows
        return (*worst_lags_of(sweep), sweep)

    def figures(self):
        """The statistical eye's figures (worst lags found first), with the block runs' fixed figures."""
        if self._fig is not None:
            return self._fig
        f = dict(self.fixed)
        (wa, wb), (ha, hb), sweep = self.worst_lags()
        x0, b = self.eye(wa, wb)
        w, xc = self.eye_width(x0, b)
        f["eye_width_ui"] = w / UI
        x0h, bh = self.eye(ha, hb) if (ha, hb) != (wa, wb) else (x0, b)
        wh, xch = self.eye_width(x0h, bh)
        f["eye_height_mv"] = self.eye_height(xch, ha, hb) * 1e3 if wh > 0 else 0.0
        x0l, bl = self.eye(LAG_A, LAG_B)
        wl, xcl = self.eye_width(x0l, bl)
        f["eye_width_lane_lags_ui"] = wl / UI
        f["eye_height_lane_lags_mv"] = self.eye_height(xcl, LAG_A, LAG_B) * 1e3 if wl > 0 else 0.0
        f["worst_lag_a_ui"] = wa / UI
        f["worst_lag_b_ui"] = wb / UI
        f["worst_lag_a_height_ui"] = ha / UI
        f["worst_lag_b_height_ui"] = hb / UI
        f["eye_centre_from_peak_ps"] = (xc - self.x_peak(32)) * 1e12
        self.eye_data = {"x0": x0, "ber": b, "lags": (wa, wb), "xc": xc, "sweep": sweep}
        self._fig = f
        return f


def _measure(c, wd, log=print, own=False):
    """All block runs at corner c (at most three ngspice processes at once); returns the Model's parts. own:
    also comparator 4's offset after trim on a short seed set and the comparator's noise at the corner."""
    wd = Path(wd)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(3) as ex:             # three workers: at most three ngspice runs at once
        j_op = ex.submit(blocks.ctle_ac, c, wd / "ctle_op")          # the CTLE's output CM for the aperture run
        j_est = ex.submit(blocks.clock_codes, c, wd / "clock_est", (32,), True)
        j_ch = ex.submit(pulse.channel_s, wd / "channel")
        m_op = j_op.result()[3]
        est = j_est.result()
        rise = est["src_int_rise"][0] - 6e-12
        read = est["src_int_fall"][0] + UI + SKEW[1] + est["int_ckc"][0]
        # the aperture run first (the longest), the others beside it
        j_ap = ex.submit(blocks.aperture, c, wd / "aperture", m_op["vocm"], rise, read)
        j_codes = ex.submit(blocks.clock_codes, c, wd / "clock_codes")
        j_own = comparator_runs(ex, c, wd) if own else None
        f_ch, s = j_ch.result()
        codes = j_codes.result()
        cyc, held, fig = j_ap.result()
        # the CTLE's load a side: one integrator in its window, three holding or resetting, as measured
        c_load = fig["c_in_window"] + 3 * fig["c_in_hold"]
        if not np.isfinite(c_load) or c_load <= 0:
            raise common.BenchError("aperture run: no integrator input capacitance measured")
        j_ac = ex.submit(blocks.ctle_ac, c, wd / "ctle_ac", c_load)
        j_noise = ex.submit(blocks.ctle_noise, c, wd / "ctle_noise", c_load)
        f_c, hc, y_pad, m_ac = j_ac.result()
        f_n, s_n, n_total = j_noise.result()
        own_res = comparator_results(c, j_own) if own else None
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not np.allclose(f_ch, f_c, rtol=1e-6):
        raise common.BenchError("the channel's and the CTLE's .ac grids differ")
    return (f_ch, s, f_c, hc, y_pad, m_ac, codes, f_n, s_n, n_total, cyc, held, fig,
            (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime), own_res)


def comparator_runs(ex, c, wd):
    """Submit comparator 4's offset after trim (seeds OWN_SEEDS at flash position 4 through the calibration as
    bench/offset.py runs it, OWN_DECKS decks) and the comparator's noise at the corner's temperature
    (bench/blocks/sacmp.py noise_at_corner) to the pool ex; returns their futures."""
    if str(ROOT / "bench" / "blocks") not in sys.path:
        sys.path.append(str(ROOT / "bench" / "blocks"))     # last: its block benches' names stay behind
    import offset as ob
    import sacmp as sb
    ob.POSITION = 4
    d = wd / "offset_c4"
    d.mkdir(parents=True, exist_ok=True)
    cell_text = Path(common.cells(d, ob.CELLS)).read_text()
    parts = [[int(x) for x in p] for p in np.array_split(np.array(OWN_SEEDS), OWN_DECKS)]
    j_off = [ex.submit(ob.run_deck, c, d / f"deck{k}", p, cell_text, ob.MAX_STEP) for k, p in enumerate(parts)]
    j_nz = ex.submit(sb.noise_at_corner, c, wd / "sacmp_noise")
    return j_off, j_nz


def tail_check(rows, alpha=0.05):
    """Grubbs' two-sided test of the set's seed farthest from its mean: G = |x - mean| / s (sample sigma) against
    the level that the farthest of as many normal draws passes with probability alpha. A seed beyond it is a
    tail heavier than the normal fit's, which the estimate of the worst of 200 then understates. Returns
    (G, the level, words)."""
    from scipy.stats import t as student
    x = np.array([r["trimmed"] for r in rows])
    n, mean, s = len(x), x.mean(), x.std(ddof=1)
    if n < 3 or not s > 0:
        raise common.BenchError(f"comparator 4's offset: {n} seeds of sigma {s * 1e3:.3f} mV: no tail check")
    k = int(np.argmax(np.abs(x - mean)))
    g = abs(x[k] - mean) / s
    tq = student.ppf(1 - alpha / (2 * n), n - 2)
    g_crit = (n - 1) / np.sqrt(n) * np.sqrt(tq ** 2 / (n - 2 + tq ** 2))
    r = rows[k]
    words = (f"Grubbs' test of the seed farthest from the mean (seed {r['seed']}, code {r.get('final', r['code'])}, "
             f"{x[k] * 1e3:+.2f} mV): G {g:.2f} against {g_crit:.2f} at {alpha * 100:g} %: "
             + ("no outlier" if g <= g_crit else "an outlier, a tail heavier than the normal fit's"))
    return g, g_crit, words


def comparator_results(c, jobs):
    """(offset estimate V, its basis, the rows, reruns, noise V rms, its basis) from comparator_runs' jobs."""
    import offset as ob
    j_off, j_nz = jobs
    res = [j.result() for j in j_off]
    rows = [r for rr, _, _ in res for r in rr]
    errors = [e for r in rows for e in r["errors"]]
    if errors:
        raise common.BenchError(f"comparator 4's offset: {errors[0]}")
    if sorted(r["seed"] for r in rows) != list(OWN_SEEDS):
        raise common.BenchError(f"comparator 4's offset: {len(rows)} rows, not seeds "
                                f"{OWN_SEEDS[0]}..{OWN_SEEDS[-1]}")
    est, basis = ob.worst_of(rows, 200)
    basis = (f"seeds {OWN_SEEDS[0]}-{OWN_SEEDS[-1]} at position 4, fixed before their results; {basis}; "
             + tail_check(rows)[2])
    sg, gm, pp, pn, n, t32 = j_nz.result()
    nbasis = (f"bench/blocks/sacmp.py noise_at_corner: trip at code 32 {t32 * 1e3:.3f} mV, input device peak gm "
              f"{gm * 1e6:.0f} uS, kT at {c['temp'] + 273.15:.2f} K, P(1) {pp:.3f} at +1.5 mV and {pn:.3f} at -1.5 mV, "
              f"{n} decisions a side")
    return est, basis, rows, sum(k for _, k, _ in res), sg * 1e-3, nbasis


def own_figures(rows, reruns):
    """The figures of comparator 4's own run: the set's count, its own worst, sigma and mean, Grubbs' G of its
    farthest seed and the level it is tested against (tail_check), and the reruns."""
    t = [r["trimmed"] for r in rows]
    g, g_crit, _ = tail_check(rows)
    return {"offset_c4_seeds": len(t),
            "offset_c4_worst_mv": max(abs(x) for x in t) * 1e3,
            "offset_c4_sigma_mv": np.std(t, ddof=1) * 1e3,
            "offset_c4_mean_mv": np.mean(t) * 1e3,
            "offset_c4_grubbs_g": g,
            "offset_c4_grubbs_crit": g_crit,
            "offset_c4_reruns": reruns}


def build(c, workdir, log=print, own=False):
    """Run the block runs at corner c in workdir and return the Model. own: also run comparator 4's offset
    after trim and the comparator's noise at the corner (bench model); without, the model is built for its
    held values and centre codes (the lane, the eye map) and takes the stated nominals NOMINAL_OFFSET and
    NOMINAL_NOISE for the centre rule's margin, the slice table's noise and the eye, and prints so."""
    if own:
        offset = offset_src = noise_sacmp = noise_src = None
    else:
        offset, noise_sacmp = NOMINAL_OFFSET, NOMINAL_NOISE
        offset_src, noise_src = NOMINAL_SOURCE
        print(f"# model at {c['name']} wl {c['wl']:g}: comparator 4's offset after trim and the comparator's noise "
              f"not run in this bench (held values and centre codes): {offset * 1e3:.2f} mV ({offset_src}) and "
              f"{noise_sacmp * 1e3:.3f} mV rms ({noise_src})", flush=True)
    (f, s, f_c, hc, y_pad, m_ac, codes, f_n, s_n, n_total, cyc, held, fig, cpu, own_res) = _measure(
        c, workdir, log, own)
    own_rows = None
    if own:
        offset, offset_src, own_rows, own_reruns, noise_sacmp, noise_src = own_res
    # --- pulses at the CTLE output ------------------------------------------------------------------
    y_mm = pulse.mixed_mode_y(f, s)
    pads = pulse.pad_transfer(f, y_mm, y_pad, c["rscale"], c["cscale"], c["wl"])
    sym = 2 * pulse.AMP * pulse.symbol_spectrum(f)
    h = {k: pulse.to_time(f, sym * pads[k] * hc, N_T) for k in ("v", "a", "b")}
    h_pad = pulse.to_time(f, sym * pads["v"], N_T)
    # --- aperture (code 32) from the tiled pulses, its baseline a line through the zero cycles -------
    kinds = np.array([k for k, _ in cyc])
    idx = np.arange(len(cyc))
    n_settle = int(np.argmax(kinds != "zero"))
    zero = [i for i in idx if kinds[i] == "zero" and i >= n_settle - 3]
    base = np.polyval(np.polyfit(idx[zero], held[zero], 1), idx)
    pi = idx[kinds == "pulse"]
    pos = np.array([cyc[i][1] for i in pi]) + blocks.AP_STEP / 2
    a_t = (held[pi] - base[pi]) / (blocks.AP_AMP * blocks.AP_STEP)
    tau = np.arange(pos[0] - 4e-12, pos[-1] + 4e-12, stateye.DT)
    a = np.interp(tau, pos, a_t, left=0.0, right=0.0)
    gain_ap = np.sum(a) * stateye.DT
    # --- compression: long runs against the aperture's linear gain ------------------------------------
    li = idx[kinds == "level"]
    lv = np.array([cyc[i][1] for i in li])
    off_int = float(np.mean(held[zero[-2:]]))
    # residue: the share of a held value left in the same slice's next held value (reset incomplete)
    ia = int(idx[kinds == "after"][0])
    residue = (held[ia] - off_int) / (held[ia - 1] - off_int)
    y_lin = lv * gain_ap
    y_held = held[li] - off_int
    order = np.argsort(y_lin)
    comp_lin = np.concatenate([[-10.0], y_lin[order], [10.0]])
    comp_held = np.concatenate([[0.0], y_held[order], [0.0]])
    # linear beyond the last long run, with the slope of the last two on each side
    for end, (i1, i2) in ((0, (1, 2)), (-1, (-2, -3))):
        slope = (comp_held[i1] - comp_held[i2]) / (comp_lin[i1] - comp_lin[i2])
        comp_held[end] = comp_held[i1] + slope * (comp_lin[end] - comp_lin[i1])
    ins = np.searchsorted(comp_lin, 0.0)
    comp_lin = np.insert(comp_lin, ins, 0.0)
    comp_held = np.insert(comp_held, ins, 0.0)
    # --- clock-path table: each window edge's delay against code 32 ------------------------------------
    ci = {int(k): i for i, k in enumerate(codes["code"])}
    d_rise = {k: codes["src_int_rise"][i] - codes["src_int_rise"][ci[32]] for k, i in ci.items()}
    # PH1's buffer is PH0's cell with the same load and code: INT's fall moves as its rise does
    d_fall = dict(d_rise)
    t_mid = 0.5 * (fig["src_int_rise"] + fig["src_int_fall"])
    # --- noise terms at the held node (V rms) ---------------------------------------------------------
    ff = f_n
    a_f = np.array([np.sum(a * np.exp(-2j * np.pi * fr * tau)) * stateye.DT for fr in ff])
    var_ctle = np.trapezoid(s_n * np.abs(a_f) ** 2, ff)
    temp = c["temp"] + 273.15
    c_node = fig["id_tail"] * fig["t_window"] / fig["cm_drop"]
    var_reset = 2 * KT * temp / c_node
    var_tail = 4 * KT * temp * GAMMA * fig["gm_tail"] * fig["t_window"] / c_node ** 2
    var_pair = 4 * KT * temp * GAMMA / fig["gm_in"] * np.sum(a ** 2) * stateye.DT
    var_int = var_reset + var_tail + var_pair
    sigma = np.sqrt(var_ctle + var_int + noise_sacmp ** 2)
    parts = dict(f=f, h=h, h_pad=h_pad, tau=tau, a=a, t_mid=t_mid, d_rise=d_rise, d_fall=d_fall,
                 comp_lin=comp_lin, comp_held=comp_held, off_int=off_int, lsb=m_ac["lsb"], residue=residue,
                 sigma=sigma, codes_table=codes, aperture_fig=fig, vcm=m_ac["vocm"], offset=offset,
                 offset_source=offset_src, noise_sacmp=noise_sacmp, noise_sacmp_source=noise_src,
                 offset_rows=own_rows)
    i0, i32, i63 = ci[0], ci[32], ci[63]
    fixed = {
        "cpu_s_blocks": cpu,
        "ph_to_int_code0_ps": (codes["pin_int_rise"][i0] - codes["pin_int_rise"][i32]
                               + fig["src_int_rise"] - fig["pin_delay"]) * 1e12,
        "ph_to_int_code32_ps": (fig["src_int_rise"] - fig["pin_delay"]) * 1e12,
        "ph_to_int_code63_ps": (codes["pin_int_rise"][i63] - codes["pin_int_rise"][i32]
                                + fig["src_int_rise"] - fig["pin_delay"]) * 1e12,
        "window_ps": fig["t_window"] * 1e12,
        "int_to_ckc_code32_ps": (fig["src_ckc"] - fig["src_int_fall"]) * 1e12,
        "ctle_gain_dc_db": 20 * np.log10(abs(hc[0])),
        "ctle_out_cm_v": m_ac["vocm"],
        "integ_gain": gain_ap,
        "integ_gain_long_run_0p25": float(np.interp(0.25, np.sort(lv), (held[li] - off_int)[np.argsort(lv)]) / 0.25),
        "integ_offset_mv": off_int * 1e3,
        "integ_residue_pct": residue * 100,
        "lsb_mv": m_ac["lsb"] * 1e3,
        "pad_pulse_peak_mv": float(np.max(h_pad)) * 1e3,
        "noise_ctle_mv": np.sqrt(var_ctle) * 1e3,
        "noise_integ_mv": np.sqrt(var_int) * 1e3,
        "noise_integ_reset_mv": np.sqrt(var_reset) * 1e3,
        "noise_integ_tail_mv": np.sqrt(var_tail) * 1e3,
        "noise_integ_pair_mv": np.sqrt(var_pair) * 1e3,
        "noise_sacmp_mv": noise_sacmp * 1e3,
        "noise_total_mv": sigma * 1e3,
        "offset_residue_mv": offset * 1e3,
        **(own_figures(own_rows, own_reruns) if own else {}),
        "rj_ps": RJ * 1e12,
        "integ_node_cap_ff": c_node * 1e15,
        "integ_cin_window_ff": fig["c_in_window"] * 1e15,
        "integ_cin_hold_ff": fig["c_in_hold"] * 1e15,
    }
    parts["fixed"] = fixed
    m = Model(c, parts)
    fixed["main_cursor_mv"] = float(np.max(m.hv(32).v)) * 1e3
    return m
