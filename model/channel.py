"""The board channel of the badsinc benches: six coupled conductors as an RLGC ladder (architecture, section 4).

Conductors, in this order: A+, A-, victim+, victim-, B+, B-. The victim pair runs between the two aggressor
pairs; each conductor couples to its neighbours only (inductively and capacitively), so aggressor A reaches the
victim through A- next to victim+, and aggressor B through B+ next to victim-.

Per unit length of the 10 cm line (all six conductors alike):

    series   Z(f) = R_DC + j w L + Z_skin(f),   Z_skin = R_DC * (sqrt(1 + j f/F_SKIN) - 1)
    shunt    Y(f) = j w C + Y_diel(f),          Y_diel = j w DC_DIEL / log10(F2/F1) * log10((F2 + j f)/(F1 + j f))

Z_skin is the skin effect (resistance rising as sqrt(f) above F_SKIN, with its internal inductance); Y_diel is
a wideband Debye dielectric (loss tangent nearly flat between F1 and F2, causal). The ladder realises Z_skin
as parallel R-L branches in series with each conductor and Y_diel as series R-C branches in shunt, both fitted
here (weighted least squares with fixed corner frequencies, non-negative values).

The bulk delay is taken out: the ladder keeps the line's whole loss and inter-pair coupling but only TD_LADDER
of its delay (L and C scaled down together, so the impedance stays); the rest, TD_BULK, is six ideal uncoupled
T lines (50 ohm, rel=10) behind the ladder. Far-end crosstalk of weakly coupled lines goes as
length * (C_X * Z0 - L_X / Z0) * w / 2 and not as the delay, so the absolute mutual L_X and C_X of the full
length keep their crosstalk. The intra-pair coupling K_PAIR only sets the even/odd impedances and is kept as
a coefficient.

`python model/channel.py` writes bench/channel.sp (the subckt `channel`) and prints the figures that the NumPy
mirror of the same ladder predicts; bench/channel.py measures them with ngspice.
"""
import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "bench" / "channel.sp"

CONDUCTORS = ("ap", "an", "vp", "vn", "bp", "bn")
PORTS_NEAR = ("NAP", "NAN", "NVP", "NVN", "NBP", "NBN")
PORTS_FAR = ("FAP", "FAN", "FVP", "FVN", "FBP", "FBN")

Z0 = 50.0               # ohm: the ports' and the bulk T lines' single-ended reference (100 ohm differential)
LENGTH = 0.10           # m
TD_BULK = 500e-12       # s in the ideal T lines behind the ladder (the ladder adds ~80 ps at 8 GHz: ~0.58 ns
                        # in all, a 10 cm board line)

# Ladder per unit length (the delay-reduced L and C: the ladder's own delay at high frequency is TD_LADDER).
TD_LADDER = 40e-12      # s: odd-mode delay of the ladder's lossless part (short: fewer sections)
Z_BASE = 60.0           # ohm: odd-mode impedance of the lossless part; the skin inductance and the dielectric
                        # capacitance bring the odd mode to 46.5..53.5 ohm from 0.5 to 25 GHz
K_PAIR = 0.10           # intra-pair coupling coefficient, L and C alike (homogeneous: odd and even modes
                        # travel together; the even mode's impedance is (1+k)/(1-k) = 1.22 times the odd's)
L_X = 8.3e-9            # H/m: mutual inductance A-/victim+ and victim-/B+ (full line: 0.83 nH)
C_X = 0.92e-12          # F/m: mutual capacitance, same neighbours (full line: 0.092 pF); with L_X sets the
                        # differential FEXT at 8 GHz to about -29.5 dB (inductive coupling dominates, as on a
                        # microstrip)
R_DC = 50.0             # ohm/m: 5 ohm a conductor, so a long run keeps 95 % of its level into 100 ohm
F_SKIN = 19.3e6         # Hz: skin onset; ~7.2 ohm/cm at 8 GHz (about 6.3 dB of the 14.25 dB there)
DC_DIEL = 28.5e-12      # F/m: Debye capacitance spread; the rest of the loss at 8 GHz
F1, F2 = 0.2e9, 50e9    # Hz: band of nearly flat loss tangent

