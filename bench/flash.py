#!/usr/bin/env python3
"""Flash bench: where the seven comparators of a slice trip, in the slice's own load (design review, V3).

One deck holds spice/slice.sp as the lane has it: its integrator driven by ideal differential sources at
the CTLE output CM (0.50 V), its clock path (two ckbufs at code 32 and phgen) from PH0/PH1 trapezoids
through 100 ohm and 6 fF of wire (as bench/lane.py's clock path), VBCK from 10 uA into the contract's
diode, its ladder on ideal VRT/VRB about VCMH = 0.45 V at LSB 60 mV, the seven comparators at OS code 32
(untrimmed: the figure is about the thresholds' places, not mismatch), G = 10, IOS = 16, CAL low, and the
slice's wire loads at wl. The decisions are noiseless and the search deterministic.

Each comparator j is searched in turn (the bit first, while the integrator's CM loop settles, the outer
ones last) by a bisection on the input, one decision a step, run inside the transient: a master-slave
state in the deck (xm, xss) sets the input; while RSTB is low (the reset after a decision) the master
takes the slave plus or minus the cycle's step, the sign from comparator j's latched output; while RSTB is
high the slave copies the master, so the input only moves in reset. Each search starts with one cycle at
its centre (not counted) and covers integrator gains 0.5..1.0. For every decision the held difference
(hp - hn) is read at CKC's rise (mid-swing) and the latched output 150 ps after it;
comparator j's trip is the middle of the closest held differences it decided 0 and 1 in its own search;
threshold_err_j = trip_j - (j-4)*LSB, the LSB read from the taps.

    python3 bench/flash.py --corner tt [--wl 2] [--plot FILE.png] [--dir build/flash/tt]
    python3 bench/flash.py --corner tt --comparators 4,1,7 --ladder-cm 0.47   # by hand, while designing

Figures (signoff adds `flash.`): threshold_err_j<j>_mv (j = 1..7); threshold_err_mv, the worst absolute
value (the project's row flash_thresholds); lsb_mv; res_mv, the search's resolution (widest final bracket
of held differences); inverted, the comparators whose closest 1 lies below their closest 0; held_cm_mv,
the held CM at CKC's rise (mean); ckc_rise_ps, CKC's 10-90 % (worst); kick_cm_mv and kick_diff_pct, the
held pair's CM move and its difference's relative change from CKC's rise to 40 ps later (worst); cpu_s,
the ngspice CPU seconds of the run.
"""
import argparse
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common as cm  # noqa: E402

CELLS = ["integ", "ladder", "sacmp", "ckbuf", "phgen"]
UI = 62.5e-12
T_CK = 4 * UI
CK_EDGE = 15e-12 / 0.8          # 0-100 % ramp of a 10-90 % 15 ps edge (as bench/lane.py)
CK_FIRST = 0.1e-9               # PH0's first mid-rise
VCM_IN = 0.50                   # CTLE output CM
VCMH = 0.45                     # held-CM target and ladder centre (contract levels)
LSB = 0.060                     # default LS code
N_SETTLE = 8                    # cycles from the operating point before the first search step (CM loop)
CHANGE = 205e-12                # after PH0's mid-rise: the cycle's search values change here (mid-hold)
GAIN_RANGE = (0.5, 1.0)         # integrator gains the search's input window must cover (tt 0.83, ss 0.57)
MARGIN = 0.060                  # V of held difference either side of each ideal threshold in that window
ORDER = (4, 3, 5, 2, 6, 1, 7)   # search order: the bit first while the CM loop still settles, outer last


def window(j):
    """Input window (V, differential) of comparator j's search."""
    lo_h, hi_h = (j - 4) * LSB - MARGIN, (j - 4) * LSB + MARGIN
    ends = [x / g for x in (lo_h, hi_h) for g in GAIN_RANGE]
    return min(ends), max(ends)


