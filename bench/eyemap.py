"""Bench `eyemap`: slice 0's eye map in transistors, replayed into rtl/eye_scan and set beside the model's eye.

Design review P3 and architecture sections 5-7. The statistical model is built at the corner first; it gives
the five trim codes of slice 0 that CI runs (its centre code, and at each edge of its open span the last
code it calls open and the first it calls closed; four where the span reaches code 0 or 63) and its own eye at those codes. Then one transistor deck a
code, side by side: the lane's transmitters, channel, board, termination, bias and CTLE (bench/lane.py's
deck), slice 0 whole at that code (spice/slice.sp), and slices 1-3 reduced to the loads they present
(`load_slice`, below; the 2 mV comparison with the whole lane is in note "eyemap: slices 1-3 as loads").
Each deck runs 132 of slice 0's cycles after the lane's lead-in, so slice 0 decides every one of the 127
PRBS7 positions. The reference of each decision is the transmitted bit at the latency measured on the centre
code's deck (what the checker's free-running generator gives after its lock there, design review P2).

Slice 0's codes and references at each run code are replayed into rtl/eye_scan (bench/eyescan.py); at the
codes not run, the replay is given the model's noiseless codes of the same bits (said in the printout).
A miss is a run code where the logic's eye map (open, lowest 1-code, highest 0-code) differs from the
model's for the same bits and code: the model's noiseless held values through the flash's nominal
thresholds (j - 4) LSB, the eye scan's rule. The model's statistical eye at the code (the lane's lags, its
noise, offset and jitter) is printed beside: the least estimated error rate over the seven thresholds.

    python3 bench/eyemap.py --corner tt [--codes 20,24 | --codes all] [--jobs 5] [--plot]
    python3 bench/eyemap.py --corner tt --compare-lane DIR --codes 20 --loads 20,18,20
                                          # slice 0's held values against a lane deck 0 run in DIR

Prints `name = number` (signoff adds `eyemap.`): misses, codes_run, per run code c the logic's map
(map_open_c, map_lo1_c, map_hi0_c), the model's (model_open_c, model_lo1_c, model_hi0_c) and its statistical
eye (model_log10_ber_c), scan_centre_code and scan_fail (rtl/eye_scan on the replay), model_centre_code,
latency_offset_bits and latency_offset_model_bits (the bit under slice 0's window w is 4 w + offset, measured
and by the model), reference_deck_errors, positions, deck_cpu_s, the decks' summed Newton iterations and
accepted and rejected time points (deck_iterations, deck_timepoints, deck_rejected), cpu_s; every miss as a
`# MISS` line. Exits non-zero with one line on stderr when a run fails, a deck has too few samples or
positions, or the replay fails.
"""
import argparse
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import lane  # noqa: E402
import prbs  # noqa: E402
import tx  # noqa: E402

sys.path.insert(0, str(common.ROOT))   # the repository's model/ package before bench/model.py
import model  # noqa: E402
from model import stateye  # noqa: E402

CELLS = lane.CELLS
UI, T_CK = lane.UI, lane.T_CK
N_SAMPLES = 132                 # slice 0's decisions kept a deck: 128 for the replay (16 words of 8) and spare
MIN_POSITIONS = 127             # every PRBS7 position at slice 0 (gcd(4, 127) = 1)
SCAN = 128                      # samples a code that rtl/eye_scan collects (COLLECT 16 words x 8)
JOBS = 5                        # decks at once: five codes a corner in CI
# Stand-ins of slices 1-3 (not parts of the IP): the loads they present to the shared nets.
C_FLASH_IN = 7 * 0.6e-15        # F: seven comparators' input gates on each held node (12 fins lvt each)
INT_EDGE = 10e-12               # s, 0-100 %: the ideal INT and RSTB edges of a load slice's integrator
RSTB_LAG = 10e-12               # s: RSTB falls this long after B's fall (phgen's two-stack pull-down)


def afe_ports():
    """rx_afe's port names, in order, from spice/rx_afe.sp."""
    text = common.include("spice/rx_afe.sp").read_text()
    m = re.search(r"^\.subckt\s+rx_afe\s+(.*?)\n(?!\+)", text, re.S | re.M)
    if not m:
        raise common.BenchError("spice/rx_afe.sp: no .subckt rx_afe line")
    return m.group(1).replace("\n+", " ").split()