SKIN_CORNERS = (0.1e9, 0.6e9, 4e9, 30e9)           # R/(2 pi L) of the four branches, ~7x apart
DIEL_CORNERS = (0.4e9, 3e9, 25e9)                  # 1/(2 pi R C) of the three branches, ~8x apart
FIT_BAND = (0.1e9, 30e9)                            # Hz: band of the branch fits

# Sections: the ladder's odd mode is ~59 ps long at 25 GHz. 24 symmetric T sections make each ~2.5 ps, so at
# 25 GHz w*tau = 0.38 rad: the Bloch impedance is within 2 % of the line's, and Sdd21 is within 0.05 dB of
# the finely divided ladder's at 8 GHz, 0.25 dB at 16 GHz and 0.7 dB at 25 GHz (NumPy mirror, 24 against 200
# sections). More sections buy little below 16 GHz and cost the lane's transient in proportion.
N_SECTIONS = 24


def _fit(basis, target):
    """Non-negative weights of `basis` columns fitting `target` in relative error (real and imaginary)."""
    wt = 1 / np.abs(target)
    m = np.vstack([basis.real * wt[:, None], basis.imag * wt[:, None]])
    b = np.concatenate([target.real * wt, target.imag * wt])
    return nnls(m, b)[0]


def fit_band():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 300)


def z_skin_ideal(f):
    return R_DC * (np.sqrt(1 + 1j * f / F_SKIN) - 1)


def y_diel_ideal(f):
    w = 2 * np.pi * f
    return 1j * w * DC_DIEL / np.log10(F2 / F1) * np.log10((F2 + 1j * f) / (F1 + 1j * f))


def skin_branches():
    """(R, L) per metre of each parallel R-L branch: R_k || L_k with R_k/(2 pi L_k) = corner k."""
    f = fit_band()
    basis = np.array([(1j * f / fc) / (1 + 1j * f / fc) for fc in SKIN_CORNERS]).T
    r = _fit(basis, z_skin_ideal(f))
    return [(rk, rk / (2 * np.pi * fc)) for rk, fc in zip(r, SKIN_CORNERS) if rk > 0]


def diel_branches():
    """(R, C) per metre of each series R-C shunt branch: 1/(2 pi R_k C_k) = corner k."""
    f = fit_band()
    w = 2 * np.pi * f
    basis = np.array([1j * w / (1 + 1j * f / fc) for fc in DIEL_CORNERS]).T
    c = _fit(basis, y_diel_ideal(f))
    return [(1 / (2 * np.pi * fc * ck), ck) for ck, fc in zip(c, DIEL_CORNERS) if ck > 0]


def rlgc():
    """Per-metre self L, pair mutual L, C to ground, pair C and the fitted branches, as a dict."""
    l_odd = Z_BASE * TD_LADDER / LENGTH
    c_odd = TD_LADDER / Z_BASE / LENGTH
    l_self = l_odd / (1 - K_PAIR)
    c_gnd = c_odd * (1 - K_PAIR) / (1 + K_PAIR)
    return {"l_self": l_self, "l_pair": K_PAIR * l_self, "l_x": L_X,
            "c_gnd": c_gnd, "c_pair": K_PAIR * c_gnd / (1 - K_PAIR), "c_x": C_X,
            "r_dc": R_DC, "skin": skin_branches(), "diel": diel_branches()}


def _pairs():
    """(i, j, kind) of coupled neighbours: intra-pair 'pair', inter-pair 'x'."""
    return [(0, 1, "pair"), (2, 3, "pair"), (4, 5, "pair"), (1, 2, "x"), (3, 4, "x")]


def matrices(p=None):
    """Per-metre inductance matrix and Maxwell capacitance matrix of the ladder (6 x 6)."""
    p = p or rlgc()
    lm = np.eye(6) * p["l_self"]
    cm = np.eye(6) * p["c_gnd"]
    for i, j, kind in _pairs():
        lm[i, j] = lm[j, i] = p["l_" + kind]
        c = p["c_" + kind]
        cm[i, i] += c
        cm[j, j] += c
        cm[i, j] -= c
        cm[j, i] -= c
    return lm, cm


