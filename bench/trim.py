#!/usr/bin/env python3
"""Trim bench: slice 0's clock path over the 64 trim codes (specification B4; architecture, sections 1, 2
and 7; design review R4, R7).

The clock path as the lane has it: PH0 and PH1 are the lane's sources without their static skews (4 GHz,
50 %, 15 ps 10-90 %, PH1 one UI after PH0, each behind 100 ohm with 6 fF of wire on the pin; the skews are
the board's, design review R3, not the clock path's); two ckbufs, A on PH0 and B on PH1, on one code;
phgen; rx_bias makes VBCK (its 500 fF on the line), VCMH, VRT and VRB from IREF = 25 uA behind 200 kohm
|| 50 fF (the other three ladders as one resistor, 6 fF of spanning wire on each bias net); the slice's
0.5 fF wires; CKR with 2 fF of logic input (as the model and phgen's header take it). Two decks, run side
by side, one operating point each:

sweep  the 64 codes in one transient, phgen loaded by the slice's integrator on INT and RSTB (G = 10,
       IOS = 16, inputs ideal at the CTLE output CM 0.50 V with a fixed 30 mV difference) and CKC by the
       CK-pin contract (7 x 1.78 fF, the headers of phgen and sacmp) in place of the seven comparators,
       which do not load INT's edges (stand_in_err_ps below). Each code is set 35 ps before PH0's rise,
       runs one period to settle (a code set while an edge is in flight spoils that edge) and is read on
       the next (plan(), scheme 2, as the block benches and the model step their codes).
slice  spice/slice.sp whole (its integrator, ladder and seven sacmp at OS code 32, CAL low) at codes 0
       and 63, stepped the same way: INT's fall to CKC's rise with the comparators' own CK pins (R4), and
       the delay at code 0 against the sweep's, which shows what the sweep's CKC stand-in moves.

A lead-in of LEAD periods at code 0 lets the ckbufs' bias nodes reach their periodic state. Delays run
between mid-swings: PH0's pin (after the 100 ohm) rising to INT rising, PH1's pin rising to INT falling,
INT falling to CKC rising (the lane bench's int_to_ckc_ps and phgen's block bench use the same points).
How the settings were checked, and what the bench costs: doc/notes/trim-bench-cost.md.

    python3 bench/trim.py --corner ss [--wl 2]          # the sign-off's run (SIGNOFF_* under signoff)
    python3 bench/trim.py --corner tt --compare-model   # also the model's clock sweep over the 64 codes
    python3 bench/trim.py --plot [--run-missing]        # doc/plots/trim_ss.png from the run folders
    python3 bench/trim.py --corner tt --tag ref --sweep-load slice --maxstep-ps 1 --options "noopiter
        rshunt=1e9" --sources pulse      # by hand: the reference the settings were checked against

Figures (signoff adds `trim.`), from the sweep: range_ps (PH0 pin to INT rise, code 63 less code 0),
step_max_ps and step_min_ps (over its 63 steps; step_min_code, the code that ends the smallest step),
fall_step_max_ps and fall_step_min_ps (PH1's pin to INT's fall: the window's other edge), width_err_ps
(largest |INT high time - 62.5 ps| over the codes; architecture, section 1: 62.5 +- 3 ps), width_min_ps,
width_max_ps, delay_code0_ps, delay_code63_ps; from the slice: int_to_ckc_ps_c0, int_to_ckc_ps_c63 and
int_to_ckc_ps (the smaller), int_done_to_ckc_ps (INT's fall reaching 10 % of vdd to CKC's rise leaving
10 %, the smaller of the two codes), tail_off_to_ckc_ps (the integrator's tail line INTI, two inverters
after INT, falling to CKC's rise, mid-swings, the smaller of the two codes: from the tail being off to the
comparators starting, the guard design review R4 asks for),
slice_delay_code0_ps and stand_in_err_ps (slice less sweep at code 0); cpu_s (ngspice CPU seconds of the
bench), cpu_sweep_s, cpu_slice_s. With --compare-model: model_delay_code<k>_ps and delay_code32_ps at
k = 0, 32, 63, model_range_ps, model_step_max_ps, model_step_min_ps, model_cpu_s.
Each deck writes trim_table.tsv in its folder (code, delay, step, fall delay, fall step, width, INT fall
to CKC rise, in the sweep with CKC on the contract's capacitor, ckbuf A's delay, in ps); the sweep's is
copied to the run folder. Exits non-zero, one line
on stderr, when a run fails, a measure is missing or an edge is not where the clock puts it.
"""
import argparse
import multiprocessing
import resource
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import tx  # noqa: E402