def schedule(steps, order=ORDER):
    """Per cycle n (0..): the comparator whose decision n is a search step and its step index (-1: settling),
    and the search values applied from CHANGE of cycle n to CHANGE of cycle n+1 (entry n+1 of the list, the
    first entry holding until CHANGE of cycle 0): usel (comparator read), stp (step), keep (0: the master
    takes cnew), cnew (the next comparator's centre)."""
    plan = [(order[0], -1)] * N_SETTLE
    for j in order:
        # one cycle at the comparator's centre first: the integrator's residue and CM loop take the jump
        # from the last comparator's level there, not in the first step of the search
        plan += [(j, -1)] + [(j, k) for k in range(steps)]
    seg = []
    for n, (j, k) in enumerate(plan):
        nxt = plan[n + 1] if n + 1 < len(plan) else (j, k + 1)
        lo, hi = window(j)
        step = (hi - lo) / 2 ** (k + 2) if k >= 0 else 0.0
        same = nxt[0] == j and k >= 0 and nxt[1] == k + 1
        lo2, hi2 = window(nxt[0])
        seg.append({"usel": j, "stp": step, "keep": 1.0 if same else 0.0, "cnew": (lo2 + hi2) / 2})
    lo0, hi0 = window(order[0])
    # before cycle 0's CHANGE (the operating point and the first reset): the first comparator's centre
    seg.insert(0, {"usel": order[0], "stp": 0.0, "keep": 0.0, "cnew": (lo0 + hi0) / 2})
    return plan, seg


def pwl(values, ramp=4e-12):
    """PWL text: values[0] until CHANGE of cycle 0, then values[n + 1] from CHANGE of cycle n on."""
    pts = [f"0 {values[0]:.6g}"]
    for n in range(1, len(values)):
        t = CK_FIRST + (n - 1) * T_CK + CHANGE
        t1, t2 = (t - ramp / 2) * 1e12, (t + ramp / 2) * 1e12
        pts.append(f"{t1:.2f}p {values[n - 1]:.6g} {t2:.2f}p {values[n]:.6g}")
    return "pwl(" + " ".join(pts) + ")"