def sparams(f, n_sections=N_SECTIONS):
    """12-port S (50 ohm) of the netlist's ladder and T lines, ports NAP..NBN then FAP..FBN: (F, 12, 12)."""
    p = rlgc()
    lm, cm = matrices(p)
    f = np.asarray(f, float)
    w = 2 * np.pi * f
    n = 6
    eye = np.eye(n)
    zs = p["r_dc"] + sum(r * (1j * w * l) / (r + 1j * w * l) for r, l in p["skin"])
    yd = sum((1j * w * c) / (1 + 1j * w * r * c) for r, c in p["diel"])
    dx = LENGTH / n_sections
    z = (zs[:, None, None] * eye + 1j * w[:, None, None] * lm) * dx
    y = (yd[:, None, None] * eye + 1j * w[:, None, None] * cm) * dx

    def abcd(a, b, c, d):
        t = np.zeros((len(f), 2 * n, 2 * n), complex)
        t[:, :n, :n], t[:, :n, n:], t[:, n:, :n], t[:, n:, n:] = a, b, c, d
        return t

    one = np.broadcast_to(eye, z.shape)
    nil = np.zeros_like(z)
    half = abcd(one, z / 2, nil, one)
    sec = half @ abcd(one, nil, y, one) @ half
    t = np.linalg.matrix_power(sec, n_sections)
    th = (w * TD_BULK)[:, None, None]
    t = t @ abcd(np.cos(th) * eye, 1j * Z0 * np.sin(th) * eye, 1j * np.sin(th) / Z0 * eye, np.cos(th) * eye)
    a, b, c, d = t[:, :n, :n], t[:, :n, n:], t[:, n:, :n], t[:, n:, n:]
    pp = (a + b / Z0 + Z0 * c + d) / 2
    q = (a - b / Z0 + Z0 * c - d) / 2
    r = (a - b / Z0 - Z0 * c + d) / 2
    u = (a + b / Z0 - Z0 * c - d) / 2
    pinv = np.linalg.inv(pp)
    s = np.zeros((len(f), 2 * n, 2 * n), complex)
    s[:, :n, :n] = u @ pinv
    s[:, :n, n:] = r - u @ pinv @ q
    s[:, n:, :n] = pinv
    s[:, n:, n:] = -pinv @ q
    return s


def mixed(s):
    """Differential-mode S of the 12-port: (F, 6, 6), pairs (A near, V near, B near, A far, V far, B far)."""
    # As skrf's se2gmm with consecutive ports as pairs: d = (P - N)/sqrt(2) on both sides.
    m = np.zeros((6, 12))
    for k in range(6):
        m[k, 2 * k], m[k, 2 * k + 1] = 1 / np.sqrt(2), -1 / np.sqrt(2)
    return m @ s @ m.T


def _fmt(x):
    return f"{x:.6g}"