sys.path.insert(0, str(common.ROOT))   # the repository's model/ package before bench/model.py
from model import blocks  # noqa: E402
import lane  # noqa: E402  (its clock source: the same PH0 and PH1 as the lane)

CELLS = ["rx_bias", "integ", "ladder", "sacmp", "ckbuf", "phgen"]
PATH_CELLS = ["rx_bias", "integ", "ckbuf", "phgen"]
UI = 62.5e-12
T_CK = 4 * UI                   # slice period: 4 GHz clocks
CK_EDGE = 15e-12 / 0.8          # 0-100 % ramp of a 10-90 % 15 ps edge (bench/lane.py)
CK_FIRST = 0.1e-9               # PH0's first mid-rise at the source (bench/lane.py)
LEAD = 6                        # periods at code 0 before it is read: within 0.05 ps of 12 periods at tt
T_SET = 35e-12                  # scheme 2: a new code is set this long before PH0's rise
T_CODE = 5e-12                  # a code bit's ramp
CK_PIN = 1.78e-15               # F: one sacmp CK pin as phgen's CKC sees it (the CK-pin contract)
VCMH, LSB = 0.45, 0.060         # the held-CM target and the default LSB (contract levels): --vbck diode only
VCM_IN = 0.50                   # the CTLE output CM (integrator inputs)
V_IN = 0.030                    # V differential: held ~25 mV at tt, off every threshold (0, +-60 mV, ...)
C_CKR = 2e-15                   # F: the logic's input on CKR (phgen's header; the model's 2.5 fF with wire)
# Simulation settings (doc/notes/trim-bench-cost.md), checked against the whole slice at a 1 ps step with
# the default solver and PULSE sources (tt: steps within 0.07 ps) and against a 2 ps run with the default
# tolerances (ss, wl 2: within 0.05 ps): bench/lane.py's solver settings (KLU with a source-stepped operating
# point, reltol 2e-3, vntol 10 uV, abstol 0.1 nA), 1 Gohm from every node (switched-off trim cells need a DC
# path, doc/notes/ckbuf-op-singular.md), a 2 ps largest step, the clocks and codes as B sources (no
# breakpoint at each corner), two periods a code (scheme 2).
OPTIONS = "noopiter gminsteps=0 klu reltol=2e-3 vntol=1e-5 abstol=1e-10 rshunt=1e9"
OPTIONS_OP_RETRY = "noopiter klu reltol=2e-3 vntol=1e-5 abstol=1e-10 rshunt=1e9"   # gmin stepping
MAXSTEP_PS = 2.0
SOURCES = "bsrc"
SCHEME = 2
PLOT = common.ROOT / "doc" / "plots" / "trim_ss.png"
PLOT_RUNS = (("ss", 1.0), ("ff", 1.0), ("ss", 2.0), ("ff", 2.0))
VEC = ["v(pa)", "v(pb)", "v(xs.cka)", "v(xs.int)", "v(xs.ckc)"]
# the slice deck also saves the integrator's own tail-switch line INTI (two inverters after INT): the tail is
# off when INTI has fallen, so the guard of design review R4 runs from INTI's fall to CKC's rise
TAIL_VEC = ["v(xs.xint.inti)"]
TABLE_COLS = ["code", "delay_ps", "step_ps", "fall_delay_ps", "fall_step_ps", "width_ps", "int_to_ckc_ps",
              "ckbuf_a_ps"]


def bsrc(name, node, points):
    """A B source on `node` through the corners `points` (time, value), flat from 0 and after the last
    corner (bench/tx.py's bsrc_pwl): no breakpoints at the corners (after each one ngspice restarts at a
    small step)."""
    return [tx.bsrc_pwl(name, node, [(0.0, points[0][1])] + [p for p in points if p[0] > 0])]


