#!/usr/bin/env python3
"""Residue bench: what is left of the whole path's offset after the calibration, slice 0 with its CTLE
(architecture, section 3, "it also runs CTLE + integrator + comparator with mismatch on all three and
reports the slice's residue"; design review R8, R10, P4).

Mismatch as the offset bench draws it (architecture, section 2): the BSIM-CMG instance parameter
`delvtrand` on every device line, sigma 26 mV / sqrt(nfin * m), one standard normal a line from
numpy.random.default_rng(seed), in the order ctle's lines, integ's lines, then the seven sacmp copies
(comparator 1 first), each in line order. Seed s gets its own copies ctle_sNNN, integ_sNNN, sacmp_sNNN_jJ
and a copy of spice/slice.sp (slice_sNNN) that calls them; the clock path (ckbuf, phgen) and the ladder
carry no draws. The cells are read from spice/ at run time (or BADSINC_DRAFTS).

One deck a seed: rx_bias (IREF 25 uA, as the CTLE block bench) gives VCMT and VBN; the CTLE's inputs sit
at VCMT through 50 ohm each (a stand-in for the termination, no signal), EQ = 11; its outputs carry 6 fF x
wl of wire and 3 fF for the other slices' integrator inputs, and drive slice 0's integrator through two
floating sources that add the bench's differential input x (the input at the integrator's input, +-x/2).
VCMH = 0.45 V is ideal; the ladder is the real cell between ideal ends VRT, VRB = VCMH +- 2 LSB (LSB
60 mV), which go to VCMH while CAL is high: a stand-in for rx_bias's collapse of the ladders (rows
cal_residual and cal_vcmh_shift are the ladder bench's). PH0 and PH1 are trapezoids through 100 ohm and
6 fF x wl of wire into the slice's ckbufs at TRIM 32 (as bench/flash.py); G = 10.

The search runs inside one transient, one decision a step (design review R10: the logic's 16-decision
majority is proven by the logic bench), as rtl/offset_cal.sv orders it:
  1. CAL high, x = 0: N_SETTLE cycles for the integrator's CM loop, then IOS (5 bits, MSB first from
     10000): a step sets its trial bit, kept when four or more of the seven decisions are high (raising IOS
     lowers the comparators' input), cleared otherwise;
  2. CAL high, OS code 32 on all seven: the seven OS codes searched together, MSB first, a trial bit kept
     when the comparator's own decision is high (as offset_cal and the offset bench); one unused cycle
     follows bit 5's step (sacmp's T5 inverter charges its hold);
  3. CAL released (design review P4), x = 0 for N_ZERO cycles: the held difference at zero input h0 (mean
     of the last N_ZERO - 1, read at CKC's rise), and every comparator's decision there;
  4. each comparator j in turn (4, 3, 5, 2, 6, 1, 7): one cycle at its centre, then a bisection on x over
     (j - 4) x LSB / GAIN +- HALF / GAIN in N_BIS decisions (GAIN the corner's nominal integrator gain).
The decision of a step is latched in the comparator's SR latch, copied into a hold of its own from 165 to
205 ps after the cycle's PH0 rise, and behavioural sources compute the next trial bits and input from the
holds; inputs and trim codes change 215 ps after the PH0 rise (in the integrator's reset).

Residue (the held node's scale, referred to the integrator's input): for comparator j the held difference
at its trip, h_trip = the middle of the closest held differences (read at CKC's rise) its bisection
decided 0 and 1, less h0, against the ideal threshold (j - 4) x LSB:
    residue_j = (h_trip_j - h0) - (j - 4) x LSB,
i.e. G x x_trip - (j - 4) x LSB for a linear integrator of gain G: the CTLE's, the integrator's and the
comparator's offsets after IOS and OS, as a signal at the integrator's input meets them.

    python3 bench/residue.py --corner tt --seeds 1-20 [--jobs 2] [--wl 2]
    python3 bench/residue.py --corner tt --seeds 1 --sigma-mv 0 [--ctle 0.5]   # by hand: no mismatch
                                                                                # [ideal CTLE outputs]
Cost: ~500 ngspice CPU-s a seed at tt (one deck of 95 cycles, 2 ps steps), one run thread a deck.

Figures (name = number): residue_worst_mv, residue_sigma_mv, residue_mean_mv, residue_worst_j<j>_mv,
ios_code_min, ios_code_max, os_code_min, os_code_max, codes_at_end (IOS codes at 0 or 31 and OS codes at
0 or 63), h0_worst_mv (worst |held difference at zero input| after the calibration), gain_min, gain_max
(slope of held difference over x in the bisections), res_mv (widest final bracket of held differences),
held_cm_mv and ctle_cm_mv (the held CM and the CTLE's output CM at CKC's rise, zero-input cycles and
bisections, mean over the seeds: the held CM scales the outer thresholds), ckc_delay_ps (CKC's rise after
PH0's, worst; the run fails outside 135-220 ps, where the bench's timing holds), seeds, cpu_s (ngspice CPU
seconds, every deck). The table of every seed (seed, IOS, h0, gain, held CM, and for each comparator its
OS code, trip in x, held trip and residue) goes to residue_table.tsv in the run folder.
Exits non-zero with one line on stderr when a run fails, a measure is missing, a decision is not at a rail,
a bisection ends at the edge of its window, or the deck's codes or inputs differ from the bench's account.
"""
import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common as cm  # noqa: E402

