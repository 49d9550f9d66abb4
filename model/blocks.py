"""Block runs of the model at one corner (architecture, section 6): ngspice decks through the corner's
header and cell netlist (bench/common.py: $SIGNOFF_HEADER and $SIGNOFF_NETLIST under signoff).

ctle_ac     rx_bias, rx_term (+ 10 fF * wl pad wires) and the CTLE at EQ = 3 in the lane's load (four
            integrator inputs, one integrating and three holding or resetting, with their capacitance
            from the aperture run, + 6 fF * wl a side), the pads driven differentially: the CTLE's transfer
            from the pad differential to its output, the receiver's differential pad admittance (for the
            channel's far end), the output CM and the ladder's LSB, on the channel's .ac grid.
ctle_noise  the same deck with each pad behind 50 ohm (the line) and .noise of v(outp, outn): the CTLE's
            output noise density (with the termination's and the line's), default Sparse solver (.options
            sparse; KLU breaks .noise).
clock_codes slice 0's clock path as in the lane (PH0 and PH1 from PULSE sources behind 100 ohm, 15 ps
            10-90 % edges, 6 fF * wl on each pin, VBCK from rx_bias, two ckbufs on one code, phgen, INT
            and RSTB loaded by a real integrator, CKC by seven sacmp CK pins (6.1 fF with wire, as
            bench/lane.py's clock_path), CKR 2.5 fF): the code steps 0..63 in one transient (each code
            settles one period and is read on the next), PH pin to INT rise, PH1 pin to INT fall, INT
            fall to CKC rise.
aperture    the same clock path at code 32 driving a real integrator (G = 10, IOS = 16) whose outputs
            carry seven real comparators clocked by CKC on the ladder's taps (the slice's flash), inputs
            from ideal sources at the CTLE's output CM: zero-input cycles (the held offset), then one
            short pulse a cycle, its position stepped across the window (pulses tile: their sum is a
            constant input), then long runs at several levels (compression). The held difference is
            read at CKC's rise, as the lane bench reads it.
"""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import common  # noqa: E402
import tx  # noqa: E402  (bench/tx.py: bsrc_pwl, a B source through a waveform's corners)

UI = 62.5e-12
T_CK = 4 * UI
CK_EDGE = 15e-12 / 0.8          # 0-100 % of a 15 ps 10-90 % edge (bench/lane.py)
CK_FIRST = 0.1e-9               # PH0's first mid-rise at the source (bench/lane.py)
DF, F_MAX = 50e6, 50e9          # the channel's .ac grid (bench/channel.py)
C_INT_IN = 1.5e-15              # F: one integrator input as the CTLE block bench takes it; the model's CTLE
                                # runs use the input capacitance measured in its aperture run
G_CODE = "10"                   # the lane's gain code (bench/lane.py CONTROLS)
IOS = 16                        # the lane's integrator offset code
N_SETTLE = 24                   # cycles for the integrator's CM loop from the operating point: with the
                                # flash it closes ~0.1 of its error a cycle (held CM at tt 0.444 V after 2
                                # cycles, 0.483 V after 24, 0.488 V settled; doc/notes/model-cm-settling.md);
                                # a line through the zero cycles before and after the pulses takes off the
                                # held offset's remaining drift
AP_BEFORE, AP_AFTER = 24e-12, 12e-12    # pulses from INT's estimated rise - 24 ps to CKC's rise + 12 ps (from
                                # rise - 9 ps to read - 2 ps, 55 cycles instead of 61, the pulses left out held
                                # 0.00-0.01 % of the aperture each, but the gain moved 0.2 % through the
                                # baseline's fit and at ss with wl 2 slice 2's centre code 43 -> 42: not taken,
                                # note "Model: the build's CPU and its own offset and noise runs")
AP_STEP = 5e-12                 # s: pulse width and step (the 4 ps tiles of a first run, averaged over 6 ps
                                # tiles, moved the pooled eye by -0.8 % at tt: 5 ps resolves the shape)
AP_OPTIONS = "noopiter gminsteps=0 klu rshunt=1e9"  # KLU, its operating point by source stepping (note "Lane:
                                # the operating point under KLU"); 1 Gohm shunts as the code sweep
