"""Block bench of the resettable integrator (integ): gain at G = 00..11, held value and linearity, residue,
droop + kickback in hold, held CM (and its drift with the input CM), power, the CM loop's settling, the
offset trim over the 32 IOS codes, the aperture for a short input pulse, and the loads on INT, RSTB and
the inputs.

Timing as in the lane (architecture, section 1): period 250 ps; INT high for 62.5 ps from the window start,
then hold for 125 ps, then RSTB low for 62.5 ps; ideal 0..vdd trapezoids with 15 ps 10-90 % edges. Window n
starts at (n + 1) * 250 ps. The inputs are ideal sources at CM 0.50 V (0.47 and 0.53 V for the drift case);
a cycle's input holds from the middle of the reset before its window to the end of the window, then takes
its hold value (15 ps edges), so the window sees a settled level and the hold may see the next bits.

Load per output: until the comparators are used, seven comparator inputs as 7 x 1.0 fF plus 0.5 fF of
wire. With --sacmp the droop + kickback case runs once more on seven spice/sacmp.sp comparators, clocked
as CKC (its rise starting 15 ps after the completed fall of the integrator's tail line, read from the
main run's waveform; falling at the reset), on ideal ladder taps at LSB 60 mV.

The window ends when the integrator's own tail line (its node INTI, which follows INT through two local
inverters) has fallen, not when INT has. The held value of each instance in each cycle is read 15 ps after
that instance's INTI completes its fall in that cycle (when CKC may rise, R4), found from the waveform:
the completed fall is where a straight line through INTI's 90 % and 10 % crossings reaches zero (for an
ideal trapezoid, the end of its ramp). Droop + kickback is the largest change of the held difference from
there to the start of the reset edge.

Two figures describe the run itself: inti_done_ps, the tail line's completed fall after the window start
(the latest over the main run's cycles after settling), which places CKC in the --sacmp case (that case
fails if its own INTI completes its fall more than 0.5 ps later), and cpu_s, the ngspice runs' CPU seconds.

The first run starts the CM loop from the operating point and reports how many cycles it takes to settle;
the other runs start each loop's memory (node VTB) at the value settled there (.ic) and settle for fewer
cycles. Two ngspice runs go side by side.

    python3 bench/blocks/integ.py [--corner tt] [--sacmp]
"""
import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import common  # noqa: E402

T = 250e-12                  # slice period (4 GS/s)
W = 62.5e-12                 # window (one UI) = reset length
TR = 15e-12 / 0.8            # full ramp of a 15 ps 10-90 % edge
GUARD = 15e-12               # held value read (CKC's rise started) this long after INTI's completed fall (R4)
T_END = 3 * W - TR / 2       # end of hold: RSTB starts to fall
SETTLE = 16                  # cycles at zero input while the CM loop settles from the operating point
SETTLE_IC = 6                # the same when the loop starts at its settled VTB (.ic)
AMPS = [0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.50, 0.60]
NOMINAL = 0.25               # +-250 mV differential input: a long run at the CTLE output
GAINS = ["00", "01", "10", "11"]
APERTURE_PS = list(range(-20, 95, 5))
PULSE_W = 10e-12             # aperture pulse: 10 ps wide at half height, 2 ps edges
LOAD = """* comparator stand-in: 7 x 1.0 fF + 0.5 fF wire per output
CLP{i} outp{i} 0 7f
CLN{i} outn{i} 0 7f
Cw_outp{i} outp{i} 0 {{wl*0.5f}}
Cw_outn{i} outn{i} 0 {{wl*0.5f}}
"""


def vsrc(v):
    """A static control level: a bit as 0 or the supply node."""
    return "vdda" if v else "0"


def clocks():
    """INT (high in the window) and RSTB (low in the reset before it), 50 % points on the grid."""
    intv = f"PULSE(0 {{vdd}} {T - TR / 2:.5e} {TR:.5e} {TR:.5e} {W - TR:.5e} {T:.5e})"
    rst = f"PULSE({{vdd}} 0 {T - W - TR / 2:.5e} {TR:.5e} {TR:.5e} {W - TR:.5e} {T:.5e})"
    return f"VINT int 0 {intv}\nVRST rstb 0 {rst}\n"