def load_timing(m, codes):
    """Per load slice k (1..3): (INT rise after PHk's source mid-rise, INT width) at its code, from the
    model's clock-path table at the corner (PH source to INT rise, code by code) and its aperture run."""
    tab = m.codes_table
    ci = {int(k): i for i, k in enumerate(tab["code"])}
    width = m.aperture_fig["src_int_fall"] - m.aperture_fig["src_int_rise"]
    return {k: (float(tab["src_int_rise"][ci[codes[k]]]), float(width)) for k in (1, 2, 3)}


def load_points(k, rise, width, tstop, rstb):
    """(time, level) corners of load slice k's INT (rstb False) or RSTB (True), levels in [0, 1]."""
    pts = [(0.0, 1.0 if rstb else 0.0)]
    t0 = lane.CK_FIRST + k * UI + lane.SKEW_PS[k] * 1e-12 + rise
    e = INT_EDGE
    while t0 < tstop:
        if rstb:
            # RSTB = A or B: low from B's fall (INT's fall + 2 UI) to A's next rise (INT's next rise)
            a = t0 + width + 2 * UI + RSTB_LAG
            b = t0 + T_CK - e
            pts += [(a - e / 2, 1.0), (a + e / 2, 0.0), (b - e / 2, 0.0), (b + e / 2, 1.0)]
        else:
            pts += [(t0 - e / 2, 0.0), (t0 + e / 2, 1.0), (t0 + width - e / 2, 1.0), (t0 + width + e / 2, 0.0)]
        t0 += T_CK
    return pts