AP_BSRC = False                 # PH0 and PH1 as PULSE sources in the aperture run, its window figures the mean
AP_MAXSTEP = 1e-12              # over the time points, at 1 ps, as before. B sources (True), time averages and
                                # 2 ps: 0.48 of the iterations, every held value within 0.76 mV of 1 ps, the gain
                                # within 0.03 % at tt and 0.05 % at ss, but the logic's trained codes at tt moved
                                # (21 21 21 22 -> 21 20 21 21) with the slice table's cursors (up to 0.81 mV):
                                # not taken until the lane is run on them (note "Model: the build's CPU and
                                # its own offset and noise runs")
AP_AMP = 0.30                   # V differential: small signal (held ~20 mV for a 5 ps pulse)
AP_EDGE = 1e-12                 # s: the pulses' linear edges (adjacent pulses overlap on them)
CLOCK_MAXSTEP = 2e-12           # s: the code sweep's largest time step
CLOCK_OPTIONS = "noopiter gminsteps=0 klu rshunt=1e9"  # the code sweep's options (as the aperture run)
CLOCK_BSRC = False              # PULSE and PWL sources in the code sweep, as before (as B sources: 10 % fewer
                                # iterations, delays within 0.04 ps; not run alone against the old at ss, wl 2)
LEVELS = [0.25, 0.5]            # V differential: long runs for the compression curve (held ~200, ~330 mV)


def ports(cellnet, cell):
    """The port names of `cell` in the netlist file that the deck includes (upper case, in order)."""
    words, on = [], False
    for line in Path(cellnet).read_text().split("\n"):
        w = line.split()
        if on:
            if w and w[0] == "+":
                words += w[1:]
                continue
            break
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1].lower() == cell:
            words, on = w[2:], True
    if not words:
        raise common.BenchError(f"no subckt {cell} in {cellnet}")
    return [p.upper() for p in words if "=" not in p]


def instance(cellnet, cell, name, nets):
    """An instance line of `cell` with its ports joined by name (nets: port -> net), so that the deck follows
    the included netlist's port order; a port with no net stops the run (a port list changed)."""
    p = ports(cellnet, cell)
    missing = [x for x in p if x not in nets]
    if missing:
        raise common.BenchError(f"{cell}: no net for port(s) {', '.join(missing)} (port list changed?)")
    return f"{name} " + " ".join(nets[x] for x in p) + f" {cell}"


BIAS_NETS = {"IREF": "iref", "VDDA": "vdda", "VSS": "0", "VCMT": "vcmt", "VBN": "vbn", "VCMH": "vcmh",
             "VRT": "vrt", "VRB": "vrb", "VBCK": "vbck", "LS1": "hi", "LS0": "lo", "CAL": "lo"}


def bits_of(code, width):
    return [(code >> b) & 1 for b in range(width - 1, -1, -1)]


def lv(b):
    return "hi" if b else "lo"


def bias_lines(cellnet, ladders=4):
    """rx_bias as in the lane (IREF 25 uA behind 200 kohm || 50 fF, LS = 10); `ladders` of the lane's four
    16 kohm ladders as one resistor (the others are real ladder cells in the deck)."""
    return ["VDDA vdda 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
            "Iiref 0 iref 25u", "Riref iref 0 200k", "Ciref iref 0 50f",
            instance(cellnet, "rx_bias", "Xbias", BIAS_NETS),
            f"RLAD vrt vrb {{{16 / ladders:.6g}k*rscale}}", "Cw_vbn vbn 0 {wl*6f}", "Cw_vcmt vcmt 0 {wl*6f}",
            "Cw_vcmh vcmh 0 {wl*6f}", "Cw_vrt vrt 0 {wl*6f}", "Cw_vrb vrb 0 {wl*6f}",
            "Cw_vbck vbck 0 {wl*6f}"]