def plan(codes, scheme):
    """The sweep's timing: per code, the time its value is set on ckbuf A's and on ckbuf B's code nets and
    the period it is read in, and the stop time.
    scheme 2 (one code net, as the slice wires it): code i is set T_SET before PH0's source mid-rise of
    period LEAD + 2i, runs one period to settle and is read in period LEAD + 2i + 1.
    scheme 1 (each buffer its own code nets, the clock path's deck only; by hand: it reads steps up to
    0.21 ps off scheme 2 at ss with wl 2, doc/notes/trim-bench-cost.md): code i reaches each buffer at its
    own PH's mid-fall, A in the period before its read and B one UI later, and is read in the next period:
    the fall it meets in flight drives no edge that is read (INT is already low while A falls; B's fall
    ends RSTB and CKC), and both buffers hold the same code from B's change to the next A change, which
    spans every edge read."""
    if scheme == 2:
        t_a = [CK_FIRST + (LEAD + 2 * i) * T_CK - T_SET for i in range(len(codes))]
        t_b = t_a
        read = [LEAD + 2 * i + 1 for i in range(len(codes))]
    else:
        # a change of the thermometer bits (every eighth code) switches up to 15 groups at once: it gets
        # one period more (in a first run without it, codes 40, 48 and 56 read up to 0.13 ps late at tt)
        read, t_a = [LEAD], [CK_FIRST + (LEAD - 1) * T_CK + T_CK / 2]
        for i in range(1, len(codes)):
            hold = 2 if codes[i] >> 3 != codes[i - 1] >> 3 else 1
            read.append(read[-1] + hold)
            t_a.append(CK_FIRST + (read[-1] - hold) * T_CK + T_CK / 2)
        t_b = [t + UI for t in t_a]
    tstop = CK_FIRST + (read[-1] + 1) * T_CK + T_CK / 2 + 0.25e-12     # the last CKC rise
    return t_a, t_b, read, tstop


def code_sources(codes, vdd, sources, times, prefix):
    """Sources on the six code nets PREFIX5..PREFIX0: code i of the list from times[i] on (ramped in
    T_CODE); code 0 from the start."""
    lines = []
    for bit in range(5, -1, -1):
        pts = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for i, k in enumerate(codes[1:], start=1):
            t = times[i]
            v = vdd * ((k >> bit) & 1)
            if v != pts[-1][1]:
                pts += [(t, pts[-1][1]), (t + T_CODE, v)]
        if sources == "bsrc":
            lines += bsrc(f"{prefix}{bit}", f"{prefix}{bit}", pts)
        else:
            lines.append(f"V{prefix}{bit} {prefix}{bit} 0 PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")")
    return lines


def slice_line(cn):
    """The slice instance, its ports joined by name from spice/slice.sp's own port list."""
    sl = common.include("spice/slice.sp")
    g = blocks.bits_of(int(blocks.G_CODE, 2), 2)
    nets = {"INP": "inp", "INN": "inn", "PHA": "pa", "PHB": "pb", "VCMH": "vcmh", "VRT": "vrt", "VRB": "vrb",
            "VBCK": "vbck", "G1": blocks.lv(g[0]), "G0": blocks.lv(g[1]), "CAL": "lo", "CKR": "ckr",
            "VDDA": "vdda", "VDDCK": "vddck", "VSS": "0"}
    nets.update({f"IOS{4 - i}": blocks.lv(b) for i, b in enumerate(blocks.bits_of(blocks.IOS, 5))})
    nets.update({f"TRIM{b}": f"tr{b}" for b in range(6)})
    for j in range(1, 8):
        nets.update({f"OS{j}_{5 - i}": blocks.lv(b) for i, b in enumerate(blocks.bits_of(32, 6))})
        nets[f"D{j}"] = f"d{j}"
    ports = blocks.ports(sl, "slice")
    missing = [p for p in ports if p not in nets]
    if missing:
        raise common.BenchError(f"slice: no net for port(s) {', '.join(missing)} (port list changed?)")
    return common.spice_words(["Xs"] + [nets[p] for p in ports] + ["slice"])