def afe_text(ports, timing, tstop):
    """rx_afe_em: rx_afe's ports; term, bias, CTLE and slice 0 as in rx_afe, slices 1-3 as loads."""
    P = {p: p for p in ports}
    lines = ["* rx_afe_em (made by bench/eyemap.py): rx_afe with slice 0 whole and slices 1-3 reduced to",
             "* the loads they present to the shared nets: each a transistor integrator (INT and RSTB from ideal",
             "* sources timed as phgen makes them at the slice's code) and a ladder, its flash's input gates as",
             "* capacitors; each of the six clock buffers of slices 1-3 as its two input switch devices on the PH",
             "* net (their gate load, channel tied to the rail). Unused outputs held at 0 through 1 Mohm."]
    lines += common.spice_words([".subckt", "rx_afe_em"] + ports)
    lines += ["Xterm RXP RXN VCMT VSS rx_term",
              "Xbias IREF VDDA VSS VCMT VBN VCMH VRT VRB VBCK LS1 LS0 CAL rx_bias",
              "Xctle RXP RXN ctp ctn VBN EQ1 EQ0 CAL VDDA VSS ctle"]
    s0 = (["Xs0", "ctp", "ctn", "PH0", "PH1", "VCMH", "VRT", "VRB", "VBCK", "G1", "G0"]
          + [f"IOS0_{b}" for b in range(4, -1, -1)] + [f"TRIM0_{b}" for b in range(5, -1, -1)]
          + [f"OS0_{j}_{b}" for j in range(1, 8) for b in range(5, -1, -1)]
          + ["CAL"] + [f"D0_{j}" for j in range(1, 8)] + ["CKR0", "VDDA", "VDDCK", "VSS", "slice"])
    lines += common.spice_words(s0)
    for k in (1, 2, 3):
        rise, width = timing[k]
        lines.append(f"* slice {k} as a load: INT rises {rise * 1e12:.2f} ps after PH{k}'s source mid-rise, "
                     f"{width * 1e12:.2f} ps wide")
        lines.append(tx.bsrc_pwl(f"int{k}", f"int{k}", load_points(k, rise, width, tstop, False), "{vdd} * "))
        lines.append(tx.bsrc_pwl(f"rst{k}", f"rstb{k}", load_points(k, rise, width, tstop, True), "{vdd} * "))
        lines += common.spice_words([f"Xi{k}", "ctp", "ctn", f"hp{k}", f"hn{k}", f"int{k}", f"rstb{k}", "G1", "G0"]
                                    + [f"IOS{k}_{b}" for b in range(4, -1, -1)] + ["VCMH", "VDDA", "VSS", "integ"])
        lines += [f"Xl{k} VRT VRB t{k}_1 t{k}_2 t{k}_3 t{k}_4 t{k}_5 t{k}_6 t{k}_7 VSS ladder",
                  f"Cf{k}p hp{k} 0 {C_FLASH_IN:.4g}", f"Cf{k}n hn{k} 0 {C_FLASH_IN:.4g}",
                  f"Cw_hp{k} hp{k} 0 {{wl*0.5f}}", f"Cw_hn{k} hn{k} 0 {{wl*0.5f}}",
                  f"Cw_int{k} int{k} 0 {{wl*0.5f}}", f"Cw_rstb{k} rstb{k} 0 {{wl*0.5f}}"]
        lines += [f"Cw_t{k}_{j} t{k}_{j} 0 {{wl*0.5f}}" for j in range(1, 8)]
        for j in range(1, 8):
            lines += [f"Rd{k}_{j} D{k}_{j} VSS 1meg"]
        lines.append(f"Rckr{k} CKR{k} VSS 1meg")
    # ckbuf A of slice k sits on PHk, ckbuf B of slice k on PH(k+1): without slice 0's two
    for k, ph in ((1, "PH1"), (1, "PH2"), (2, "PH2"), (2, "PH3"), (3, "PH3"), (3, "PH0")):
        n = f"{k}{ph[-1]}"
        lines += [f"Nckp{n} VDDCK {ph} VDDCK VDDCK pmos_slvt l=20n nfin=36   $ ckbuf input switch NP1w's gate",
                  f"Nckn{n} VSS {ph} VSS VSS nmos_slvt l=20n nfin=28        $ ckbuf input switch NN1w's gate"]
    lines += ["* CKW: PH0 through two inverters on VDDCK, as in rx_afe",
              "Nckw1n ckwb PH0 VSS VSS nmos_lvt l=20n nfin=2", "Nckw1p ckwb PH0 VDDCK VDDCK pmos_lvt l=20n nfin=2",
              "Nckw2n CKW ckwb VSS VSS nmos_lvt l=20n nfin=4", "Nckw2p CKW ckwb VDDCK VDDCK pmos_lvt l=20n nfin=4",
              "Cw_ckwb ckwb 0 {wl*0.15f}", "Cw_RXP RXP 0 {wl*10f}", "Cw_RXN RXN 0 {wl*10f}"]
    for n in ("ctp", "ctn", "PH0", "PH1", "PH2", "PH3", "CKW", "VCMH", "VRT", "VRB", "VBCK", "VBN", "VCMT",
              "IREF", "G1", "G0", "CAL", "EQ1", "EQ0", "LS1", "LS0"):
        lines.append(f"Cw_{n} {n} 0 {{wl*6f}}")
    missing = [p for p in ("RXP", "RXN", "PH0", "PH3", "CKW", "D3_7", "OS3_7_0", "TRIM3_0") if p not in P]
    if missing:
        raise common.BenchError(f"rx_afe's ports lack {missing}: bench/eyemap.py follows rx_afe's naming")
    lines += [".ends rx_afe_em", ""]
    return "\n".join(lines)


VECTORS = (["v(xafe.xs0.hp)", "v(xafe.xs0.hn)", "v(xafe.xs0.ckc)", "v(ckr0)"]
           + [f"v(d0_{j})" for j in range(1, 8)])


def plan(phase, trims):
    """The lane's deck 0 stimulus (bench/lane.py plan), long enough for N_SAMPLES of slice 0 after the
    lane's lead-in (its PRBS sequences start as deck 0's, so the first bits equal the lane deck's)."""
    t_start = lane.LEAD + phase
    n_ck = lane.N_SPARE + lane.N_LOCK + 4 * N_SAMPLES
    n_bits = int(np.ceil(lane.FLIGHT / UI)) + n_ck + 8
    return {"deck": 0, "t_start": t_start, "tstop": t_start + lane.FLIGHT + n_ck * UI + T_CK,
            "t_first": t_start + lane.FLIGHT + (lane.N_SPARE + lane.N_LOCK) * UI, "trims": list(trims),
            "victim": prbs.prbs(7, n_bits), "a": prbs.prbs(9, n_bits + 2), "b": prbs.prbs(11, n_bits + 2)}