def netlist():
    """Text of bench/channel.sp: the subckt `channel` with ports NAP NAN NVP NVN NBP NBN FAP .. FBN."""
    p = rlgc()
    n = N_SECTIONS
    dx = LENGTH / n
    k_pair = p["l_pair"] / p["l_self"]
    k_x = p["l_x"] / p["l_self"]
    out = [
        "* Generated by model/channel.py (python model/channel.py): do not edit; change the model and rerun.",
        "* Six coupled conductors A+ A- V+ V- B+ B- (victim between the aggressor pairs): a ladder of "
        f"{n} symmetric RLGC",
        f"* T sections over {LENGTH:g} m with skin (parallel R-L) and dielectric (series R-C) branches, then "
        f"ideal T lines of {TD_BULK * 1e12:g} ps.",
        f"* Per metre: L {_fmt(p['l_self'])} H, pair k {k_pair:.4g}, neighbour k {k_x:.4g} "
        f"(L_X {_fmt(p['l_x'])} H); C to ground {_fmt(p['c_gnd'])} F,",
        f"* pair C {_fmt(p['c_pair'])} F, neighbour C {_fmt(p['c_x'])} F; R_DC {_fmt(p['r_dc'])} ohm.",
        "* Skin branches (R ohm/m, L H/m): " + ", ".join(f"{_fmt(r)} {_fmt(l)}" for r, l in p["skin"]),
        "* Dielectric branches (R ohm*m, C F/m): " + ", ".join(f"{_fmt(r)} {_fmt(c)}" for r, c in p["diel"]),
        "* Bench model of the board: no rscale, cscale or wire loads.",
        ".subckt channel " + " ".join(PORTS_NEAR + PORTS_FAR),
    ]

    def node(c, k):
        """Shunt node k (1..n) of conductor c; 0 is the near port, n+1 the ladder's far end."""
        if k == 0:
            return PORTS_NEAR[CONDUCTORS.index(c)]
        if k == n + 1:
            return f"{c}_end"
        return f"{c}_{k}"

    for k in range(n + 1):
        frac = 0.5 if k in (0, n) else 1.0
        out.append(f"* series {k}->{k + 1} ({'half' if frac < 1 else 'whole'} section)")
        for c in CONDUCTORS:
            a, b = node(c, k), node(c, k + 1)
            chain = [a, f"{c}_{k}l", f"{c}_{k}r"] + [f"{c}_{k}s{j}" for j in range(1, len(p["skin"]))] + [b]
            out.append(f"L{c}_{k} {chain[0]} {chain[1]} {_fmt(p['l_self'] * dx * frac)}")
            out.append(f"R{c}_{k} {chain[1]} {chain[2]} {_fmt(p['r_dc'] * dx * frac)}")
            for j, (r, l) in enumerate(p["skin"]):
                out.append(f"Rs{c}_{k}_{j} {chain[2 + j]} {chain[3 + j]} {_fmt(r * dx * frac)}")
                out.append(f"Ls{c}_{k}_{j} {chain[2 + j]} {chain[3 + j]} {_fmt(l * dx * frac)}")
        for i, j, kind in _pairs():
            kk = k_pair if kind == "pair" else k_x
            out.append(f"K{CONDUCTORS[i]}{CONDUCTORS[j]}_{k} L{CONDUCTORS[i]}_{k} L{CONDUCTORS[j]}_{k} {kk:.6g}")
        if k == n:
            break
        out.append(f"* shunt {k + 1}")
        for c in CONDUCTORS:
            a = node(c, k + 1)
            out.append(f"C{c}_{k + 1} {a} 0 {_fmt(p['c_gnd'] * dx)}")
            for j, (r, cd) in enumerate(p["diel"]):
                out.append(f"Rd{c}_{k + 1}_{j} {a} {c}_{k + 1}d{j} {_fmt(r / dx)}")
                out.append(f"Cd{c}_{k + 1}_{j} {c}_{k + 1}d{j} 0 {_fmt(cd * dx)}")
        for i, j, kind in _pairs():
            out.append(f"Cc{CONDUCTORS[i]}{CONDUCTORS[j]}_{k + 1} {node(CONDUCTORS[i], k + 1)} "
                       f"{node(CONDUCTORS[j], k + 1)} {_fmt(p['c_' + kind] * dx)}")
    out.append("* bulk delay: ideal uncoupled lines")
    for c, far in zip(CONDUCTORS, PORTS_FAR):
        out.append(f"T{c} {node(c, n + 1)} 0 {far} 0 z0={Z0:g} td={_fmt(TD_BULK)} rel=10")
    out.append(".ends channel")
    return "\n".join(out) + "\n"


def figures(n_sections=N_SECTIONS):
    """Predicted il_8g_db, fext_a_8g_db, fext_b_8g_db of the NumPy mirror."""
    s = mixed(sparams(np.array([8e9]), n_sections))[0]
    db = lambda x: 20 * np.log10(abs(x))
    return {"il_8g_db": -db(s[4, 1]), "fext_a_8g_db": db(s[4, 0]), "fext_b_8g_db": db(s[4, 2])}


def main():
    ap = argparse.ArgumentParser(description="Write bench/channel.sp and print the predicted channel figures.")
    ap.add_argument("--out", default=str(OUT), help="netlist to write (default bench/channel.sp)")
    ap.add_argument("--check", action="store_true", help="print the figures only, write nothing")
    a = ap.parse_args()
    for k, v in figures().items():
        print(f"{k} = {v:.4g}")
    if not a.check:
        Path(a.out).write_text(netlist())
        print(f"wrote {a.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