CELLS = ["ctle", "integ", "ladder", "sacmp", "ckbuf", "phgen", "rx_bias"]
UI = 62.5e-12
T_CK = 4 * UI
CK_EDGE = 15e-12 / 0.8          # 0-100 % ramp of a 10-90 % 15 ps edge (as bench/flash.py)
CK_FIRST = 0.1e-9               # PH0's first mid-rise
VCMH = 0.45                     # held-CM target and ladder centre (contract levels)
LSB = 0.060                     # default LS code
SIGMA_FIN = 26e-3               # V: sigma(dVth) of one fin (architecture, section 2)
GAIN = {"tt": 0.83, "ss": 0.57, "ff": 0.88}   # nominal integrator gain at G = 10 (integ and flash benches)
HALF = 0.080                    # V at the held node: half window of each bisection about the ideal threshold
N_BIS = 8                       # decisions a bisection: bracket 2 x 80 mV / 2^8 = 0.6 mV at the held node
N_SETTLE = 16                   # cycles in CAL before the search (the CM loop settles in ~13 from the op)
N_ZERO = 4                      # cycles at zero input after CAL falls
# The slice's clock path (ckbuf, phgen) puts CKC's rise ~175 ps after PH0's mid-rise at tt (INT ~110-172 ps,
# the reset ~297-360 ps): a decision is latched by CKC's rise + 60 ps and held to the next rise (+250 ps)
SAMPLE = (280e-12, 305e-12)     # after PH0's mid-rise: the hold copies the latched decision
CHANGE = 315e-12                # after PH0's mid-rise: inputs and codes change (after the decision, before
                                # the next window: holds while CKC's rise lies 135-220 ps after PH0's)
CKC_DELAY = (135e-12, 220e-12)  # the run fails when CKC's rise lies outside this
EDGE = 1e-12                    # time constant of the smooth control steps
ORDER = (4, 3, 5, 2, 6, 1, 7)
IOS_BITS = (4, 3, 2, 1, 0)
OS_BITS = (5, 4, 3, 2, 1, 0)
IDEAL_CTLE = 0.0                # by hand only: > 0 puts ideal CTLE outputs at this level (V) instead of the CTLE
MAX_STEP = 2e-12                # as bench/flash.py (within 0.15 mV of 1 ps at tt)


def schedule():
    """Cycles of the run: (phase, a, b). w settle in CAL, i IOS step (bit), s OS step (bit), z unused,
    r zero input after CAL, c centre of comparator a's bisection, b its step b."""
    plan = [("w", 0, 0)] * N_SETTLE
    plan += [("i", b, 0) for b in IOS_BITS]
    plan += [("s", 5, 0), ("z", 0, 0)] + [("s", b, 0) for b in OS_BITS[1:]]
    plan += [("r", k, 0) for k in range(N_ZERO)]
    for j in ORDER:
        plan += [("c", j, 0)] + [("b", j, m) for m in range(N_BIS)]
    return plan


def t_rise(n):
    return CK_FIRST + n * T_CK