def ctle_deck(c, wd, c_load, noise):
    cn = common.cells(wd, ['rx_bias', 'rx_term', 'ctle'])
    ctl = instance(cn, "ctle", "XC", {"INP": "inp", "INN": "inn", "OUTP": "outp", "OUTN": "outn", "VBN": "vbn",
                                      "EQ1": "hi", "EQ0": "hi", "CAL": "lo", "VDDA": "vdda", "VSS": "0"})
    term = instance(cn, "rx_term", "XT", {"INP": "inp", "INN": "inn", "VCMT": "vcmt", "VSS": "0"})
    lines = [f"* model: CTLE at EQ = 3 in the lane's load, corner {c['name']} (made by model/blocks.py)",
             f".include {common.header(wd, c)}", f".include {cn}",
             ".options noopiter" + (" sparse" if noise else "")] + bias_lines(cn)
    if noise:
        lines += ["VP sp vcmt dc 0 ac 0.5", "VN sn vcmt dc 0 ac -0.5",
                  "RSP sp inp 50", "RSN sn inn 50"]
    else:
        lines += ["VP inp vcmt dc 0 ac 0.5", "VN inn vcmt dc 0 ac -0.5"]
    lines += [term, "Cw_inp inp 0 {wl*10f}", "Cw_inn inn 0 {wl*10f}", ctl,
              f"CIP outp 0 {c_load:.6g}", f"CIN outn 0 {c_load:.6g}",
              "Cw_outp outp 0 {wl*6f}", "Cw_outn outn 0 {wl*6f}", ".control", "op",
              "let vocm = (v(outp)+v(outn))/2", "let lsb = (v(vrt)-v(vrb))/4", "let vcmh0 = v(vcmh)",
              "print vocm lsb vcmh0", "set wr_singlescale"]
    n = int(round(F_MAX / DF))
    if noise:
        lines += [f"noise v(outp,outn) VP lin {n} {DF:g} {F_MAX:g}", "setplot noise1",
                  "wrdata noise.txt onoise_spectrum", "setplot noise2", "let total = onoise_total",
                  "print total"]
    else:
        lines += [f"ac lin {n} {DF:g} {F_MAX:g}", "let vd = v(outp)-v(outn)",
                  "let vpd = v(inp)-v(inn)", "let id = (i(vn)-i(vp))/2",
                  "wrdata ac.txt vd vpd id"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ctle_ac(c, wd, c_load=4 * C_INT_IN):
    """(f, H, Y_pad, figures): H = V_out,d / V_pad,d and Y_pad the receiver's differential pad admittance."""
    Path(wd).mkdir(parents=True, exist_ok=True)
    log = common.run(ctle_deck(c, wd, c_load, False), wd, "ctle_ac")
    m = common.measures(log, ["vocm", "lsb", "vcmh0"])
    d = np.array(common.read_wrdata(Path(wd) / "ac.txt"))
    if d.shape[1] != 7:
        raise common.BenchError(f"{wd}/ac.txt: {d.shape[1]} columns, expected 7")
    f = d[:, 0]
    vd, vpd, idd = d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4], d[:, 5] + 1j * d[:, 6]
    return f, vd / vpd, idd / vpd, m


def ctle_noise(c, wd, c_load=4 * C_INT_IN):
    """(f, S): one-sided output noise density of v(outp,outn) (V^2/Hz) with the pads behind 50 ohm."""
    Path(wd).mkdir(parents=True, exist_ok=True)
    log = common.run(ctle_deck(c, wd, c_load, True), wd, "ctle_noise")
    m = common.measures(log, ["total"])
    d = np.array(common.read_wrdata(Path(wd) / "noise.txt"))
    return d[:, 0], d[:, 1] ** 2, m["total"]


def code_nets(code):
    """Trim-code nets T5..T0: six net names as given, or 'hi'/'lo' for a code."""
    nets = code.split() if isinstance(code, str) else [lv(b) for b in bits_of(code, 6)]
    return {f"T{5 - i}": n for i, n in enumerate(nets)}


def clock_points(td, tstop):
    """(time, level) corners of PULSE(0 1 td CK_EDGE CK_EDGE T_CK/2 - CK_EDGE T_CK) up to tstop."""
    pts, t, pw = [(0.0, 0.0)], td, T_CK / 2 - CK_EDGE
    while t < tstop:
        pts += [(t, 0.0), (t + CK_EDGE, 1.0), (t + CK_EDGE + pw, 1.0), (t + 2 * CK_EDGE + pw, 0.0)]
        t += T_CK
    return pts