def deck_text(p, c, hdr, cellnet, channel, afe_file):
    """bench/lane.py's deck with rx_afe_em in place of rx_afe and slice 0's vectors only."""
    return lane.deck_text(p, c, hdr, cellnet, channel, lane.MAXSTEP_PS * 1e-12,
                          title="* eye-map deck (made by bench/eyemap.py from bench/lane.py's deck 0): victim "
                                "PRBS7 advanced 0 UI (made by bench/lane.py)",
                          afe=(str(afe_file), "rx_afe_em"), vectors=VECTORS, data="eyemap.txt")


def decisions(p, data, vdd, m):
    """Slice 0's decisions from the deck's vectors: per CKR0 fall after t_first, (window index, flash code,
    held differential at the CKC rise before it, that rise's time, comparator 4's decision)."""
    t = data[:, 0]
    col = {name: data[:, i + 1] for i, name in enumerate(VECTORS)}
    mid = vdd / 2
    ckc_up = lane.crossings(t, col["v(xafe.xs0.ckc)"], mid, rising=True)
    held = col["v(xafe.xs0.hp)"] - col["v(xafe.xs0.hn)"]
    src_ckc = m.aperture_fig["src_ckc"] + m.d_rise[p["trims"][0]]
    out = []
    for tf in lane.crossings(t, col["v(ckr0)"], mid, rising=False):
        tr = ckc_up[ckc_up < tf]
        if tf < p["t_first"] or not len(tr):
            continue
        d = [np.interp(tf, t, col[f"v(d0_{j})"]) > mid for j in range(1, 8)]
        w = int(round((tr[-1] - lane.CK_FIRST - src_ckc) / T_CK))
        out.append((w, int(sum(d)), float(np.interp(tr[-1], t, held)), float(tr[-1]), int(d[3])))
    return out


def run_deck(c, m, code, loads, channel, phase, tag="", reuse=False):
    """One deck with slice 0 at `code` and slices 1-3's loads at `loads`: (plan, decisions, the run's counts
    from its log, bench/lane.py run_counts). reuse (by hand
    only): a run folder that already holds this very deck and its data is read, not run again."""
    wd = common.rundir("eyemap", c, f"{tag}code{code}")
    hdr = common.header(wd, c)
    cellnet = common.cells(wd, CELLS)
    trims = [code] + list(loads)
    p = plan(phase, trims)
    afe = wd / "rx_afe_em.sp"
    afe.write_text(afe_text(afe_ports(), load_timing(m, trims), p["tstop"]))
    text = deck_text(p, c, hdr, cellnet, channel, afe)
    f = wd / "eyemap.txt"
    old = wd / "eyemap.sp"
    if not (reuse and f.is_file() and old.is_file() and old.read_text() == text
            and (wd / "eyemap.log").is_file()):
        f.unlink(missing_ok=True)
        common.run(text, wd, "eyemap", nice=lane.DECK_NICE)
    if not f.is_file():
        raise common.BenchError(f"{wd}: no eyemap.txt written")
    data = lane.read_table(f, VECTORS)
    counts = lane.run_counts((wd / "eyemap.log").read_text(errors="replace"), f"code {code}'s deck")
    return p, decisions(p, data, c["vdd"], m), counts


def model_codes(m, p, code, windows, bits):
    """The model's noiseless held values (V) of slice 0's windows at `code`, and their flash codes through
    the nominal thresholds (j - 4) LSB."""
    t_w = m.window(0, np.asarray(windows))
    h = m.compress(m.linear_held(p["victim"], p["a"], p["b"], p["t_start"], code, t_w))
    thr = (np.arange(1, 8) - 4) * m.lsb
    return h, [int(np.sum(v > thr)) for v in h]