def path_lines(cn, nets_a="tr", nets_b="tr"):
    """The slice's clock path alone, as spice/slice.sp wires it: ckbufs A and B on one code, phgen, the
    integrator on INT and RSTB (outputs on their 0.5 fF wires), CKC on the CK-pin contract (seven sacmp CK
    pins of 1.78 fF, phgen's and sacmp's headers) instead of the seven comparators."""
    out = []
    for n, ph, pre in (("a", "pa", nets_a), ("b", "pb", nets_b)):
        code = {f"T{b}": f"{pre}{b}" for b in range(6)}
        out.append(blocks.instance(cn, "ckbuf", f"Xck{n}", {"CKI": ph, "CKO": f"ck{n}", "VBCK": "vbck",
                                                            "VDDA": "vddck", "VSS": "0", **code}))
    out.append(blocks.instance(cn, "phgen", "Xph", {"A": "cka", "B": "ckb", "INT": "int", "RSTB": "rstb",
                                                    "CKC": "ckc", "CKR": "ckr", "VDDA": "vddck", "VSS": "0"}))
    out += blocks.integ_line(cn)
    out += [f"Cl_ckc ckc 0 {7 * CK_PIN:.6g}", "* the slice's wires (spice/slice.sp)"]
    out += [f"Cw_{n} {n} 0 {{wl*0.5f}}" for n in ("cka", "ckb", "int", "rstb", "ckc", "ckr")]
    out += [f"Cw_{pre}{b} {pre}{b} 0 {{wl*0.5f}}" for pre in sorted({nets_a, nets_b}) for b in range(6)]
    return out