def clock_lines(cn, code, sacmp_ck, both=True, tstop=None):
    """PH0 and PH1 as in the lane (skew 0 and +1 ps, bench/lane.py), ckbufs on `code` (six net names or a
    code), phgen, and its loads except INT and RSTB, which the caller's integrator takes. both=False: PH0's
    buffer only, phgen's B input low (INT then follows A). With tstop, the PH sources are B sources through
    the PULSE's corners up to tstop (no breakpoints: ngspice restarts at a tenth of the step after each
    one, ~4 extra time points an edge), as the lane's clocks (bench/lane.py SOURCES)."""
    out = [] if both else ["Vckb ckb 0 0"]
    for n, k, skew in (("a", 0, 0.0), ("b", 1, 1e-12))[:2 if both else 1]:
        td = CK_FIRST + k * UI + skew - CK_EDGE / 2
        src = (tx.bsrc_pwl(n, f"p{n}s", clock_points(td, tstop), "{vdd} * ") if tstop else
               f"V{n} p{n}s 0 PULSE(0 {{vdd}} {td:.6g} {CK_EDGE:.6g} {CK_EDGE:.6g} "
               f"{T_CK / 2 - CK_EDGE:.6g} {T_CK:.6g})")
        out += [src, f"R{n} p{n}s p{n} 100", f"Cp{n} p{n} 0 {{wl*6f}}",
                instance(cn, "ckbuf", f"Xck{n}", {"CKI": f"p{n}", "CKO": f"ck{n}", "VBCK": "vbck",
                                                  "VDDA": "vddck", "VSS": "0", **code_nets(code)}),
                f"Cck{n} ck{n} 0 {{wl*0.5f}}"]
    out += ["VDDCK vddck 0 {vdd}",
            instance(cn, "phgen", "Xp", {"A": "cka", "B": "ckb", "INT": "int", "RSTB": "rstb", "CKC": "ckc",
                                         "CKR": "ckr", "VDDA": "vddck", "VSS": "0"}),
            "Cckr ckr 0 2.5f"]
    # the clock nets' values at t = 0 (every PH source low) as a first guess for the operating point:
    # without it gmin stepping met a singular matrix at cka (tt, phgen of 05:13), and bench/common.py fails
    # a run on that warning even when the stepping completes (doc/notes/model-op-singular.md)
    out.append(".nodeset v(pa)=0 v(cka)=0 v(int)=0 v(rstb)=0 v(ckc)=0 v(ckr)=0")
    if sacmp_ck:
        out += ["Cw_int int 0 {wl*0.5f}", "Cw_rstb rstb 0 {wl*0.5f}", "Cw_ckc ckc 0 {wl*0.5f}"]
    else:
        out.append("Cckc ckc 0 12.1f")             # seven sacmp CK pins of 1.65 fF and 0.5 fF of wire (the CK-pin contract)
    return out


def integ_line(cn, inp="inp", inn="inn"):
    nets = {"INP": inp, "INN": inn, "OUTP": "hp", "OUTN": "hn", "INT": "int", "RSTB": "rstb",
            "VCMH": "vcmh", "VDDA": "vdda", "VSS": "0"}
    nets.update({f"G{1 - i}": lv(b) for i, b in enumerate(bits_of(int(G_CODE, 2), 2))})
    nets.update({f"IOS{4 - i}": lv(b) for i, b in enumerate(bits_of(IOS, 5))})
    return [instance(cn, "integ", "Xi", nets), "Cw_hp hp 0 {wl*0.5f}", "Cw_hn hn 0 {wl*0.5f}"]