def pwl(points):
    # full precision: a PWL corner rounded next to a PULSE corner makes ngspice abort (timestep too small)
    return "PWL(" + " ".join(f"{t:.12e} {v:.6g}" for t, v in points) + ")"


def inputs(cycles, vcm, tag=""):
    """Sources INP/INN for a list of (window value, hold value) differential levels, one a cycle."""
    e = TR / 2
    pts, last = [(0.0, cycles[0][0])], cycles[0][0]
    for n, (vw, vh) in enumerate(cycles):
        t0 = (n + 1) * T
        for t, v in ((t0 - W / 2, vw), (t0 + W, vh)):
            if v != last:
                pts += [(t - e, last), (t + e, v)]
                last = v
    p = [(t, vcm + v / 2) for t, v in pts]
    n = [(t, vcm - v / 2) for t, v in pts]
    return f"VIP{tag} inp{tag} 0 {pwl(p)}\nVIN{tag} inn{tag} 0 {pwl(n)}\n"


def pulse_inputs(first, offsets, amp, vcm):
    """Zero input with one short differential pulse a cycle, from cycle `first`, at the given offsets."""
    e = 1e-12
    pts = [(0.0, 0.0)]
    for n, off in enumerate(offsets):
        tc = (first + n + 1) * T + off
        pts += [(tc - PULSE_W / 2 - e, 0.0), (tc - PULSE_W / 2 + e, amp),
                (tc + PULSE_W / 2 - e, amp), (tc + PULSE_W / 2 + e, 0.0)]
    p = [(t, vcm + v / 2) for t, v in pts]
    n = [(t, vcm - v / 2) for t, v in pts]
    return f"VIP inp 0 {pwl(p)}\nVIN inn 0 {pwl(n)}\n"


def instance(i, g, ios, tag="", load=True):
    """One integrator with its own supply source (for its power) and the stand-in load."""
    bits = " ".join(vsrc((ios >> k) & 1) for k in (4, 3, 2, 1, 0))
    return (f"VDD{i} vdda{i} 0 {{vdd}}\n"
            f"X{i} inp{tag} inn{tag} outp{i} outn{i} int rstb {vsrc(g[0] == '1')} {vsrc(g[1] == '1')} "
            f"{bits} vcmh vdda{i} 0 integ\n" + (LOAD.format(i=i) if load else ""))


def deck(c, wd, body, ncyc, vectors, cells, ic):
    tstop = (ncyc + 1) * T
    ics = "".join(f".ic v(x{i}.vtb)={v:.4f}\n" for i, v in ic.items())
    return f"""* integ block bench (generated by bench/blocks/integ.py)
.include {common.header(wd, c)}
.include {common.cells(wd, list(cells))}
VDDA vdda 0 {{vdd}}
VCMH vcmh 0 0.45
* the operating point starts in gmin stepping (doc/notes/ctle-op-singular.md: a zero pivot at an OSDI
* instance's inner node otherwise stops the run, here with VTB set by .ic)
.options noopiter
{clocks()}{body}{ics}
.control
* 1 ps steps: the held values match 0.25 ps steps within 0.1 mV, at a third of the time
tran 1p {tstop:.5e}
linearize {" ".join(vectors)}
wrdata out.txt {" ".join(vectors)}
.endc
.end
"""


def simulate(c, tag, body, ncyc, vectors, insts, cells=("integ",), ic=None):
    """Run one deck; the tail line INTI of every instance in insts is saved too, and d["tread<i>"] holds
    instance i's read time in each cycle (from the window start)."""
    vectors = vectors + [f"v(x{i}.inti)" for i in insts]
    wd = common.rundir("integ", c, tag)
    common.run(deck(c, wd, body, ncyc, vectors, cells, ic or {}), wd)
    a = np.array(common.read_wrdata(wd / "out.txt"))
    t = a[:, 0]
    d = {v: a[:, 2 * k + 1] for k, v in enumerate(vectors)}
    for i in insts:
        d[f"tread{i}"] = [tail_done(t, d[f"v(x{i}.inti)"], c["vdd"], n) + GUARD for n in range(ncyc)]
    return t, d