def deck(c, d, steps, order=ORDER, maxstep=1e-12, ladder_cm=VCMH):
    vdd = c["vdd"]
    plan, seg = schedule(steps, order)
    ncyc = len(plan)
    tstop = CK_FIRST + (ncyc + 1.5) * T_CK      # the last decision is read 150 ps after its CKC rise
    hdr = cm.header(d, c)
    cells = cm.cells(d, CELLS)
    lo = "lo"
    ports = (["inp", "inn", "pha", "phb", "vcmh", "vrt", "vrb", "vbck", "hi", lo]      # G = 10
             + ["hi", lo, lo, lo, lo]                                                 # IOS = 16
             + ["hi", lo, lo, lo, lo, lo]                                             # TRIM = 32
             + ["hi", lo, lo, lo, lo, lo] * 7                                         # OS = 32
             + [lo] + [f"d{j}" for j in range(1, 8)] + ["ckr", "vdda", "vddck", "0"])
    gm_on = f"max(0, min(1, ({0.35 * vdd:.6g} - v(xs.rstb)) / {0.1 * vdd:.6g}))"
    gs_on = f"max(0, min(1, (v(xs.rstb) - {0.65 * vdd:.6g}) / {0.1 * vdd:.6g}))"
    dsel = "v(usel) < 1.5 ? v(d1) : " + " : ".join(
        f"v(usel) < {j + 0.5} ? v(d{j})" for j in range(2, 7)) + " : v(d7)"
    L = [f"* flash bench: slice's integrator, clock path, ladder and seven comparators; corner {c['name']}, "
         f"wl {c['wl']:g} (made by bench/flash.py)",
         f".include {hdr}", f".include {cells}", f".include {cm.include('spice/slice.sp')}",
         ".options noopiter",
         "VVDDA vdda 0 {vdd}", "VVDDCK vddck 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
         "* clocks: PH0 (A) and PH1 (B) as in the lane, 100 ohm and the 6 fF spanning wire each"]
    for n, k in (("a", 0), ("b", 1)):
        td = CK_FIRST + k * UI - CK_EDGE / 2
        L += [f"Vph{n} ph{n}s 0 PULSE(0 {{vdd}} {td:.6g} {CK_EDGE:.6g} {CK_EDGE:.6g} "
              f"{T_CK / 2 - CK_EDGE:.6g} {T_CK:.6g})",
              f"Rph{n} ph{n}s ph{n} 100", f"Cw_ph{n} ph{n} 0 {{wl*6f}}"]
    L += ["* VBCK: 10 uA into the contract's diode (as bench/lane.py's clock path), 6 fF of wire",
          "Ick vddck vbck 10u", "Nd vbck vbck 0 0 nmos_lvt l=20n nfin=2", "Cw_vbck vbck 0 {wl*6f}",
          f"* ladder ends and held-CM target: ideal, LSB {LSB * 1e3:g} mV about VCMH",
          f"Vcmh vcmh 0 {VCMH}",
          f"Vrt vrt 0 {ladder_cm + 2 * LSB:.6g}", f"Vrb vrb 0 {ladder_cm - 2 * LSB:.6g}",
          "* the search: master xm (the input, differential) and slave xss; the cycle's values from PWLs",
          f"Vusel usel 0 {pwl([s['usel'] for s in seg])}",
          f"Vstp stp 0 {pwl([s['stp'] for s in seg])}",
          f"Vkeep keep 0 {pwl([s['keep'] for s in seg])}",
          f"Vcnew cnew 0 {pwl([s['cnew'] for s in seg])}",
          f"Bdsel dsel 0 V = {dsel}",
          f"Bsgn sgn 0 V = 1 - 2 * v(dsel) / {vdd:.6g}",
          f"Btgt tgt 0 V = v(keep) * (v(xss) + v(stp) * v(sgn)) + (1 - v(keep)) * v(cnew)",
          f"Bxm 0 xm I = 10m * {gm_on} * (v(tgt) - v(xm))", "Cxm xm 0 10f", "Rxm xm 0 1g",
          f"Bxs 0 xss I = 10m * {gs_on} * (v(xm) - v(xss))", "Cxs xss 0 10f", "Rxs xss 0 1g",
          "* the integrator's inputs: ideal, about the CTLE output CM",
          f"Binp inp 0 V = {VCM_IN} + v(xm) / 2", f"Binn inn 0 V = {VCM_IN} - v(xm) / 2",
          "* D1..D7 leave the slice to the logic (its 0.5 fF of wire is in slice.sp)"]
    L += cm.spice_words(["Xs"] + ports + ["slice"])
    vec = ["v(xs.hp)", "v(xs.hn)", "v(xs.ckc)", "v(xm)"] + [f"v(d{j})" for j in range(1, 8)]
    L += [".control", "set wr_singlescale", "save " + " ".join(vec) + " v(xs.t1) v(xs.t7) v(xs.t4)",
          f"tran 1p {tstop:.6g} 0 {maxstep:.6g}",
          f"meas tran tap1 avg v(xs.t1) from={CK_FIRST + N_SETTLE * T_CK:.6g} to={tstop:.6g}",
          f"meas tran tap7 avg v(xs.t7) from={CK_FIRST + N_SETTLE * T_CK:.6g} to={tstop:.6g}",
          "wrdata flash.txt " + " ".join(vec), ".endc", ".end", ""]
    return "\n".join(L), plan, vec


def crossings(t, v, level, rising):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def load(path):
    """flash.txt as an array: one column a vector after time, every value a number."""
    if not Path(path).is_file():
        raise cm.BenchError(f"{path}: missing")
    try:
        return np.loadtxt(path)
    except ValueError as e:
        raise cm.BenchError(f"{path}: unparsed ({e})")