def flash_lines(cn):
    """The slice's ladder and seven comparators on the held pair, as in spice/slice.sp (trim code 32)."""
    out = [instance(cn, "ladder", "Xlad", {"VRT": "vrt", "VRB": "vrb", "VSS": "0",
                                           **{f"R{j}": f"t{j}" for j in range(1, 8)}})]
    for j in range(1, 8):
        nets = {"INP": "hp", "INN": "hn", "REFP": f"t{j}", "REFN": f"t{8 - j}", "CK": "ckc", "CAL": "lo",
                "OUTP": f"d{j}", "OUTN": f"on{j}", "VDDA": "vdda", "VSS": "0", **code_nets(32)}
        out += [instance(cn, "sacmp", f"Xc{j}", nets),
                f"Cw_d{j} d{j} 0 {{wl*0.5f}}", f"Cw_on{j} on{j} 0 {{wl*0.15f}}",
                f"Cw_t{j} t{j} 0 {{wl*0.5f}}"]
    return out


def clock_codes_deck(c, wd, codes, both):
    """One transient of the clock path alone, loaded as bench/lane.py's clock_path (INT 2.5 fF, RSTB 2 fF,
    CKC 6.1 fF, CKR 2.5 fF with wire; VBCK from 10 uA into the contract's diode); both=False: PH0's buffer
    alone (phgen's B low), for PH0 to INT's rise; PH1's buffer is the same cell with the same load on the
    same code, so INT's fall moves with the code as INT's rise does. Code i is set 35 ps
    before PH0's rise of period 2i + LEAD, settles for that period and is read in the next (a code set
    while an edge is in flight spoils that edge: one period a code gave steps of -0.3 and +2.3 ps at the
    thermometer codes)."""
    vdd = c["vdd"]
    lead = 4
    lines = [f"* model: slice 0's clock path over the trim codes, corner {c['name']} (made by model/blocks.py)",
             f".include {common.header(wd, c)}",
             f".include {(cn := common.cells(wd, ['ckbuf', 'phgen']))}",
             "* gmin stepping, and 1 Gohm from every node (switched-off trim cells need a DC path,",
             "* doc/notes/ckbuf-op-singular.md)", f".options {CLOCK_OPTIONS}",
             "Vhi hi 0 {vdd}", "Vlo lo 0 0", "Ick vddck vbck 10u", "Nd vbck vbck 0 0 nmos_lvt l=20n nfin=2",
             "Cw_vbck vbck 0 {wl*6f}"]
    tstop = CK_FIRST + (lead + 2 * len(codes)) * T_CK
    for bit, net in zip(range(5, -1, -1), ("t5", "t4", "t3", "t2", "t1", "t0")):
        pts = [(0.0, vdd * ((codes[0] >> bit) & 1))]
        for i, k in enumerate(codes[1:], start=1):
            t = CK_FIRST + (lead + 2 * i) * T_CK - 35e-12
            v = vdd * ((k >> bit) & 1)
            if v != pts[-1][1]:
                pts += [(t, pts[-1][1]), (t + 5e-12, v)]
        lines.append(tx.bsrc_pwl(net, net, pts) if CLOCK_BSRC else
                     f"V{net} {net} 0 PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")")
    lines += clock_lines(cn, "t5 t4 t3 t2 t1 t0", False, both, tstop if CLOCK_BSRC else None)
    lines += ["Cint int 0 2.5f", "Crst rstb 0 2f"]
    v = "pa pb int ckc" if both else "pa int"
    lines += [".control", "set wr_singlescale", f"save {v}",
              f"tran 1p {tstop:.6e} 0 {CLOCK_MAXSTEP:g}", "rusage all", f"wrdata clk.txt {v}", ".endc", ".end", ""]
    return "\n".join(lines), lead


def crossings(t, v, level, rising):
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def clock_codes(c, wd, codes=tuple(range(64)), both=False):
    """Per code: PH0 pin rise to INT rise and the PH0 source's mid-rise to INT rise (the model's reference
    is the source, as the lane's timing is); with both buffers also PH1 pin rise to INT fall and INT fall
    to CKC rise (s)."""
    Path(wd).mkdir(parents=True, exist_ok=True)
    text, lead = clock_codes_deck(c, wd, list(codes), both)
    common.run(text, wd, "clk")
    return clock_codes_read(c, wd, codes, lead, both)