def tail_done(t, y, vdd, n):
    """Completed fall of a tail line INTI in cycle n, from the window start: the line through its falling
    90 % and 10 % crossings (the first after mid-window) taken to zero."""
    t0 = (n + 1) * T
    m = (t >= t0 + W / 2) & (t <= t0 + T)
    tc, yc = t[m], y[m]
    cross = []
    for lev in (0.9 * vdd, 0.1 * vdd):
        k = np.nonzero((yc[:-1] >= lev) & (yc[1:] < lev))[0]
        if len(k) == 0 or yc[0] < 0.9 * vdd:
            raise common.BenchError(f"tail line INTI: no full fall in cycle {n}")
        k = k[0]
        cross.append(tc[k] + (lev - yc[k]) * (tc[k + 1] - tc[k]) / (yc[k + 1] - yc[k]))
    t90, t10 = cross
    return t10 + (t10 - t90) / 8 - t0


def at(t, y, tt):
    return float(np.interp(tt, t, y))


def held(t, d, i, n):
    """Held difference and CM of instance i in cycle n, read 15 ps after its INTI's completed fall."""
    ts = (n + 1) * T + d[f"tread{i}"][n]
    vp, vn = at(t, d[f"v(outp{i})"], ts), at(t, d[f"v(outn{i})"], ts)
    return vp - vn, (vp + vn) / 2


def droop(t, d, i, cycles):
    """Largest change of the held difference of instance i from the read time to the end of hold."""
    worst = 0.0
    for n in cycles:
        a = held(t, d, i, n)[0]
        tt = np.linspace((n + 1) * T + d[f"tread{i}"][n], (n + 1) * T + T_END, 200)
        dd = np.interp(tt, t, d[f"v(outp{i})"] - d[f"v(outn{i})"])
        worst = max(worst, float(np.max(np.abs(dd - a))))
    return worst


def ladder():
    """Cycles of +-a at each amplitude of AMPS (the window and hold see the same level)."""
    cyc = []
    for a in AMPS:
        cyc += [(a, a), (-a, -a)]
    return cyc


def main_run(c):
    """G = 10 from the operating point: CM loop settling, ladder, residue, droop (hold input flips)."""
    cyc = [(0.0, 0.0)] * SETTLE + ladder()
    res0 = len(cyc)
    cyc += [(0.0, 0.0), (0.0, 0.0), (NOMINAL, NOMINAL), (0.0, 0.0), (0.0, 0.0), (-NOMINAL, -NOMINAL),
            (0.0, 0.0), (0.0, 0.0)]
    cyc += [(NOMINAL, -NOMINAL), (-NOMINAL, NOMINAL), (NOMINAL, NOMINAL), (-NOMINAL, -NOMINAL),
            (NOMINAL, -NOMINAL), (0.0, NOMINAL)]
    body = inputs(cyc, 0.50) + instance("10", "10", 16)
    vec = ["v(outp10)", "v(outn10)", "i(VDD10)", "i(VINT)", "i(VRST)", "v(x10.vtb)"]
    t, d = simulate(c, "main", body, len(cyc), vec, ["10"])
    return t, d, cyc, SETTLE, res0


def gains_run(c, vtb):
    """G = 00, 01, 11 on the ladder, each loop started at the settled VTB."""
    cyc = [(0.0, 0.0)] * SETTLE_IC + ladder()
    body = inputs(cyc, 0.50)
    for g in ("00", "01", "11"):
        body += instance(g, g, 16)
    vec = [f"v(out{s}{g})" for g in ("00", "01", "11") for s in "pn"]
    t, d = simulate(c, "gains", body, len(cyc), vec, ["00", "01", "11"],
                    ic={g: vtb for g in ("00", "01", "11")})
    return t, d, SETTLE_IC


def drift_run(c, vtb):
    """G = 10 at input CM 0.47 and 0.53 V: the loop settles from the nominal VTB, then +-250 mV."""
    cyc = [(0.0, 0.0)] * SETTLE + [(NOMINAL, NOMINAL), (-NOMINAL, -NOMINAL)]
    body = inputs(cyc, 0.47, "l") + inputs(cyc, 0.53, "h")
    body += instance("l", "10", 16, "l") + instance("h", "10", 16, "h")
    vec = [f"v(out{s}{i})" for i in "lh" for s in "pn"]
    t, d = simulate(c, "drift", body, len(cyc), vec, ["l", "h"], ic={"l": vtb, "h": vtb})
    return t, d, SETTLE