def map_of(samples):
    """The eye scan's rule on its SCAN (ref, code) samples: (open, lowest 1-code, highest 0-code). Another
    count of samples, a reference not 0 or 1 or a code not in 0..7 fails."""
    if len(samples) != SCAN:
        raise common.BenchError(f"eye map: {len(samples)} samples at a code, not the eye scan's {SCAN}")
    if any(len(s) != 2 or s[0] not in (0, 1) or s[1] not in range(8) for s in samples):
        raise common.BenchError("eye map: a sample that is not (reference 0 or 1, code 0..7)")
    ones = [k for r, k in samples if r]
    zeros = [k for r, k in samples if not r]
    lo1, hi0 = (min(ones) if ones else 7), (max(zeros) if zeros else 0)
    return bool(ones and zeros and lo1 > hi0), lo1, hi0


def compare_maps(codes, logic, model_maps):
    """The misses: each run code (in the order of codes) where the logic's eye map (the replay's entry:
    valid, open, lo1, hi0) differs from the model's (open, lo1, hi0) for the same bits and code, as (code,
    what differs, the logic's entry, the model's map). No run code, a code given twice, a run code missing
    from the logic's map, or the model's maps not at exactly the run codes, fails."""
    if not len(codes) or len(set(codes)) != len(codes):
        raise common.BenchError(f"eye map: run codes {list(codes)}: none, or one given twice")
    if set(model_maps) != set(codes) or any(k not in logic for k in codes):
        raise common.BenchError(f"eye map: the run codes {sorted(codes)}, the model's maps at {sorted(model_maps)}, "
                                f"the logic's at {sorted(logic)}")
    misses = []
    for k in codes:
        e, (mo, ml, mh) = logic[k], model_maps[k]
        diff = [n for n, x, y in (("open", bool(e["open"]), mo), ("lo1", e["lo1"], ml), ("hi0", e["hi0"], mh))
                if x != y]
        if not e["valid"]:
            diff.insert(0, "not valid")
        if diff:
            misses.append((k, diff, e, (mo, ml, mh)))
    return misses


def least_worse_log10(by_sign):
    """log10 of the least over the thresholds of the worse offset sign's error rate: by_sign holds one row of
    error rates (one a threshold) for each sign; floored at 1e-300. No threshold, rows of unequal length or a
    rate that is not a number fails."""
    if not len(by_sign) or len({len(r) for r in by_sign}) != 1:
        raise common.BenchError(f"eye map: error-rate rows of lengths {[len(r) for r in by_sign]}")
    b = np.asarray(by_sign, float)
    if b.ndim != 2 or b.shape[1] == 0 or not np.all(np.isfinite(b)):
        raise common.BenchError(f"eye map: error rates of shape {b.shape} or not numbers")
    return float(np.log10(max(np.min(np.max(b, axis=0)), 1e-300)))


def model_ber(m, code, x0):
    """log10 of the statistical eye's least estimated error rate over the seven flash thresholds at slice 0's
    window position x0 (window minus the decided bit's launch) and trim code, at the lane's lags, with the
    model's noise and comparator offset at the corner (at its worse sign)."""
    grid = x0 + (np.arange(25) - 12) * stateye.DX
    thr_held = (np.arange(1, 8) - 4) * m.lsb
    lin = np.interp(thr_held, m.comp_held + m.off_int, m.comp_lin)   # held -> linear held sum
    out = []
    for sign in (1, -1):
        v = lin + sign * m.offset
        b = stateye.ber_jitter(lambda dw: m.hv(code, dw), m.hv(code, 0, "a"), m.hv(code, 0, "b"), grid,
                               model.LAG_A, model.LAG_B, m.sigma, v, model.RJ)[12]
        out.append(b)
    return least_worse_log10(out)


def scan_windows(m, p, code):
    """Slice 0's first N_SAMPLES windows whose CKC rise comes after t_first, and the bits the model puts
    under them at `code` (the window whose held response to a bit peaks nearest it): (windows, offset),
    the bit under window w being victim[4 w + offset]."""
    src_ckc = m.aperture_fig["src_ckc"] + m.d_rise[code]
    w0 = int(np.ceil((p["t_first"] - lane.CK_FIRST - src_ckc) / T_CK))
    windows = list(range(w0, w0 + N_SAMPLES))
    n = int(round((m.window(0, w0) - p["t_start"] - m.x_peak(code)) / UI))
    return windows, n - 4 * w0