def clock_codes_read(c, wd, codes, lead, both=True):
    """The clock-path table from the code sweep's wrdata file."""
    d = np.array(common.read_wrdata(Path(wd) / "clk.txt"))
    t = d[:, 0]
    if both:
        pa, pb, it, ck = d[:, 1], d[:, 2], d[:, 3], d[:, 4]
    else:
        pa, it = d[:, 1], d[:, 2]
    h = c["vdd"] / 2
    if not both:
        pa_up, i_up = crossings(t, pa, h, True), crossings(t, it, h, True)
        out = {"code": [], "pin_int_rise": [], "src_int_rise": [], "pin_delay": []}
        for i, k in enumerate(codes):
            ts = CK_FIRST + (lead + 2 * i + 1) * T_CK
            a = pa_up[(pa_up > ts - 20e-12) & (pa_up < ts + 20e-12)]
            r = i_up[(i_up > ts) & (i_up < ts + 0.8 * T_CK)]
            if not (len(a) and len(r)):
                raise common.BenchError(f"clock path: no PH0 or INT rise at code {k}")
            out["code"].append(k)
            out["pin_int_rise"].append(r[0] - a[0])
            out["src_int_rise"].append(r[0] - ts)
            out["pin_delay"].append(a[0] - ts)
        return {k: np.array(v) for k, v in out.items()}
    pa_up, pb_up = crossings(t, pa, h, True), crossings(t, pb, h, True)
    i_up, i_dn, c_up = crossings(t, it, h, True), crossings(t, it, h, False), crossings(t, ck, h, True)
    out = {"code": [], "pin_int_rise": [], "pin_int_fall": [], "src_int_rise": [], "src_int_fall": [],
           "int_ckc": [], "pin_delay": []}
    for i, k in enumerate(codes):
        ts = CK_FIRST + (lead + 2 * i + 1) * T_CK           # PH0 source mid-rise of the read period
        a = pa_up[(pa_up > ts - 20e-12) & (pa_up < ts + 20e-12)]
        b = pb_up[(pb_up > ts + UI - 20e-12) & (pb_up < ts + UI + 20e-12)]
        r = i_up[(i_up > ts) & (i_up < ts + 0.8 * T_CK)]
        if not (len(a) and len(b) and len(r)):
            raise common.BenchError(f"clock path: no PH or INT edge at code {k}")
        fl = i_dn[(i_dn > r[0]) & (i_dn < r[0] + T_CK / 2)]
        cu = c_up[(c_up > fl[0]) & (c_up < fl[0] + T_CK / 2)] if len(fl) else []
        if not (len(fl) and len(cu)):
            raise common.BenchError(f"clock path: no INT fall or CKC rise at code {k}")
        out["code"].append(k)
        out["pin_int_rise"].append(r[0] - a[0])
        out["pin_int_fall"].append(fl[0] - b[0])
        out["src_int_rise"].append(r[0] - ts)
        out["src_int_fall"].append(fl[0] - (ts + UI + 1e-12))
        out["int_ckc"].append(cu[0] - fl[0])
        out["pin_delay"].append(a[0] - ts)
    return {k: np.array(v) for k, v in out.items()}


def pwl(points):
    return "PWL(" + " ".join(f"{t:.12e} {v:.6g}" for t, v in points) + ")"


def aperture_plan(rise, read):
    """Cycles of the aperture run: (kind, value) with kind 'zero', 'pulse' (position s), 'level' (V) or
    'after' (zero input after the last level);
    rise and read: estimates of INT's rise and CKC's rise after PH0's source mid-rise."""
    cyc = [("zero", 0.0)] * N_SETTLE
    first = AP_STEP * np.floor((rise - AP_BEFORE) / AP_STEP)
    cyc += [("pulse", p) for p in np.arange(first, read + AP_AFTER, AP_STEP)]
    cyc += [("zero", 0.0)] * 2
    for i, v in enumerate(LEVELS):
        cyc += [("level", v), ("level", -v)]
        if i == 0:
            # zero input after the -0.25 V run (held ~ -200 mV at tt, the lane's long-run level): the
            # share of the held value that the reset leaves in the next cycle
            cyc += [("after", 0.0)]
    return cyc