def deck(c, wd, codes, vbck, maxstep, load, options, sources=SOURCES, scheme=SCHEME):
    """The deck's text. load: "slice" (spice/slice.sp whole: its integrator, ladder and seven comparators)
    or "path" (path_lines: the clock path and the integrator, CKC on the CK-pin contract)."""
    hdr = common.header(wd, c)
    cn = common.cells(wd, CELLS if load == "slice" else PATH_CELLS)
    lines = [f"* trim bench: slice 0's clock path over {len(codes)} trim codes, corner {c['name']}, wl "
             f"{c['wl']:g}, VBCK from {vbck}, loads: {load} (made by bench/trim.py)",
             f".include {hdr}", f".include {cn}"]
    if load == "slice":
        lines.append(f".include {common.include('spice/slice.sp')}")
    lines += ["* 1 Gohm from every node: switched-off trim cells need a DC path (doc/notes/ckbuf-op-singular.md)",
              f".options {options}"]
    if vbck == "rx_bias":
        bias = ["* rx_bias as in the lane: IREF, LS = 10, the other three ladders as one resistor, spanning wires"]
        bias += blocks.bias_lines(cn, 3)
    else:
        # the model's and bench/lane.py clock_path's stand-in: no rx_bias, ideal references
        bias = ["VDDA vdda 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
                "* VBCK: the stand-in, 10 uA into the contract's diode, 6 fF of wire",
                "Ick vddck vbck 10u", "Nd vbck vbck 0 0 nmos_lvt l=20n nfin=2", "Cw_vbck vbck 0 {wl*6f}",
                f"* VCMH, VRT, VRB ideal at the contract's levels (LSB {LSB * 1e3:g} mV)", f"Vcmh vcmh 0 {VCMH}",
                f"Vrt vrt 0 {VCMH + 2 * LSB:.6g}", f"Vrb vrb 0 {VCMH - 2 * LSB:.6g}"]
    lines += bias
    lines += ["VVDDCK vddck 0 {vdd}",
              "* PH0 (A) and PH1 (B): 4 GHz, 50 %, 15 ps 10-90 %, behind 100 ohm, 6 fF of spanning wire"]
    t_a, t_b, _, tstop = plan(codes, scheme)
    for n, k in (("a", 0), ("b", 1)):
        td = CK_FIRST + k * UI - CK_EDGE / 2
        if sources == "bsrc":
            lines.append(tx.bsrc_pwl(f"ph{n}", f"p{n}s", lane.clock_points(td, T_CK / 2 - CK_EDGE, tstop),
                                     "{vdd} * "))
        else:
            lines.append(f"Vph{n} p{n}s 0 PULSE(0 {{vdd}} {td:.6g} {CK_EDGE:.6g} {CK_EDGE:.6g} "
                         f"{T_CK / 2 - CK_EDGE:.6g} {T_CK:.6g})")
        lines += [f"Rph{n} p{n}s p{n} 100", f"Cw_p{n} p{n} 0 {{wl*6f}}"]
    lines += ["* the integrator's inputs: ideal, about the CTLE output CM",
              f"Vinp inp 0 {VCM_IN + V_IN / 2:.6g}", f"Vinn inn 0 {VCM_IN - V_IN / 2:.6g}",
              "* the trim code TRIM5..TRIM0, stepped"]
    if scheme == 2:
        lines += code_sources(codes, c["vdd"], sources, t_a, "tr")
    else:
        lines += code_sources(codes, c["vdd"], sources, t_a, "tra")
        lines += code_sources(codes, c["vdd"], sources, t_b, "trb")
    if load == "slice":
        lines += slice_line(cn)
        pre = "xs."
    else:
        lines += path_lines(cn, *(("tr", "tr") if scheme == 2 else ("tra", "trb")))
        pre = ""
    vec = [v.replace("xs.", pre) for v in VEC] + (TAIL_VEC if load == "slice" else [])
    lines += ["* CKR: the logic's input (the slice adds its 0.5 fF of wire)", f"Cl_ckr ckr 0 {C_CKR:.6g}",
              f".nodeset v(pa)=0 v(pb)=0 v({pre}cka)=0 v({pre}ckb)=0 v({pre}int)=0 v({pre}ckc)=0 v(ckr)=0"]
    lines += [".control", "set wr_singlescale", "save " + " ".join(vec),
              f"tran 1p {tstop:.6e} 0 {maxstep:.6g}", "wrdata trim.txt " + " ".join(vec), ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(t, v, level, rising):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def one(x, what, code):
    """The single edge in a window, or a failed run."""
    if len(x) != 1:
        raise common.BenchError(f"code {code}: {len(x)} {what} where the clock puts one")
    return float(x[0])


def analyse(c, path, codes, read):
    """Per code: the delays (s) of the read period."""
    if not Path(path).is_file():
        raise common.BenchError(f"{path}: missing")
    try:
        d = np.loadtxt(path)
    except ValueError as e:
        raise common.BenchError(f"{path}: unparsed ({e})")
    if d.ndim != 2 or d.shape[1] not in (len(VEC) + 1, len(VEC) + len(TAIL_VEC) + 1):
        raise common.BenchError(f"{path}: expected {len(VEC) + 1} or {len(VEC) + len(TAIL_VEC) + 1} columns")
    if not np.isfinite(d).all():
        raise common.BenchError(f"{path}: a value that is not a number")
    t = d[:, 0]
    pa, pb, cka, it, ck = (d[:, i] for i in range(1, 6))
    tail = d[:, 6] if d.shape[1] > len(VEC) + 1 else None
    vdd = c["vdd"]
    h = vdd / 2
    pa_up, pb_up, cka_up = crossings(t, pa, h, True), crossings(t, pb, h, True), crossings(t, cka, h, True)
    i_up, i_dn, c_up = crossings(t, it, h, True), crossings(t, it, h, False), crossings(t, ck, h, True)
    i_lo, c_lo = crossings(t, it, 0.1 * vdd, False), crossings(t, ck, 0.1 * vdd, True)
    out = {k: [] for k in ("rise", "fall", "width", "i2c", "done2c", "cka", "tail2c")}
    tail_dn = crossings(t, tail, h, False) if tail is not None else None
    for i, k in enumerate(codes):
        ts = CK_FIRST + read[i] * T_CK                     # PH0's source mid-rise of the read period
        a = one(pa_up[(pa_up > ts - 20e-12) & (pa_up < ts + 20e-12)], "PH0 pin rises", k)
        b = one(pb_up[(pb_up > ts + UI - 20e-12) & (pb_up < ts + UI + 20e-12)], "PH1 pin rises", k)
        r = one(i_up[(i_up > ts) & (i_up < ts + T_CK)], "INT rises in the period", k)
        f = i_dn[(i_dn > r) & (i_dn < r + T_CK / 2)]
        if len(f) != 1:
            raise common.BenchError(f"code {k}: {len(f)} INT falls within half a period of its rise")
        f = float(f[0])
        ca = cka_up[(cka_up > a) & (cka_up < a + T_CK / 2)]
        cu = c_up[(c_up > f) & (c_up < f + T_CK / 2)]
        lo = i_lo[(i_lo > f) & (i_lo < f + T_CK / 2)]
        cl = c_lo[(c_lo < cu[0]) & (c_lo > cu[0] - UI)] if len(cu) else []
        if not (len(ca) and len(cu) and len(lo) and len(cl)):
            raise common.BenchError(f"code {k}: no ckbuf A rise, CKC rise or INT fall to 10 % after INT's fall")
        w = (t > r) & (t < f)
        if it[w].max() < 0.9 * vdd or it[(t > f) & (t < cu[0])].min() > 0.1 * vdd:
            raise common.BenchError(f"code {k}: INT does not swing rail to rail in its window")
        out["rise"].append(r - a)
        out["fall"].append(f - b)
        out["width"].append(f - r)
        out["i2c"].append(cu[0] - f)
        out["done2c"].append(cl[-1] - lo[0])
        out["cka"].append(ca[0] - a)
        if tail_dn is not None:
            tf = tail_dn[(tail_dn > f) & (tail_dn < cu[0])]
            if len(tf) != 1:
                raise common.BenchError(f"code {k}: {len(tf)} falls of the tail line INTI between INT's fall "
                                        "and CKC's rise")
            out["tail2c"].append(cu[0] - float(tf[0]))
    return {k: np.array(v) for k, v in out.items()}


def table(codes, m, path):
    """The designer's table: one row a code, in ps."""
    ps = 1e12
    step = np.concatenate([[np.nan], np.diff(m["rise"])])
    fstep = np.concatenate([[np.nan], np.diff(m["fall"])])
    rows = ["\t".join(TABLE_COLS)]
    for i, k in enumerate(codes):
        rows.append("\t".join([str(k)] + [f"{x * ps:.3f}" for x in (
            m["rise"][i], step[i], m["fall"][i], fstep[i], m["width"][i], m["i2c"][i], m["cka"][i])]))
    Path(path).write_text("\n".join(rows) + "\n")


def read_table(path):
    """table()'s file back as columns; only the first row's two steps may be nan (no code below it)."""
    if not Path(path).is_file():
        raise common.BenchError(f"{path}: missing")
    rows = [r.split("\t") for r in Path(path).read_text().strip().split("\n")]
    if rows[0] != TABLE_COLS:
        raise common.BenchError(f"{path}: not a trim table")
    if len(rows) < 2 or any(len(r) != len(TABLE_COLS) for r in rows[1:]):
        raise common.BenchError(f"{path}: no rows, or a row without {len(TABLE_COLS)} columns")
    try:
        t = {name: np.array([float(r[j]) for r in rows[1:]]) for j, name in enumerate(TABLE_COLS)}
    except ValueError as e:
        raise common.BenchError(f"{path}: unparsed ({e})")
    for name, x in t.items():
        if not np.isfinite(x[1:] if name in ("step_ps", "fall_step_ps") else x).all():
            raise common.BenchError(f"{path}: {name} holds a value that is not a number")
    return t


def sweep_figures(codes, m):
    ps = 1e12
    for k in ("rise", "fall", "width"):
        if len(m[k]) != len(codes) or not len(codes) or not np.isfinite(m[k]).all():
            raise common.BenchError(f"trim: {len(m[k])} {k} values for {len(codes)} codes, or one not a number")
    f = {}
    ci = {k: i for i, k in enumerate(codes)}
    if 0 in ci and 63 in ci:
        f["range_ps"] = (m["rise"][ci[63]] - m["rise"][ci[0]]) * ps
    if len(codes) > 1:
        st, fs = np.diff(m["rise"]) * ps, np.diff(m["fall"]) * ps
        f.update({"step_max_ps": st.max(), "step_min_ps": st.min(), "step_min_code": codes[int(st.argmin()) + 1],
                  "fall_step_max_ps": fs.max(), "fall_step_min_ps": fs.min()})
    f["width_err_ps"] = np.max(np.abs(m["width"] - UI)) * ps
    f["width_min_ps"] = m["width"].min() * ps
    f["width_max_ps"] = m["width"].max() * ps
    for k in (0, 63):
        if k in ci:
            f[f"delay_code{k}_ps"] = m["rise"][ci[k]] * ps
    return f


def slice_figures(m):
    """Codes 0 and 63 of the whole slice: the guard after INT's fall (R4) with the comparators' CK pins."""
    ps = 1e12
    for k in ("rise", "i2c", "done2c", "tail2c"):
        if len(m[k]) != 2 or not np.isfinite(m[k]).all():
            raise common.BenchError(f"trim slice: {len(m[k])} {k} values where codes 0 and 63 give two")
    return {"int_to_ckc_ps_c0": m["i2c"][0] * ps, "int_to_ckc_ps_c63": m["i2c"][1] * ps,
            "int_to_ckc_ps": m["i2c"].min() * ps, "int_done_to_ckc_ps": m["done2c"].min() * ps,
            "slice_delay_code0_ps": m["rise"][0] * ps,
            "tail_off_to_ckc_ps": m["tail2c"].min() * ps}


def run_deck(c, wd, codes, vbck, maxstep, load, options, sources, scheme):
    """One deck in its own folder; returns (measures, ngspice CPU s). Each deck runs in a worker process of
    its own, so that RUSAGE_CHILDREN there counts its ngspice alone."""
    wd.mkdir(parents=True, exist_ok=True)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        common.run(deck(c, wd, codes, vbck, maxstep, load, options, sources, scheme), wd, "trim")
    except common.BenchError:
        log = (wd / "trim.log").read_text(errors="replace") if (wd / "trim.log").is_file() else ""
        if options != OPTIONS or "source stepping failed" not in log:
            raise
        # the operating point by source stepping under KLU failed (seen at ff with the integrator's local
        # drivers: doc/notes/trim-bench-cost.md); the same deck once more with gmin stepping, which takes
        # the same steps and tolerances: the operating point's method only
        (wd / "trim_first_op.log").write_text(log)
        common.run(deck(c, wd, codes, vbck, maxstep, load, OPTIONS_OP_RETRY, sources, scheme), wd, "trim")
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    f = wd / "trim.txt"
    if not f.is_file():
        raise common.BenchError(f"{wd}: no trim.txt written")
    m = analyse(c, f, codes, plan(codes, scheme)[2])
    table(codes, m, wd / "trim_table.tsv")
    return m, (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)


def run_model(c, wd):
    """The model's clock sweep over the 64 codes (PH0 pin to INT rise, s) and its ngspice CPU s."""
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    r = blocks.clock_codes(c, wd, tuple(range(64)))
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r["pin_int_rise"], (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)


def run_corner(c, codes=tuple(range(64)), vbck="rx_bias", maxstep=MAXSTEP_PS * 1e-12, tag="", options=OPTIONS,
               sources=SOURCES, scheme=SCHEME, sweep_load="path", with_slice=True, with_model=False):
    """The bench at corner c: the sweep, the slice's two codes and (optional) the model's sweep, at most two
    ngspice runs at once, each in a worker process. Returns the figures; the sweep's table is copied to
    the run folder."""
    codes = list(codes)
    wd = common.rundir("trim", c, tag)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("fork")) as ex:
        fs = ex.submit(run_deck, c, wd / "sweep", codes, vbck, maxstep, sweep_load, options, sources, scheme)
        fl = ex.submit(run_deck, c, wd / "slice", [0, 63], vbck, maxstep, "slice", options, sources, 2) \
            if with_slice else None
        m, cpu_sweep = fs.result()
        fm = ex.submit(run_model, c, wd / "model_clock") if with_model else None
        sl = fl.result() if fl else None
        mod = fm.result() if fm else None
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    shutil.copyfile(wd / "sweep" / "trim_table.tsv", wd / "trim_table.tsv")
    f = sweep_figures(codes, m)
    if sl:
        f.update(slice_figures(sl[0]))
        if codes[0] == 0:
            f["stand_in_err_ps"] = f["slice_delay_code0_ps"] - f["delay_code0_ps"]
    if mod:
        ps = 1e12
        md = mod[0] * ps
        ci = {k: i for i, k in enumerate(codes)}
        for k in (0, 32, 63):
            f[f"model_delay_code{k}_ps"] = md[k]
        if 32 in ci:
            f["delay_code32_ps"] = m["rise"][ci[32]] * ps
        f["model_range_ps"] = md[63] - md[0]
        f["model_step_max_ps"] = np.diff(md).max()
        f["model_step_min_ps"] = np.diff(md).min()
        f["model_cpu_s"] = mod[1]
    f["cpu_s"] = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    f["cpu_sweep_s"] = cpu_sweep
    if sl:
        f["cpu_slice_s"] = sl[1]
    return f