def tap_lsb(m):
    """The ladder's LSB from its outer taps: comparator j reads Rj - R(8-j) = (j - 4) LSB, so t7 - t1 = 3 LSB."""
    lsb = (m["tap7"] - m["tap1"]) / 3
    if not np.isfinite(lsb) or lsb <= 0:
        raise cm.BenchError(f"taps t1 {m['tap1']:.4g} V and t7 {m['tap7']:.4g} V give no LSB")
    return lsb


def analyse(data, vec, plan, vdd, lsb):
    if data.ndim != 2 or data.shape[1] != len(vec) + 1:
        raise cm.BenchError(f"flash data: expected {len(vec) + 1} columns")
    if not np.isfinite(data).all():
        raise cm.BenchError("flash data: a value that is not a number")
    t = data[:, 0]
    col = {n: data[:, i + 1] for i, n in enumerate(vec)}
    hp, hn, ckc = col["v(xs.hp)"], col["v(xs.hn)"], col["v(xs.ckc)"]
    up = crossings(t, ckc, vdd / 2, True)
    # decision n comes from the first CKC rise after PH0's rise of cycle n
    res = {"rise": [], "kick_cm": [], "kick_diff": [], "cm": []}
    obs = {j: [] for j, _ in plan}
    for n, (j, k) in enumerate(plan):
        t_ph = CK_FIRST + n * T_CK
        r = up[(up > t_ph) & (up < t_ph + T_CK)]
        if len(r) != 1:
            raise cm.BenchError(f"cycle {n}: {len(r)} CKC rises in the cycle (expected 1)")
        r = r[0]
        h = np.interp(r, t, hp - hn)
        read = r + 150e-12        # latched (resolve <= 60 ps at ss), held by the SR latch to the next rise
        if read > t[-1]:
            raise cm.BenchError(f"cycle {n}: the run ends before its decision is read")
        dec = [np.interp(read, t, col[f"v(d{i})"]) for i in range(1, 8)]
        if any(vdd * 0.2 < x < vdd * 0.8 for x in dec):
            raise cm.BenchError(f"cycle {n}: a latched output is not at a rail ({dec})")
        if k < 0:
            continue
        obs[j].append((h, dec[j - 1] > vdd / 2))
        cm0 = np.interp(r, t, (hp + hn) / 2)
        res["cm"].append(cm0)
        res["kick_cm"].append(np.interp(r + 40e-12, t, (hp + hn) / 2) - cm0)
        if abs(h) > 0.02:
            res["kick_diff"].append((np.interp(r + 40e-12, t, hp - hn) - h) / h)
        # CKC 10-90 % around this rise
        w = (t > r - 60e-12) & (t < r + 60e-12)
        r10 = crossings(t[w], ckc[w], 0.1 * vdd, True)
        r90 = crossings(t[w], ckc[w], 0.9 * vdd, True)
        if len(r10) and len(r90):
            res["rise"].append(r90[-1] - r10[0])
    trips, brackets = {}, {}
    for j, o in obs.items():
        zeros = [h for h, d in o if not d]
        ones = [h for h, d in o if d]
        if not zeros or not ones:
            raise cm.BenchError(f"comparator {j}: every decision of its search was "
                                f"{'1' if ones else '0'}: its trip is outside the search window")
        lo, hi = max(zeros), min(ones)
        trips[j] = (lo + hi) / 2
        brackets[j] = hi - lo          # negative if a 1 came below a 0 (memory): printed as inverted
    if not res["rise"] or not res["kick_diff"]:
        raise cm.BenchError("no CKC edge or no held difference above 20 mV was read")
    return trips, brackets, res, obs