def aperture_deck(c, wd, vcm, cyc, flash, maxstep, options=None, bsrc=None):
    """Cycle m spans [CK_FIRST + m T_CK - 50 ps, + T_CK): its PH0 source mid-rise at CK_FIRST + m T_CK."""
    e = AP_EDGE / 2
    pts = [(0.0, 0.0)]
    for m, (kind, val) in enumerate(cyc):
        t0 = CK_FIRST + m * T_CK
        if kind == "pulse":
            a, b = t0 + val, t0 + val + AP_STEP
            pts += [(a - e, 0.0), (a + e, AP_AMP), (b - e, AP_AMP), (b + e, 0.0)]
        elif kind == "level":
            # from the middle of the reset before the window to the end of this cycle's hold
            a, b = t0 + 30e-12 - T_CK / 4, t0 + T_CK - 45e-12
            pts += [(a - 2 * e, 0.0), (a + 2 * e, val), (b - 2 * e, val), (b + 2 * e, 0.0)]
    p = [(t, vcm + v / 2) for t, v in pts]
    n = [(t, vcm - v / 2) for t, v in pts]
    tstop = CK_FIRST + len(cyc) * T_CK
    lines = [f"* model: aperture of slice 0 referred to PH0's source, corner {c['name']} (made by model/blocks.py)",
             f".include {common.header(wd, c)}",
             f".include {(cn := common.cells(wd, ['rx_bias', 'ckbuf', 'phgen', 'integ', 'ladder', 'sacmp']))}",
             f".options {AP_OPTIONS if options is None else options}"] + bias_lines(cn, 3 if flash else 4)
    # the input pulses keep their PWL corners as breakpoints (a 1 ps step across a 1 ps edge would miss a
    # corner's area)
    lines += clock_lines(cn, 32, True, tstop=tstop if (AP_BSRC if bsrc is None else bsrc) else None)
    lines += [f"VIP inp 0 {pwl(p)}", f"VIN inn 0 {pwl(n)}"] + integ_line(cn)
    lines += flash_lines(cn) if flash else ["Cl_hp hp 0 7f", "Cl_hn hn 0 7f", "Cl_ckc ckc 0 11.55f"]
    lines += [".control", "set wr_singlescale",
              "save hp hn int ckc pa vrt vrb vcmh @n.xi.nip[gm] @n.xi.ncp[gm] @n.xi.ncp[ids] i(vip)",
              f"tran 1p {tstop:.6e} 0 {maxstep:.3g}", "rusage all",
              "wrdata ap.txt hp hn int ckc pa vrt vrb vcmh @n.xi.nip[gm] @n.xi.ncp[gm] @n.xi.ncp[ids] i(vip)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def aperture(c, wd, vcm, rise, read, flash=True, maxstep=AP_MAXSTEP):
    """Held values (V) of each cycle read at CKC's rise, with the plan, the clock edges and the
    integrator's operating figures in the window (pair and tail gm, tail current, CM drop)."""
    Path(wd).mkdir(parents=True, exist_ok=True)
    cyc = aperture_plan(rise, read)
    common.run(aperture_deck(c, wd, vcm, cyc, flash, maxstep), wd, "ap")
    return aperture_read(c, wd, cyc)


def integral(t, y, a, b):
    """The integral of y(t) from a to b, trapezoidal on the run's points with y interpolated at a and b."""
    tt = np.concatenate([[a], t[(t > a) & (t < b)], [b]])
    return np.trapezoid(np.interp(tt, t, y), tt)


def aperture_read(c, wd, cyc, n_settle=N_SETTLE, time_avg=None):
    """The aperture run's held values and figures from its wrdata file; time_avg: the window's figures as
    time averages (default: with B-source clocks, AP_BSRC)."""
    time_avg = AP_BSRC if time_avg is None else time_avg
    d = np.array(common.read_wrdata(Path(wd) / "ap.txt"))
    t = d[:, 0]
    col = {n: d[:, i + 1] for i, n in enumerate(["hp", "hn", "int", "ckc", "pa", "vrt", "vrb", "vcmh",
                                                      "gm_in", "gm_tail", "id_tail", "i_vip"])}
    h = c["vdd"] / 2
    i_up, i_dn = crossings(t, col["int"], h, True), crossings(t, col["int"], h, False)
    c_up = crossings(t, col["ckc"], h, True)
    pa_up = crossings(t, col["pa"], h, True)
    held, cm, rise, fall, read = [], [], [], [], []
    for m in range(len(cyc)):
        t0 = CK_FIRST + m * T_CK
        r = i_up[(i_up > t0) & (i_up < t0 + 0.8 * T_CK)]
        fl = i_dn[(i_dn > t0) & (i_dn < t0 + T_CK)]
        cu = c_up[(c_up > t0 + UI) & (c_up < t0 + T_CK)]
        if not (len(r) and len(fl) and len(cu)):
            raise common.BenchError(f"aperture run: no INT or CKC edge in cycle {m}")
        rise.append(r[0] - t0)
        fall.append(fl[0] - t0)
        read.append(cu[0] - t0)
        vp, vn = np.interp(cu[0], t, col["hp"]), np.interp(cu[0], t, col["hn"])
        held.append(vp - vn)
        cm.append((vp + vn) / 2)
    held = np.array(held)
    # operating figures over the settled zero-input cycles just before the pulses, inside the window: with
    # B-source clocks time averages; with PULSE clocks the mean over the time points, as the runs before
    # (their breakpoints bunch the points after PH0's falling corners in the window: 4 % on gm at tt;
    # note "Model: the build's CPU and its own offset and noise runs")
    spans = [(CK_FIRST + m * T_CK + rise[m] + 5e-12, CK_FIRST + m * T_CK + fall[m] - 5e-12)
             for m in range(n_settle - 4, n_settle)]
    win = np.zeros_like(t, bool)
    for a, b in spans:
        win |= (t > a) & (t < b)

    def window_mean(y):
        if not time_avg:
            return np.mean(np.abs(y[win]))
        return sum(integral(t, np.abs(y), a, b) for a, b in spans) / sum(b - a for a, b in spans)
    m0 = n_settle - 1
    t0 = CK_FIRST + m0 * T_CK
    cm_drop = c["vdd"] - cm[m0]
    # input capacitance of INP: the charge drawn at each pulse's rising edge (+AP_AMP/2), in the window
    # (pulse edge between INT's rise and fall) and in the hold (after INT's fall)
    c_win, c_hold = [], []
    for m, (kind, val) in enumerate(cyc):
        if kind != "pulse":
            continue
        t0 = CK_FIRST + m * T_CK
        te = t0 + val
        if time_avg:
            q = -integral(t, col["i_vip"], te - 3e-12, te + 3e-12)
        else:
            sel = (t > te - 3e-12) & (t < te + 3e-12)
            q = -np.trapezoid(col["i_vip"][sel], t[sel])
        if rise[m] + 5e-12 < val < fall[m] - 5e-12:
            c_win.append(q / (AP_AMP / 2))
        elif fall[m] + 5e-12 < val < read[m] - 5e-12:
            c_hold.append(q / (AP_AMP / 2))
    fig = {"c_in_window": float(np.median(c_win)) if c_win else float("nan"),
           "c_in_hold": float(np.median(c_hold)) if c_hold else float("nan"),
           "gm_in": float(window_mean(col["gm_in"])),
           "gm_tail": float(window_mean(col["gm_tail"])),
           "id_tail": float(window_mean(col["id_tail"])),
           "cm_drop": cm_drop, "held_cm": cm[m0],
           "t_window": float(np.mean(np.array(fall) - np.array(rise))),
           "lsb": float(np.mean((col["vrt"] - col["vrb"])[t > t0])) / 4,
           "pin_delay": float(np.mean(pa_up[pa_up > CK_FIRST + 2 * T_CK][:4]
                                       - (CK_FIRST + np.arange(2, 6) * T_CK))),
           "src_int_rise": float(np.mean(rise[n_settle - 4:n_settle])),
           "src_int_fall": float(np.mean(fall[n_settle - 4:n_settle])),
           "src_ckc": float(np.mean(read[n_settle - 4:n_settle]))}
    return cyc, held, fig