def pick_codes(m, p, windows, bits, centre):
    """CI's five codes: the model's centre and, at each edge of the model's open span around it (its
    noiseless codes over the same windows and bits), the last open code and the first closed one."""
    opened = []
    for code in range(64):
        _, k = model_codes(m, p, code, windows, bits)
        opened.append(map_of(list(zip(bits, k))[:SCAN])[0])
    if not opened[centre]:
        raise common.BenchError(f"the model's centre code {centre} is closed in its own noiseless map")
    lo = centre
    while lo > 0 and opened[lo - 1]:
        lo -= 1
    hi = centre
    while hi < 63 and opened[hi + 1]:
        hi += 1
    codes = [centre, lo, hi] + ([lo - 1] if lo > 0 else []) + ([hi + 1] if hi < 63 else [])
    return sorted(set(codes)), (lo, hi)


def measured_latency(p, dec, windows):
    """The offset (bit under window w = victim[4 w + offset]) that the deck's bit decisions (comparator 4)
    match best, and its count of wrong decisions."""
    dk = {d[0]: d for d in dec}
    if any(w not in dk for w in windows):
        raise common.BenchError(f"the deck has {sum(w in dk for w in windows)} of slice 0's "
                                f"{len(windows)} windows")
    best = None
    for off in range(-4 * windows[0], len(p["victim"]) - 4 * windows[-1]):
        err = sum(dk[w][4] != p["victim"][4 * w + off] for w in windows)
        if best is None or err < best[1]:
            best = (off, err)
    return best


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--wl", type=float, default=None)
    ap.add_argument("--codes", default="", help="slice 0's codes to run (comma list, or 'all'); default CI's five")
    ap.add_argument("--loads", default="", help="slices 1-3's codes (comma list); default the model's centres")
    ap.add_argument("--phase-ps", type=float, default=lane.PHASE_PS)
    ap.add_argument("--jobs", type=int, default=JOBS)
    ap.add_argument("--compare-lane", default="", help="a lane deck 0 run folder (bench/lane.py --decks 0 "
                    "--trims ...): slice 0's held values of the first code's deck against it")
    ap.add_argument("--plot", action="store_true")
    ap.add_argument("--reuse", action="store_true", help="by hand: read a deck already run in its folder "
                    "with the same text instead of running it again (never under signoff)")
    a = ap.parse_args()
    if a.reuse and os.environ.get("SIGNOFF_DIR"):
        common.die("--reuse is for hand runs only")
    c = common.corner(a.corner, a.wl)
    channel = common.include("bench/channel.sp")
    phase = a.phase_ps * 1e-12
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        m = model.build(c, common.rundir("eyemap", c, "model"), log=lambda *x, **y: None)
        centres = m.centre_codes(a.phase_ps)
        centre = centres[0]
        loads = centres[1:] if not a.loads else [int(x) for x in a.loads.split(",")]
        if len(loads) != 3 or any(x not in range(64) for x in loads):
            common.die(f"bad --loads '{a.loads}': three codes in 0..63")
        p = plan(phase, [centre] + loads)
        windows, off_model = scan_windows(m, p, centre)
        bits_model = [p["victim"][4 * w + off_model] for w in windows]
        span = None
        if a.codes:
            codes = common.trim_codes(a.codes)
        else:
            codes, span = pick_codes(m, p, windows, bits_model, centre)
        ref = centre if centre in codes else codes[0]      # the deck whose decisions give the latency
        cpu_model = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
            futs = {k: pool.submit(run_deck, c, m, k, loads, channel, phase, reuse=a.reuse) for k in codes}
            done = {k: f.result() for k, f in futs.items()}
            runs = {k: r[1] for k, r in done.items()}
            counts = {n: sum(r[2][n] for r in done.values()) for n in lane.RUSAGE}
        cpu_decks = resource.getrusage(resource.RUSAGE_CHILDREN)
        deck_cpu = (cpu_decks.ru_utime + cpu_decks.ru_stime) - (cpu_model.ru_utime + cpu_model.ru_stime)
        if a.compare_lane:
            compare_lane(Path(a.compare_lane), runs[codes[0]], p, c)
            common.figure("deck_cpu_s", deck_cpu, "{:.1f}")
            return
        off, errs = measured_latency(p, runs[ref], windows)
        bits = [p["victim"][4 * w + off] for w in windows]
        positions = len({(4 * w + off) % 127 for w in windows})
        if positions < MIN_POSITIONS:
            raise common.BenchError(f"slice 0 saw {positions} PRBS7 positions < {MIN_POSITIONS}")
        samples, fig = {}, {}
        for k in range(64):
            if k in runs:
                dk = {d[0]: d for d in runs[k]}
                if any(w not in dk for w in windows):
                    raise common.BenchError(f"code {k}: slice 0 missed some of the reference deck's windows")
                samples[k] = [(b, dk[w][1]) for w, b in zip(windows, bits)][:SCAN]
            else:
                _, mk = model_codes(m, p, k, windows, bits)
                samples[k] = list(zip(bits, mk))[:SCAN]
        import eyescan  # noqa: E402  (bench/eyescan.py: rtl/eye_scan in Verilator)
        rep = eyescan.replay(samples, common.rundir("eyemap", c, "replay"))
        x0 = float(m.window(0, windows[0]) - p["t_start"] - (4 * windows[0] + off) * UI)
        model_maps = {}
        for k in codes:
            _, mk = model_codes(m, p, k, windows, bits)
            mo, ml, mh = model_maps[k] = map_of(list(zip(bits, mk))[:SCAN])
            e = rep["map"][k]
            fig[f"map_open_c{k}"], fig[f"map_lo1_c{k}"], fig[f"map_hi0_c{k}"] = int(e["open"]), e["lo1"], e["hi0"]
            fig[f"model_open_c{k}"], fig[f"model_lo1_c{k}"], fig[f"model_hi0_c{k}"] = int(mo), ml, mh
            fig[f"model_log10_ber_c{k}"] = model_ber(m, k, x0)
        misses = compare_maps(codes, rep["map"], model_maps)
        cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    except common.BenchError as e:
        common.die(str(e), code=1)
    print(f"# eye map at {c['name']}: slice 0 at codes {codes} in transistors (slices 1-3 as loads at codes "
          f"{loads}); the replay's other codes carry the model's noiseless codes of the same bits; latency "
          f"measured on code {ref}'s deck: bit offset {off} ({off_model} by the model)"
          + (f"; the model's noiseless open span {span[0]}..{span[1]} (an end of the trim span has no closed "
             f"code beyond it)" if span and (span[0] == 0 or span[1] == 63) else
             (f"; the model's noiseless open span {span[0]}..{span[1]}" if span else "")), flush=True)
    for k, diff, e, mm in misses:
        print(f"# MISS {c['name']} code {k}: {', '.join(diff)}: logic open {int(e['open'])} lo1 {e['lo1']} "
              f"hi0 {e['hi0']}, model open {int(mm[0])} lo1 {mm[1]} hi0 {mm[2]}", flush=True)
    f = common.figure
    f("misses", len(misses), "{:.0f}")
    f("codes_run", len(codes), "{:.0f}")
    for k, v in fig.items():
        f(k, v)
    f("scan_centre_code", rep["centre"], "{:.0f}")
    f("scan_fail", int(rep["fail"]), "{:.0f}")
    f("model_centre_code", centre, "{:.0f}")
    f("latency_offset_bits", off, "{:.0f}")
    f("latency_offset_model_bits", off_model, "{:.0f}")
    f("reference_deck_errors", errs, "{:.0f}")
    f("positions", positions, "{:.0f}")
    f("deck_cpu_s", deck_cpu, "{:.1f}")
    for n, v in counts.items():
        f(f"deck_{n}", v, "{:.0f}")             # summed over the decks, load-independent
    self_cpu = resource.getrusage(resource.RUSAGE_SELF)
    f("cpu_s", (cpu_end.ru_utime + cpu_end.ru_stime) - (cpu_start.ru_utime + cpu_start.ru_stime)
      + self_cpu.ru_utime + self_cpu.ru_stime, "{:.1f}")
    if a.plot:
        plot(m, c, p, windows, bits, rep, codes, x0)