def figures(trips, brackets, res, lsb):
    """The printed figures, (name, value, format) each, from analyse's results and the taps' LSB."""
    err = {j: trips[j] - (j - 4) * lsb for j in trips}
    out = [(f"threshold_err_j{j}_mv", err[j] * 1e3, "{:.2f}") for j in sorted(err)]
    if len(err) == 7:
        out.append(("threshold_err_mv", max(abs(e) for e in err.values()) * 1e3, "{:.2f}"))
    return out + [("lsb_mv", lsb * 1e3, "{:.3f}"),
                  ("res_mv", max(abs(b) for b in brackets.values()) * 1e3, "{:.3f}"),
                  ("inverted", sum(b < 0 for b in brackets.values()), "{:.0f}"),
                  ("held_cm_mv", float(np.mean(res["cm"])) * 1e3, "{:.1f}"),
                  ("ckc_rise_ps", max(res["rise"]) * 1e12, "{:.2f}"),
                  ("kick_cm_mv", max(res["kick_cm"], key=abs) * 1e3, "{:.2f}"),
                  ("kick_diff_pct", max(res["kick_diff"], key=abs) * 100, "{:.2f}")]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--wl", type=float, default=None)
    ap.add_argument("--steps", type=int, default=7, help="decisions a comparator (bisection steps)")
    ap.add_argument("--comparators", default=",".join(map(str, ORDER)),
                    help="comparators to search, in order (by hand while designing; the row needs all seven)")
    ap.add_argument("--maxstep-ps", type=float, default=2.0,
                    help="maximum time step (2 ps: within 0.15 mV of 1 ps at tt)")
    ap.add_argument("--ladder-cm", type=float, default=VCMH,
                    help="centre of the ladder (V; by hand, to separate a CM mismatch from other causes)")
    ap.add_argument("--dir", default="",
                    help="run folder (default: $SIGNOFF_DIR or build/bench/flash/CORNER)")
    ap.add_argument("--plot", default="", help="write the held differences and decisions to this PNG")
    a = ap.parse_args()
    c = cm.corner(a.corner, a.wl)
    d = Path(a.dir).resolve() if a.dir else cm.rundir("flash", c)
    d.mkdir(parents=True, exist_ok=True)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        order = tuple(int(x) for x in a.comparators.split(","))
        if not order or any(j not in range(1, 8) for j in order):
            cm.die(f"bad --comparators '{a.comparators}'")
        text, plan, vec = deck(c, d, a.steps, order, a.maxstep_ps * 1e-12, a.ladder_cm)
        log = cm.run(text, d, "flash")
        lsb = tap_lsb(cm.measures(log, ["tap1", "tap7"]))
        trips, br, res, obs = analyse(load(d / "flash.txt"), vec, plan, c["vdd"], lsb)
    except cm.BenchError as e:
        cm.die(str(e), 1)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, v, fmt in figures(trips, br, res, lsb):
        cm.figure(name, v, fmt)
    cm.figure("cpu_s", (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime), "{:.1f}")
    if a.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(6.4, 3.4))
        for j, o in obs.items():
            h = np.array([x for x, _ in o]) * 1e3
            dd = np.array([y for _, y in o])
            ax.scatter(np.full(len(h), j)[dd] + 0.08, h[dd], s=10, marker="^", color="C3")
            ax.scatter(np.full(len(h), j)[~dd] - 0.08, h[~dd], s=10, marker="v", color="C0")
            ax.hlines((j - 4) * lsb * 1e3, j - 0.35, j + 0.35, color="k", lw=0.8)
            ax.plot(j, trips[j] * 1e3, "kx")
        ax.set_xlabel("comparator j")
        ax.set_ylabel("held difference at CKC rise (mV)")
        ax.set_title(f"flash trips, {c['name']} wl {c['wl']:g}: ^ decided 1, v decided 0, - ideal, x trip",
                     fontsize=8)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        fig.savefig(a.plot, dpi=90)


if __name__ == "__main__":
    main()