def step(t):
    return f"0.5*(1+tanh((time-{t:.6g})/{EDGE:g}))"


def levels(values):
    """values[0] until CHANGE of cycle 0, values[n] from CHANGE of cycle n - 1 on (n >= 1)."""
    terms = [f"{values[0]:.6g}"]
    for n in range(1, len(values)):
        dv = values[n] - values[n - 1]
        if dv:
            terms.append(f"{dv:+.6g}*{step(t_rise(n - 1) + CHANGE)}")
    return " ".join(terms)


def with_draws(text, cell, new, rng):
    """The subcircuit `cell` of text renamed `new`, `delvtrand` on every device line (one draw a line)."""
    t, _, n = cm.mismatch_subckt(text, cell, new, rng, SIGMA_FIN, keep_comments=False)
    return t, n


def seed_cells(cell_text, slice_text, seed):
    """The seed's ctle, integ, seven sacmp and slice copies (netlist text) and the number of draws."""
    rng = np.random.default_rng(seed)
    parts, ndev = [], 0
    for cell in ("ctle", "integ"):
        t, n = with_draws(cell_text, cell, f"{cell}_s{seed:03d}", rng)
        parts.append(t)
        ndev += n
    for j in range(1, 8):
        t, n = with_draws(cell_text, "sacmp", f"sacmp_s{seed:03d}_j{j}", rng)
        parts.append(t)
        ndev += n
    m = re.search(r"^\.subckt\s+slice\b.*?^\.ends\b[^\n]*", slice_text, re.M | re.S | re.I)
    if not m:
        raise cm.BenchError("no .subckt slice ... .ends in spice/slice.sp")
    out, seen = [], {"integ": 0, "sacmp": 0}
    for ln in m.group(0).split("\n"):
        w = ln.split()
        if w and w[0].lower().startswith("x") and w[-1].lower() in seen:
            cell = w[-1].lower()
            if cell == "integ":
                w[-1] = f"integ_s{seed:03d}"
            else:
                jm = re.fullmatch(r"xc([1-7])", w[0].lower())
                if not jm:
                    raise cm.BenchError(f"slice: unexpected sacmp instance {w[0]}")
                w[-1] = f"sacmp_s{seed:03d}_j{jm.group(1)}"
            seen[cell] += 1
            ln = " ".join(w)
        out.append(ln)
    if seen != {"integ": 1, "sacmp": 7}:
        raise cm.BenchError(f"slice: expected 1 integ and 7 sacmp instances, found {seen}")
    out[0] = re.sub(r"^(\.subckt\s+)slice\b", rf"\g<1>slice_s{seed:03d}", out[0], flags=re.I)
    parts.append("\n".join(out))
    return "\n\n".join(parts), ndev


def holds_of(plan):
    """(cycle, comparator) pairs whose decision is copied into a hold."""
    hs = []
    for n, (p, a, _) in enumerate(plan):
        if p in "isr":
            hs += [(n, j) for j in range(1, 8)]
        elif p == "b":
            hs.append((n, a))
    return hs


def dec(n, j):
    return f"tanh((v(h{n}_{j})-0.5*v(vdd))/0.01)"