def compare_lane(d, dec, p, c):
    """Slice 0's held values of this deck against a lane deck 0 run (bench/lane.py --decks 0, the same
    trims and stimulus), at each CKC rise of this deck that the lane run has within 10 ps (the note "eyemap:
    slices 1-3 as loads")."""
    f = d / "lane.txt"
    if not f.is_file():
        raise common.BenchError(f"{f}: no lane run to compare with")
    data = lane.read_table(f)
    t = data[:, 0]
    col = {name: data[:, i + 1] for i, name in enumerate(lane.VECTORS)}
    ckc_up = lane.crossings(t, col["v(xafe.xs0.ckc)"], c["vdd"] / 2, rising=True)
    held = col["v(xafe.xs0.hp)"] - col["v(xafe.xs0.hn)"]
    pairs = []
    for _, _, h, tc, _ in dec:
        near = ckc_up[np.abs(ckc_up - tc) < 10e-12]
        if len(near) and near[0] < t[-1] - 20e-12:
            pairs.append((h, float(np.interp(near[0], t, held))))
    n = len(pairs)
    if n < 20:
        raise common.BenchError(f"only {n} samples to compare with the lane run")
    diff = np.array([x - y for x, y in pairs]) * 1e3
    common.figure("lane_compare_samples", n, "{:.0f}")
    common.figure("lane_compare_max_mv", float(np.max(np.abs(diff))), "{:.3f}")
    common.figure("lane_compare_rms_mv", float(np.sqrt(np.mean(diff ** 2))), "{:.3f}")