def trim_run(c, codes, vtb):
    """Integrators at the given IOS codes, G = 10, zero input."""
    body = inputs([(0.0, 0.0)] * SETTLE_IC, 0.50)
    for code in codes:
        body += instance(f"c{code}", "10", code)
    vec = [f"v(outpc{k})" for k in codes] + [f"v(outnc{k})" for k in codes]
    return simulate(c, f"trim{codes[0]}", body, SETTLE_IC, vec, [f"c{k}" for k in codes],
                    ic={f"c{k}": vtb for k in codes})


def aperture_run(c, vtb):
    """G = 10, one 10 ps pulse of 250 mV a cycle, stepped across the window."""
    offs = [p * 1e-12 for p in APERTURE_PS]
    ncyc = SETTLE_IC + len(offs) + 1
    body = pulse_inputs(SETTLE_IC, offs, NOMINAL, 0.50) + instance("ap", "10", 16)
    t, d = simulate(c, "aperture", body, ncyc, ["v(outpap)", "v(outnap)"], ["ap"], ic={"ap": vtb})
    return [held(t, d, "ap", SETTLE_IC + j)[0] for j in range(len(offs))]


def cin_run(c, vtb):
    """Input capacitance: charge from INP for a 20 mV step in the window and in the hold (one integrator)."""
    e = 1e-12
    tw = (SETTLE_IC + 1) * T + W / 2       # mid-window step
    th = (SETTLE_IC + 2) * T + 2 * W       # mid-hold step of the next cycle
    dv = 0.02
    p = [(0.0, 0.5), (tw - e, 0.5), (tw + e, 0.5 + dv), (th - e, 0.5 + dv), (th + e, 0.5 + 2 * dv)]
    body = f"VIP inp 0 {pwl(p)}\nVIN inn 0 0.5\n" + instance("q", "10", 16)
    t, d = simulate(c, "cin", body, SETTLE_IC + 3, ["i(VIP)"], ["q"], ic={"q": vtb})
    i = -d["i(VIP)"]

    def q(t0):
        m = (t > t0 - 3e-12) & (t < t0 + 3e-12)
        return np.trapezoid(i[m], t[m])
    return q(tw) / dv, q(th) / dv