def deck(c, d, seed, cell_text, slice_text, maxstep, gain):
    vdd = c["vdd"]
    plan = schedule()
    cyc = {(p, a, b): n for n, (p, a, b) in enumerate(plan) if p not in "w"}
    ncyc = len(plan)
    tstop = t_rise(ncyc - 1) + 320e-12
    hdr = cm.header(d, c)
    subs, ndev = seed_cells(cell_text, slice_text, seed)
    (d / "seed.spice").write_text(f"* seed {seed}: cells with their draws (made by bench/residue.py)\n"
                                  + subs + "\n")
    ph = [p for p, _, _ in plan]
    ctl = {"cal": levels([vdd if p in "wisz" else 0.0 for p in ph]),
           "ru": levels([0.0 if p in "wisz" else 1.0 for p in ph])}
    for n in range(ncyc):
        if any(hn == n for hn, _ in holds_of(plan)):
            ctl[f"sel{n}"] = f"{step(t_rise(n) + SAMPLE[0])} - {step(t_rise(n) + SAMPLE[1])}"
    # IOS: bit 4 on before the search (code 16); 'ton' while the bit is 1 whatever the decisions, 'taf' after
    # the bit's step (the bit then follows the step's majority)
    for b in IOS_BITS:
        s = cyc[("i", b, 0)]
        ctl[f"ion{b}"] = levels([1.0 if (i == s or (b == 4 and i < s)) else 0.0 for i in range(ncyc)])
        ctl[f"iaf{b}"] = levels([1.0 if i > s else 0.0 for i in range(ncyc)])
    for b in OS_BITS:
        s = cyc[("s", b, 0)]
        ctl[f"ton{b}"] = levels([1.0 if (i == s or (b == 5 and i < s)) else 0.0 for i in range(ncyc)])
        ctl[f"taf{b}"] = levels([1.0 if i > s else 0.0 for i in range(ncyc)])
    # bisection: comparator j's phase flag and its terms (term m on from step m of its bisection)
    for j in ORDER:
        ctl[f"pj{j}"] = levels([1.0 if (p in "cb" and plan[i][1] == j) else 0.0
                                for i, p in enumerate(ph)])
        for m in range(1, N_BIS):
            s = cyc[("b", j, m)]
            ctl[f"bis{j}_{m}"] = levels([1.0 if i >= s else 0.0 for i in range(ncyc)])
    L = [f"* residue bench: seed {seed}, slice 0 with its CTLE; corner {c['name']}, wl {c['wl']:g} "
         "(made by bench/residue.py)",
         f".include {hdr}", f".include {Path(d / 'cells.spice')}", f".include {d / 'seed.spice'}",
         # noopiter, 1 Gohm shunts and gmin 1e-10 as the offset bench (ASAP7 operating points)
         ".options noopiter rshunt=1e9 gmin=1e-10",
         "VDD vdd 0 {vdd}", "VVDDA vdda 0 {vdd}", "VVDDCK vddck 0 {vdd}", "VVDDC vddc 0 {vdd}",
         "Vhi hi 0 {vdd}", "Vlo lo 0 0",
         "* bias: rx_bias as the CTLE block bench has it (VCMT, VBN); its ladder outputs on a 4 kohm load",
         "IIREF 0 iref 25u", "RIREF iref 0 200k", "CIREF iref 0 50f",
         "XB iref vdda 0 vcmt vbn bvcmh bvrt bvrb bvbck 0 0 0 rx_bias", "RLAD bvrt bvrb {4k*rscale}",
         "Cw_vbn vbn 0 {wl*6f}", "Cw_vcmt vcmt 0 {wl*6f}",
         "* CTLE: inputs at VCMT through 50 ohm each (termination stand-in), no signal; CAL shorts them",
         "Rtp cinp vcmt 50", "Rtn cinn vcmt 50", "Cw_cinp cinp 0 {wl*10f}", "Cw_cinn cinn 0 {wl*10f}",
         (f"XC cinp cinn outp outn vbn hi hi cal vddc 0 ctle_s{seed:03d}" if not IDEAL_CTLE else
          f"* by hand (--ctle ideal): the CTLE's outputs ideal at {IDEAL_CTLE * 1e3:g} mV, no CTLE offset\n"
          f"Vcop outp 0 {IDEAL_CTLE:g}\nVcon outn 0 {IDEAL_CTLE:g}"),
         "* CTLE outputs: the spanning wire and three other slices' integrator inputs (1 fF each)",
         "Cw_outp outp 0 {wl*6f}", "Cw_outn outn 0 {wl*6f}", "COP outp 0 3f", "CON outn 0 3f",
         "* the bench's input x, differential, in series between the CTLE outputs and the integrator",
         "Bsp inp outp V = v(x)/2", "Bsn inn outn V = -v(x)/2",
         "* clocks: PH0 (A) and PH1 (B), 100 ohm and the 6 fF spanning wire each (as bench/flash.py)"]
    for nm, k in (("a", 0), ("b", 1)):
        td = CK_FIRST + k * UI - CK_EDGE / 2
        L += [f"Vph{nm} ph{nm}s 0 PULSE(0 {{vdd}} {td:.6g} {CK_EDGE:.6g} {CK_EDGE:.6g} "
              f"{T_CK / 2 - CK_EDGE:.6g} {T_CK:.6g})",
              f"Rph{nm} ph{nm}s ph{nm} 100", f"Cw_ph{nm} ph{nm} 0 {{wl*6f}}"]
    L += ["Ick vddck vbck 10u", "Nd vbck vbck 0 0 nmos_lvt l=20n nfin=2", "Cw_vbck vbck 0 {wl*6f}",
          f"Vcmh vcmh 0 {VCMH}",
          "* ladder ends: VCMH +- 2 LSB in use, on VCMH while CAL is high (rx_bias's collapse, ideal)",
          f"Brt vrt 0 V = {VCMH} + v(ru)*{2 * LSB:.6g}", f"Brb vrb 0 V = {VCMH} - v(ru)*{2 * LSB:.6g}"]
    for k, v in ctl.items():
        L += cm.spice_words([f"B{k}", k, "0", "V", "="] + v.split(" "))
    # the IOS bits: kept when four or more of the step's seven decisions are high
    for b in IOS_BITS:
        n = cyc[("i", b, 0)]
        ones = " + ".join(f"0.5*(1+{dec(n, j)})" for j in range(1, 8))
        L += cm.spice_words([f"Bios{b}", f"ios{b}", "0", "V", "=", f"v(vdd)*(v(ion{b})+v(iaf{b})*0.5*(1+tanh(("]
                            + ones.split(" ") + ["-3.5)/0.1))))"])
    for j in range(1, 8):
        for b in OS_BITS:
            n = cyc[("s", b, 0)]
            L.append(f"Bos{j}_{b} os{j}_{b} 0 V = v(vdd)*(v(ton{b})+v(taf{b})*0.5*(1+{dec(n, j)}))")
    # x: comparator j's centre less its bisection terms while its phase is on
    words = ["Bx", "x", "0", "V", "=", "0"]
    for j in ORDER:
        cen = (j - 4) * LSB / gain
        words += ["+", f"v(pj{j})*({cen:.6g}"]
        for m in range(1, N_BIS):
            words += ["-", f"v(bis{j}_{m})*{HALF / gain / 2 ** m:.6g}*{dec(cyc[('b', j, m - 1)], j)}"]
        words[-1] += ")"
    L += cm.spice_words(words)
    for n, j in holds_of(plan):
        L += [f"Bh{n}_{j} 0 h{n}_{j} I = 1m*v(sel{n})*(v(d{j})-v(h{n}_{j}))", f"Ch{n}_{j} h{n}_{j} 0 1f"]
    ports = (["inp", "inn", "pha", "phb", "vcmh", "vrt", "vrb", "vbck", "hi", "lo"]          # G = 10
             + [f"ios{b}" for b in IOS_BITS]
             + ["hi", "lo", "lo", "lo", "lo", "lo"]                                         # TRIM = 32
             + [f"os{j}_{b}" for j in range(1, 8) for b in OS_BITS]
             + ["cal"] + [f"d{j}" for j in range(1, 8)] + ["ckr", "vdda", "vddck", "0"])
    L += cm.spice_words(["Xs"] + ports + [f"slice_s{seed:03d}"])
    t_end = tstop - 2e-12
    meas, names = [], []
    for n, j in holds_of(plan):
        meas.append(f"meas tran h{n}_{j} find v(h{n}_{j}) at={t_end:.6g}")
        names.append(f"h{n}_{j}")
    for b in IOS_BITS:
        meas.append(f"meas tran mios{b} find v(ios{b}) at={t_end:.6g}")
        names.append(f"mios{b}")
    for j in range(1, 8):
        for b in OS_BITS:
            meas.append(f"meas tran mos{j}_{b} find v(os{j}_{b}) at={t_end:.6g}")
            names.append(f"mos{j}_{b}")
    vec = ["v(xs.hp)", "v(xs.hn)", "v(xs.ckc)", "v(x)", "v(outp)", "v(outn)"]
    save = vec + [f"v(h{n}_{j})" for n, j in holds_of(plan)] + [f"v(ios{b})" for b in IOS_BITS] + [
        f"v(os{j}_{b})" for j in range(1, 8) for b in OS_BITS]
    L += [".control", "set wr_singlescale", "save " + " ".join(save),
          f"tran 1p {tstop:.6g} 0 {maxstep:.6g}"] + meas
    L += ["wrdata residue.txt " + " ".join(vec), "rusage all", ".endc", ".end", ""]
    return "\n".join(L), names, plan, cyc, vec, ndev