def plot(run_missing):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.2), dpi=100, sharex=True)
    for (name, wl), col in zip(PLOT_RUNS, ("tab:blue", "tab:red", "tab:cyan", "tab:orange")):
        c = common.corner(name, wl)
        path = common.rundir("trim", c) / "trim_table.tsv"
        if not path.is_file():
            if not run_missing:
                common.die(f"no {path.relative_to(common.ROOT)}: run python3 bench/trim.py --corner {name} "
                           f"--wl {wl:g} first, or add --run-missing")
            run_corner(c)
        t = read_table(path)
        if list(t["code"]) != list(range(64)):
            common.die(f"{path}: the plot needs all 64 codes in order")
        lab = f"{name}, wl {wl:g}: range {t['delay_ps'][-1] - t['delay_ps'][0]:.1f} ps"
        ax1.plot(t["code"], t["delay_ps"], color=col, lw=1.2, label=lab)
        ax2.step(t["code"][1:], t["step_ps"][1:], where="mid", color=col, lw=1.0, label=f"{name}, wl {wl:g}")
    ax2.axhline(3.0, color="grey", ls="--", lw=0.8, label="limit at ss: 3 ps")
    ax2.axhline(0.0, color="k", lw=0.6)
    ax1.set_ylabel("PH0 pin to INT rise (ps)")
    ax2.set_ylabel("step from the code below (ps)")
    ax2.set_xlabel("trim code")
    ax2.set_ylim(0, 3.5)
    ax1.set_title("badsinc slice clock path over the trim codes: two ckbufs and phgen in the slice's load",
                  fontsize=9)
    ax1.legend(fontsize=8, ncol=2)
    ax2.legend(fontsize=7, ncol=5, loc="upper left")
    for ax in (ax1, ax2):
        ax.grid(alpha=0.3)
    fig.text(0.01, 0.005, "made by python3 bench/trim.py --plot (the run folders of --corner ss/ff, --wl 1/2)",
             fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(PLOT)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--wl", type=float, default=None)
    ap.add_argument("--compare-model", action="store_true",
                    help="also run the model's clock sweep (model/blocks.py clock_codes) over the 64 codes")
    ap.add_argument("--plot", action="store_true", help=f"write {PLOT.relative_to(common.ROOT)} from the "
                    "run folders of ss and ff, wl 1 and 2 (no figures)")
    ap.add_argument("--run-missing", action="store_true", help="with --plot: run the corners not yet run")
    g = ap.add_argument_group("by hand, while designing or checking the bench (the sign-off runs the defaults)")
    g.add_argument("--codes", default="all", help="the sweep's codes: 'all' or a comma list")
    g.add_argument("--scheme", type=int, choices=(1, 2), default=SCHEME,
                   help="the sweep's code timing (plan()): 2, two periods a code on one code net; 1, one "
                   "period a code on each buffer's own code nets")
    g.add_argument("--sweep-load", choices=("path", "slice"), default="path",
                   help="the sweep's deck: the clock path with the integrator, or the whole slice (scheme 2)")
    g.add_argument("--vbck", choices=("rx_bias", "diode"), default="rx_bias",
                   help="VBCK from rx_bias (the lane's) or the model's stand-in, 10 uA into a diode, with ideal "
                   "VCMH, VRT and VRB")
    g.add_argument("--maxstep-ps", type=float, default=MAXSTEP_PS)
    g.add_argument("--options", default=OPTIONS)
    g.add_argument("--sources", choices=("pulse", "bsrc"), default=SOURCES)
    g.add_argument("--no-slice", action="store_true", help="the sweep alone")
    g.add_argument("--tag", default="", help="a sub-folder of the run folder (side-by-side experiments)")
    a = ap.parse_args()
    try:
        if a.plot:
            plot(a.run_missing)
            return
        c = common.corner(a.corner, a.wl)
        if a.scheme == 1 and a.sweep_load == "slice":
            common.die("--scheme 1 needs the clock path's deck: the slice has one code net")
        f = run_corner(c, common.trim_codes(a.codes), a.vbck, a.maxstep_ps * 1e-12, a.tag, a.options, a.sources,
                       a.scheme, a.sweep_load, not a.no_slice, a.compare_model)
    except common.BenchError as e:
        common.die(str(e), 1)
    for k, v in f.items():
        common.figure(k, v, "{:.0f}" if k == "step_min_code" else "{:.4g}")


if __name__ == "__main__":
    main()