def sacmp_run(c, vtb, tdone):
    """Droop + kickback with seven spice/sacmp.sp comparators on the outputs (ideal taps, LSB 60 mV); CKC's
    rise starts 15 ps after tdone, the tail line's completed fall (from the window start) in the main run."""
    cyc = [(0.0, 0.0)] * SETTLE_IC
    d0 = len(cyc)
    cyc += [(NOMINAL, -NOMINAL), (-NOMINAL, NOMINAL), (NOMINAL, NOMINAL), (-NOMINAL, -NOMINAL),
            (0.03, 0.03), (-0.03, -0.03), (0.0, 0.0)]
    lsb = 0.06
    ck_rise = tdone + GUARD + TR / 2   # 50 % point: the rise starts 15 ps after INTI's completed fall (R4)
    ck = f"PULSE(0 {{vdd}} {T + ck_rise - TR / 2:.5e} {TR:.5e} {TR:.5e} {3 * W - ck_rise - TR:.5e} {T:.5e})"
    body = inputs(cyc, 0.50) + instance("s", "10", 16, load=False)
    body += f"VCK ck 0 {ck}\nCw_outps outps 0 {{wl*0.5f}}\nCw_outns outns 0 {{wl*0.5f}}\n"
    for j in range(1, 8):
        body += f"VT{j} t{j} 0 {0.45 + (j - 4) * lsb / 2:.4f}\n"
    for j in range(1, 8):
        body += (f"XC{j} outps outns t{j} t{8 - j} ck 0 dp{j} dn{j} vdda 0 0 0 0 0 vdda 0 sacmp\n"
                 f"Cw_dp{j} dp{j} 0 {{wl*0.5f}}\nCw_dn{j} dn{j} 0 {{wl*0.15f}}\n")
    t, d = simulate(c, "sacmp", body, len(cyc), ["v(outps)", "v(outns)"], ["s"], ("integ", "sacmp"),
                    ic={"s": vtb})
    # this deck's own tail line must have completed its fall by CKC's rise start less the guard
    late = max(d["treads"][n] for n in range(d0, len(cyc))) - (ck_rise - TR / 2)
    if late > 0.5e-12:
        raise common.BenchError(f"sacmp case: CKC rises {late * 1e12:.1f} ps inside the R4 guard")
    d["treads"] = [ck_rise - TR / 2] * len(cyc)   # read at CKC's rise start, as the comparators see it
    return droop(t, d, "s", range(d0, len(cyc)))


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--sacmp", action="store_true", help="also run droop + kickback on seven sacmp cells")
    args = ap.parse_args()
    c = common.corner(args.corner)
    vdd = c["vdd"]
    try:
        t, d, cyc, lad0, res0 = main_run(c)
        ncyc = len(cyc)
        vtb = at(t, d["v(x10.vtb)"], SETTLE * T)
        pool = ThreadPoolExecutor(max_workers=2)
        jobs = {"trim0": pool.submit(trim_run, c, list(range(0, 16)), vtb),
                "trim16": pool.submit(trim_run, c, list(range(16, 32)), vtb),
                "gains": pool.submit(gains_run, c, vtb), "drift": pool.submit(drift_run, c, vtb),
                "aperture": pool.submit(aperture_run, c, vtb), "cin": pool.submit(cin_run, c, vtb)}
        tdone = max(d["tread10"][SETTLE:ncyc]) - GUARD
        common.figure("inti_done_ps", tdone * 1e12, "{:.1f}")
        if args.sacmp:
            jobs["sacmp"] = pool.submit(sacmp_run, c, vtb, tdone)
        h = {"10": [held(t, d, "10", n) for n in range(ncyc)]}

        # CM loop settling from the operating point (G = 10, zero input)
        cm = [h["10"][n][1] for n in range(SETTLE)]
        settle = next(n for n in range(SETTLE) if all(abs(x - cm[-1]) < 0.005 for x in cm[n:]))
        common.figure("cm_settle_cycles", settle)
        common.figure("held_cm_zero_v", cm[-1], "{:.4f}")
        common.figure("vtb_v", vtb, "{:.4f}")

        # gain at +-250 mV and small signal (+-50 mV), each G
        tg, dg, lg = jobs["gains"].result()
        for g in ("00", "01", "11"):
            h[g] = [held(tg, dg, g, n) for n in range(lg + 2 * len(AMPS))]
        k = 2 * AMPS.index(NOMINAL)
        for g in GAINS:
            l0 = lad0 if g == "10" else lg
            hp, hn = h[g][l0 + k][0], h[g][l0 + k + 1][0]
            common.figure(f"gain_g{g}", (hp - hn) / (2 * NOMINAL), "{:.4f}")
            common.figure(f"gain_small_g{g}", (h[g][l0][0] - h[g][l0 + 1][0]) / (2 * AMPS[0]), "{:.4f}")
        k += lad0
        hp, hn = h["10"][k][0], h["10"][k + 1][0]
        common.figure("held_pos_mv", hp * 1e3, "{:.1f}")
        common.figure("held_neg_mv", hn * 1e3, "{:.1f}")
        common.figure("held_cm_v", (h["10"][k][1] + h["10"][k + 1][1]) / 2, "{:.4f}")

        # 1 dB compression of the held difference (G = 10), against the small-signal gain
        g0 = (h["10"][lad0][0] - h["10"][lad0 + 1][0]) / (2 * AMPS[0])
        held_l = [(h["10"][lad0 + 2 * j][0] - h["10"][lad0 + 2 * j + 1][0]) / 2 for j in range(len(AMPS))]
        comp = [20 * np.log10(hl / (g0 * a)) for hl, a in zip(held_l, AMPS)]
        p1 = None
        for j in range(1, len(AMPS)):
            if abs(comp[j]) >= 1.0 > abs(comp[j - 1]):
                f = (1.0 - abs(comp[j - 1])) / (abs(comp[j]) - abs(comp[j - 1]))
                p1 = held_l[j - 1] + f * (held_l[j] - held_l[j - 1])
                break
        if p1 is None:
            print(f"# held stays within 1 dB of the small-signal line up to +-{AMPS[-1] * 1e3:.0f} mV input",
                  flush=True)
            common.figure("compression_max_held_mv", held_l[-1] * 1e3, "{:.1f}")
            common.figure("compression_at_max_db", comp[-1], "{:.3f}")
        else:
            common.figure("compression_1db_held_mv", p1 * 1e3, "{:.1f}")
        common.figure("compression_at_240mv_db", float(np.interp(0.240, held_l, comp)), "{:.3f}")

        # residue: a zero-input cycle after +-250 mV against one after zero
        base = h["10"][res0 + 1][0]
        r1 = (h["10"][res0 + 3][0] - base) / (h["10"][res0 + 2][0] - base)
        base = h["10"][res0 + 4][0]
        r2 = (h["10"][res0 + 6][0] - base) / (h["10"][res0 + 5][0] - base)
        common.figure("residue_pct", 100 * max(abs(r1), abs(r2)), "{:.3f}")

        # droop + kickback over every cycle after settling (G = 10), stand-in load
        common.figure("droop_kick_mv", droop(t, d, "10", range(SETTLE, ncyc)) * 1e3, "{:.2f}")

        # input CM drift: held CM and gain at 0.47 and 0.53 V
        td, dd, sd = jobs["drift"].result()
        for i, name in (("l", "047"), ("h", "053")):
            hd = [held(td, dd, i, n) for n in range(sd + 2)]
            common.figure(f"held_cm_vicm{name}_v", hd[sd - 1][1], "{:.4f}")
            common.figure(f"gain_vicm{name}", (hd[sd][0] - hd[sd + 1][0]) / (2 * NOMINAL), "{:.4f}")

        # power of one integrator over the cycles after settling (G = 10), and the clock loads
        m = (t >= (SETTLE + 1) * T) & (t < (ncyc + 1) * T)
        common.figure("power_mw", -np.trapezoid(d["i(VDD10)"][m], t[m]) / (t[m][-1] - t[m][0]) * vdd * 1e3,
                      "{:.4f}")
        q_int = np.trapezoid(np.clip(-d["i(VINT)"][m], 0, None), t[m]) / (ncyc - SETTLE)
        q_rst = np.trapezoid(np.clip(-d["i(VRST)"][m], 0, None), t[m]) / (ncyc - SETTLE)
        common.figure("int_load_ff", q_int / vdd * 1e15, "{:.2f}")
        common.figure("rstb_load_ff", q_rst / vdd * 1e15, "{:.2f}")

        # offset trim: input-referred offset added by each code, against code 16
        held_os = []
        for job in (jobs["trim0"], jobs["trim16"]):
            t2, d2 = job.result()
            for name in sorted({v[6:-1] for v in d2 if v.startswith("v(outp")}, key=lambda x: int(x[1:])):
                held_os.append(held(t2, d2, name, SETTLE_IC - 1)[0])
        ref = held_os[16]
        os_in = [-(x - ref) / g0 for x in held_os]   # the input that zeroes the output moves by -held/gain
        steps = np.diff(os_in)
        common.figure("trim_code16_held_mv", ref * 1e3, "{:.2f}")
        common.figure("trim_min_mv", os_in[0] * 1e3, "{:.2f}")
        common.figure("trim_max_mv", os_in[31] * 1e3, "{:.2f}")
        common.figure("trim_step_min_mv", float(np.min(steps)) * 1e3, "{:.3f}")
        common.figure("trim_step_max_mv", float(np.max(steps)) * 1e3, "{:.3f}")
        common.figure("trim_monotonic", int(bool(np.all(steps > 0))))

        # aperture: held value against the pulse position (ps from the INT 50 % rise)
        ap = jobs["aperture"].result()
        for p, v in zip(APERTURE_PS, ap):
            common.figure(f"aperture_mv_at_{'m' if p < 0 else 'p'}{abs(p):02d}ps", v * 1e3, "{:.2f}")
        a = np.array(ap)
        above = [p for p, v in zip(APERTURE_PS, a) if v >= a.max() / 2]
        common.figure("aperture_width_ps", above[-1] - above[0] + 5 if above else 0)
        common.figure("aperture_centre_ps", float(np.sum(np.array(APERTURE_PS) * a) / np.sum(a)), "{:.2f}")

        cw, ch = jobs["cin"].result()
        common.figure("input_cap_window_ff", cw * 1e15, "{:.2f}")
        common.figure("input_cap_hold_ff", ch * 1e15, "{:.2f}")

        if args.sacmp:
            common.figure("droop_kick_sacmp_mv", jobs["sacmp"].result() * 1e3, "{:.2f}")
        pool.shutdown()
        common.figure("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime, "{:.1f}")
    except common.BenchError as e:
        common.die(str(e), 1)


if __name__ == "__main__":
    main()