def crossings(t, v, level):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def bisect(decisions, centre, half):
    lo, hi = centre - half, centre + half
    xs = []
    for dcs in decisions:
        x = (lo + hi) / 2
        xs.append(x)
        if dcs:
            hi = x
        else:
            lo = x
    return (lo + hi) / 2, xs, (lo, hi)


def analyse(seed, m, data, vec, plan, cyc, vdd, gain):
    for k, v in m.items():
        if 0.2 * vdd < v < 0.8 * vdd:
            raise cm.BenchError(f"seed {seed}: {k} at the end is not at a rail ({v:.3f} V)")
    D = {}
    for n, j in holds_of(plan):
        D[(n, j)] = m[f"h{n}_{j}"] > vdd / 2
    ios = 0
    for b in IOS_BITS:
        ios |= int(sum(D[(cyc[("i", b, 0)], j)] for j in range(1, 8)) >= 4) << b
    deck_ios = sum(int(m[f"mios{b}"] > vdd / 2) << b for b in IOS_BITS)
    if deck_ios != ios:
        raise cm.BenchError(f"seed {seed}: the deck ended at IOS {deck_ios}, the search gives {ios}")
    os_codes = {}
    for j in range(1, 8):
        code = sum(int(D[(cyc[("s", b, 0)], j)]) << b for b in OS_BITS)
        deck_code = sum(int(m[f"mos{j}_{b}"] > vdd / 2) << b for b in OS_BITS)
        if deck_code != code:
            raise cm.BenchError(f"seed {seed}: comparator {j} ended at OS {deck_code}, the search gives {code}")
        os_codes[j] = code
    t = data[:, 0]
    col = {nm: data[:, i + 1] for i, nm in enumerate(vec)}
    hd = col["v(xs.hp)"] - col["v(xs.hn)"]
    up = crossings(t, col["v(xs.ckc)"], vdd / 2)
    hcm, ccm = [], []

    def at_ckc(n):
        r = up[(up > t_rise(n)) & (up < t_rise(n) + T_CK)]
        if len(r) != 1:
            raise cm.BenchError(f"seed {seed}: cycle {n}: {len(r)} CKC rises (expected 1)")
        hcm.append(float(np.interp(r[0], t, col["v(xs.hp)"] + col["v(xs.hn)"])) / 2)
        ccm.append(float(np.interp(r[0], t, col["v(outp)"] + col["v(outn)"])) / 2)
        return float(np.interp(r[0], t, hd)), float(np.interp(r[0], t, col["v(x)"]))

    delays = up[up > t_rise(0)] - CK_FIRST
    delays = delays - np.round((delays - 0.7 * T_CK) / T_CK) * T_CK
    if delays.min() < CKC_DELAY[0] or delays.max() > CKC_DELAY[1]:
        raise cm.BenchError(f"seed {seed}: CKC rises {delays.min() * 1e12:.1f}-{delays.max() * 1e12:.1f} ps "
                            f"after PH0, outside the bench's timing ({CKC_DELAY[0] * 1e12:.0f}-"
                            f"{CKC_DELAY[1] * 1e12:.0f} ps)")
    zero = [at_ckc(cyc[("r", k, 0)]) for k in range(1, N_ZERO)]
    h0 = float(np.mean([h for h, _ in zero]))
    zero_dec = {j: [D[(cyc[("r", k, 0)], j)] for k in range(N_ZERO)] for j in range(1, 8)}
    rows, xs_all, hs_all = {}, [], []
    for j in ORDER:
        ds = [D[(cyc[("b", j, k)], j)] for k in range(N_BIS)]
        cen, half = (j - 4) * LSB / gain, HALF / gain
        xt, xs, (lo, hi) = bisect(ds, cen, half)
        obs = []
        for k in range(N_BIS):
            h, x = at_ckc(cyc[("b", j, k)])
            if abs(x - xs[k]) > 20e-6:
                raise cm.BenchError(f"seed {seed}: comparator {j} step {k}: the deck's input "
                                    f"{x * 1e3:.3f} mV, the bisection's {xs[k] * 1e3:.3f} mV")
            obs.append((h, ds[k]))
            xs_all.append(x)
            hs_all.append(h)
        edge = lo <= cen - half + 1e-9 or hi >= cen + half - 1e-9
        zeros = [h for h, dd in obs if not dd]
        ones = [h for h, dd in obs if dd]
        if edge or not zeros or not ones:
            raise cm.BenchError(f"seed {seed}: comparator {j}'s trip at the edge of its window "
                                f"(x {xt * 1e3:+.1f} mV, window {cen * 1e3:+.1f} +- {half * 1e3:.1f} mV)")
        h_lo, h_hi = max(zeros), min(ones)
        htrip = (h_lo + h_hi) / 2
        rows[j] = {"os": os_codes[j], "xtrip": xt, "htrip": htrip, "res": htrip - h0 - (j - 4) * LSB,
                   "bracket": h_hi - h_lo, "zero": zero_dec[j]}
    g = float(np.polyfit(xs_all, hs_all, 1)[0])
    return {"seed": seed, "ios": ios, "h0": h0, "gain": g, "rows": rows, "ckc": float(delays.mean()),
            "hcm": float(np.mean(hcm)), "ccm": float(np.mean(ccm))}