def plot(m, c, p, windows, bits, rep, codes, x0):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9.6, 4.0), dpi=100, sharey=True)
    ks = list(range(64))
    maps = {"logic": {}, "model": {}}
    for k in ks:
        e = rep["map"][k]
        maps["logic"][k] = (e["valid"], e["open"], e["lo1"], e["hi0"])
        _, mk = model_codes(m, p, k, windows, bits)
        op, lo1, hi0 = map_of(list(zip(bits, mk))[:SCAN])
        maps["model"][k] = (True, op, lo1, hi0)
    for ax, src, title in ((ax1, "logic", "logic's eye map: rtl/eye_scan on the replay"),
                           (ax2, "model", "model: noiseless codes of the same bits; error rate")):
        for k in ks:
            valid, op, lo1, hi0 = maps[src][k]
            if not valid:
                continue
            strong = src == "model" or k in codes
            if op:
                ax.axvspan(k - 0.5, k + 0.5, ymin=0, ymax=0.04, color="tab:green", alpha=0.8 if strong else 0.3)
            ax.plot(k, lo1, "^", ms=4, color="tab:blue", alpha=1.0 if strong else 0.3)
            ax.plot(k, hi0, "v", ms=4, color="tab:red", alpha=1.0 if strong else 0.3)
        ax.set_title(title, fontsize=8)
        ax.set_xlabel("slice 0 trim code")
        ax.grid(alpha=0.3)
    for k in codes:
        ax1.annotate("T", (k, 7.4), ha="center", fontsize=7)
    ax1.plot([], [], "^", color="tab:blue", label="lowest code of a sent 1")
    ax1.plot([], [], "v", color="tab:red", label="highest code of a sent 0")
    ax1.legend(fontsize=7, loc="upper right")
    ax1.set_ylabel("flash code (green foot: open)")
    ax1.set_ylim(-0.5, 7.9)
    tw = ax2.twinx()
    lg = [model_ber(m, k, x0) for k in ks]
    tw.plot(ks, np.maximum(lg, -30), color="k", lw=1, label="log10 error rate, least over the 7 thresholds")
    tw.axhline(-12, color="grey", ls="--", lw=0.8)
    tw.set_ylim(-31, 1)
    tw.set_ylabel("log10 error rate (estimate; -30 = below)", fontsize=8)
    tw.legend(fontsize=7, loc="upper right")
    fig.suptitle(f"badsinc eye map, slice 0, {c['name']}: T = transistor deck (faint: the model's codes replayed); "
                 f"scan centre {rep['centre']}, model centre {m.centre_codes(lane.PHASE_PS)[0]}", fontsize=8)
    fig.text(0.01, 0.01, f"made by python3 bench/eyemap.py --corner {c['name']} --plot", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(common.ROOT / "doc" / "plots" / f"eyemap_{c['name']}.png")


if __name__ == "__main__":
    main()