def run_seed(c, d, seed, cell_text, slice_text, maxstep, gain):
    d.mkdir(parents=True, exist_ok=True)
    (d / "cells.spice").write_text(cell_text)
    text, names, plan, cyc, vec, ndev = deck(c, d, seed, cell_text, slice_text, maxstep, gain)
    log = cm.run(text, d, "residue")
    m = cm.measures(log, names)
    f = d / "residue.txt"
    if not f.is_file():
        raise cm.BenchError(f"{d}: no residue.txt written")
    data = np.loadtxt(f)
    if data.ndim != 2 or data.shape[1] != len(vec) + 1:
        raise cm.BenchError(f"{f}: expected {len(vec) + 1} columns")
    return analyse(seed, m, data, vec, plan, cyc, c["vdd"], gain), ndev


def seed_list(arg):
    try:
        if "-" in arg:
            a, b = (int(x) for x in arg.split("-"))
            seeds = list(range(a, b + 1))
        else:
            seeds = sorted({int(x) for x in arg.split(",")})
    except ValueError:
        cm.die(f"--seeds must be A-B or a comma list: {arg}")
    if not seeds or min(seeds) < 1:
        cm.die(f"--seeds must be positive: {arg}")
    return seeds


def main():
    global SIGMA_FIN, IDEAL_CTLE
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--wl", type=float, default=None)
    ap.add_argument("--seeds", default="1-20", help="seeds, A-B or a comma list (the issue asks 1-20)")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (one deck a seed)")
    ap.add_argument("--maxstep-ps", type=float, default=MAX_STEP * 1e12, help="maximum time step (ps)")
    ap.add_argument("--dir", default="", help="run folder (default: $SIGNOFF_DIR or build/residue/CORNER)")
    ap.add_argument("--sigma-mv", type=float, default=SIGMA_FIN * 1e3,
                    help="sigma(dVth) of one fin (mV; by hand, 0 for the path without mismatch; the row needs 26)")
    ap.add_argument("--ctle", default="cell",
                    help="'cell' (the row) or a level in V for ideal CTLE outputs (by hand, to separate causes)")
    a = ap.parse_args()
    SIGMA_FIN = a.sigma_mv * 1e-3
    if a.ctle != "cell":
        try:
            IDEAL_CTLE = float(a.ctle)
        except ValueError:
            cm.die(f"--ctle must be 'cell' or a level in V: {a.ctle}")
        print(f"# by hand: ideal CTLE outputs at {IDEAL_CTLE:g} V (not the row)", flush=True)
    if abs(SIGMA_FIN - 26e-3) > 1e-9:
        print(f"# by hand: sigma(dVth) {SIGMA_FIN * 1e3:g} mV a fin (the row needs 26)", flush=True)
    c = cm.corner(a.corner, a.wl)
    if c["process"] not in GAIN:
        cm.die(f"no nominal integrator gain for process {c['process']}")
    gain = GAIN[c["process"]]
    seeds = seed_list(a.seeds)
    if a.dir:
        d = Path(a.dir).resolve()
    elif __import__("os").environ.get("SIGNOFF_DIR"):
        d = cm.rundir("residue", c)
    else:
        d = cm.ROOT / "build" / "residue" / (c["name"] + (f"_wl{c['wl']:g}" if c["wl"] != 1 else ""))
    d.mkdir(parents=True, exist_ok=True)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        cell_text = Path(cm.cells(d, CELLS)).read_text()
        slice_text = cm.include("spice/slice.sp").read_text()
        with ThreadPoolExecutor(max(1, a.jobs)) as ex:
            futs = [ex.submit(run_seed, c, d / f"seed{s:03d}", s, cell_text, slice_text,
                              a.maxstep_ps * 1e-12, gain) for s in seeds]
            res = [f.result() for f in futs]
    except cm.BenchError as e:
        cm.die(str(e), 1)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = [r for r, _ in res]
    print(f"# mismatch: sigma(dVth) = {SIGMA_FIN * 1e3:g} mV / sqrt(nfin * m) a device line, delvtrand, "
          f"default_rng(seed); {res[0][1]} device lines a seed (ctle, integ, 7 x sacmp)", flush=True)
    lines = ["# made by bench/residue.py: seed, IOS code, h0 (mV, held difference at zero input after CAL), "
             "gain (held over input, bisections), held CM at CKC's rise (mV, mean of the zero-input cycles and the "
             "bisections), then for j = 1..7: OS code, trip at the integrator's "
             "input (mV), held trip (mV), residue (mV)"]
    for r in out:
        w = [str(r["seed"]), str(r["ios"]), f"{r['h0'] * 1e3:.3f}", f"{r['gain']:.4f}", f"{r['hcm'] * 1e3:.1f}"]
        for j in range(1, 8):
            q = r["rows"][j]
            w += [str(q["os"]), f"{q['xtrip'] * 1e3:.3f}", f"{q['htrip'] * 1e3:.3f}", f"{q['res'] * 1e3:.3f}"]
        lines.append("\t".join(w))
    (d / "residue_table.tsv").write_text("\n".join(lines) + "\n")
    res_all = np.array([r["rows"][j]["res"] for r in out for j in range(1, 8)])
    ios = np.array([r["ios"] for r in out])
    osc = np.array([r["rows"][j]["os"] for r in out for j in range(1, 8)])
    f = cm.figure
    f("residue_worst_mv", np.abs(res_all).max() * 1e3, "{:.3f}")
    f("residue_sigma_mv", res_all.std(ddof=1) * 1e3 if len(res_all) > 1 else 0.0, "{:.3f}")
    f("residue_mean_mv", res_all.mean() * 1e3, "{:.3f}")
    for j in range(1, 8):
        f(f"residue_worst_j{j}_mv", max(abs(r["rows"][j]["res"]) for r in out) * 1e3, "{:.3f}")
    f("ios_code_min", ios.min(), "{:.0f}")
    f("ios_code_max", ios.max(), "{:.0f}")
    f("os_code_min", osc.min(), "{:.0f}")
    f("os_code_max", osc.max(), "{:.0f}")
    f("codes_at_end", int(((ios == 0) | (ios == 31)).sum() + ((osc == 0) | (osc == 63)).sum()), "{:.0f}")
    f("h0_worst_mv", max(abs(r["h0"]) for r in out) * 1e3, "{:.3f}")
    f("gain_min", min(r["gain"] for r in out), "{:.4f}")
    f("gain_max", max(r["gain"] for r in out), "{:.4f}")
    f("res_mv", max(r["rows"][j]["bracket"] for r in out for j in range(1, 8)) * 1e3, "{:.3f}")
    f("held_cm_mv", np.mean([r["hcm"] for r in out]) * 1e3, "{:.1f}")
    f("ctle_cm_mv", np.mean([r["ccm"] for r in out]) * 1e3, "{:.1f}")
    f("ckc_delay_ps", max(r["ckc"] for r in out) * 1e12, "{:.1f}")
    f("seeds", len(out), "{:.0f}")
    f("cpu_s", (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime), "{:.1f}")


if __name__ == "__main__":
    main()
