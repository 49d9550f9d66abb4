"""Lane bench: the whole badsinc receiver through the channel with both aggressors (architecture, section 4).

First the statistical model (model/, architecture section 6) is built at the corner on the same cells and
writes its slice table at the board's fixed data-to-clock offset PHASE_PS (model/export_logic.py) into the
run folder's train/; the real logic trains on it (bench/train.py: rx_logic in Verilator, the logic bench's
case train_tt) and the trims it reads over APB after READY are each slice's TRIMk in the decks (design
review V2; architecture, section 6). The model's own rule for the same codes (Model.centre_codes) is printed
beside them. After the decks the model gives its noiseless eye over the same bits (design review S3):
`model_gap_pct` is its gap to the transistors' pooled eye height. Then four decks side by side, the victim
PRBS7 advanced 0, 1, 2, 3 UI (R5), each in its own run folder, one ngspice thread each. Each deck: three
transmitters (bench/tx.py) into the coupled channel (bench/channel.sp), the victim's far end AC-coupled
(100 nF a side) into rx_afe (spice/rx_afe.sp, spice/slice.sp and the leaf cells), four clock phases through
100 ohm with static skews, IREF from 25 uA behind 200 kohm || 50 fF. A training that does not reach READY
fails the run.

    python3 bench/lane.py --corner tt [--wl 2] [--behavioural all|ctle,integ,...] [--decks 0,1,2,3]
                          [--phase-ps X] [--plot] [--maxstep-ps PS] [--options "..."]
                          [--trims 32,32,32,32 | --no-model | --train-only]
    python3 bench/lane.py --corner tt --behavioural all --sweep-phase 28:44:4   # the offset sweep (R3)
    python3 bench/lane.py --corner tt --clock-path [--behavioural ckbuf,phgen]   # PH-to-window delays

`--trims` and `--no-model` skip the model and the training (hand runs); `--train-only` builds the model,
trains and prints the codes, then stops before the decks. `--behavioural` names the leaf cells taken from
spice/behavioural/ (the fast views); `--plot` writes doc/plots/lane_eye_<corner>.png (slice 0's held
values split by the sent bit, with the flash thresholds).
Under signoff it takes the corner from the environment and every cell as transistors. It prints `name =
number` figures (signoff adds `lane.`), or exits non-zero with one line on stderr when a run fails or aborts,
a vector is missing, a checker never locks, a deck has fewer than 127 checked bits, or a deck's pad levels
are off (R1, R2).
"""
import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import prbs  # noqa: E402
import tx  # noqa: E402

sys.path.insert(0, str(common.ROOT))   # the repository's model/ package before bench/model.py
import model  # noqa: E402
from model import export_logic  # noqa: E402
import train  # noqa: E402

CELLS = ["rx_term", "rx_bias", "ctle", "integ", "ladder", "sacmp", "ckbuf", "phgen"]
UI = 62.5e-12
T_CK = 4 * UI                   # slice period: 4 GHz clocks
RATE = 16e9                     # bit/s
LEAD = 1.0e-9                   # s of zero differential at every TX after the operating point (R1)
PHASE_PS = 36.0                 # victim data-to-clock offset: TX start = LEAD + PHASE (doc/notes/lane-phase.md)
LAG_A = 0.50 * UI               # aggressor A lags the victim (architecture, section 4)
LAG_B = 0.25 * UI               # aggressor B lags the victim
SKEW_PS = (0.0, 1.0, 0.0, -1.0) # static clock skews of PH0..PH3 (R3)
CK_EDGE = 15e-12 / 0.8          # 0-100 % ramp of a 10-90 % 15 ps edge
CK_FIRST = 0.1e-9               # PH0's first mid-rise
FLIGHT = 0.75e-9                # s: TX to the latched decision (channel ~0.58 ns + receiver); only sizes the run
N_LOCK = 7 + prbs.LOCK_BITS     # bits to seed and lock the checker
N_CHECK = 130                   # checked bits wanted a deck (>= 127, R5)
N_SPARE = 6                     # bits of margin at the start of the data
MIN_CHECKED = 127
PAD_DIFF_MAX_MV = 5.0
PAD_CM_MAX_MV = 10.0
# Simulation settings (design review V1), each checked against the 1 ps run of the committed circuits by
# bench/lane_compare.py (slice 0's held values within 2 mV, errors the same): doc/notes/lane-cost.md.
# The transistor decks run at nice 10: the sign-off starts benches in the order of the specification's rows, and
# the lane's three corners fill three of its eight places from the start, four decks each, while the short
# benches ahead of the flow (offset, trim, model, logic) wait for cores; the flow ran from 22.6 to 71.4 minutes
# into run CI-32073ff. At a lower priority the decks take what the others leave; their results are unchanged.
DECK_NICE = 10
MAXSTEP_PS = 2.5                # largest time step (with breakpoint-free sources the step sits at it)
# Operating point: the kit's OSDI devices leave the plain Newton step singular (their #t node), and under
# KLU gmin stepping is singular too; source stepping converges cleanly with KLU (tt, ss, ff, wl 1 and 2).
# A failed operating point still fails the deck (common.run reads the log). KLU: a fifth less CPU than
# the default solver on the same steps. reltol 2e-3, vntol 10 uV and abstol 0.1 nA: fewer Newton steps.
SPICE_OPTIONS = "noopiter gminsteps=0 klu reltol=2e-3 vntol=1e-5 abstol=1e-10"
# Decks with behavioural cells keep the earlier settings: their operating point fails under source stepping
# with KLU (all cells behavioural: 'source stepping failed'), and the settings above were checked on the
# transistor lane only.
MAXSTEP_PS_BEHAVIOURAL = 1.0
SPICE_OPTIONS_BEHAVIOURAL = "noopiter"
# Sources: the clocks' pulses and the transmitters' ramps as B sources through the same corners ("bsrc"),
# without the breakpoint a PULSE or PWL source sets at each corner, after which ngspice restarts at a tenth
# of the step (design review V1); "pwl": PULSE and PWL sources, kept for decks with behavioural cells.
SOURCES = "bsrc"
SOURCES_BEHAVIOURAL = "pwl"
CONTROLS = {"EQ": (3, 2), "G": (2, 2), "LS": (2, 2), "CAL": (0, 1), "IOS": (16, 5),
            "OS": (32, 6)}      # code, width
TRIM_BITS = 6                   # TRIMk, each slice's clock trim: the logic's, trained on the model (V2), or --trims


def bits_of(code, width):
    """MSB first, as the ports run (X5 .. X0)."""
    return [(code >> b) & 1 for b in range(width - 1, -1, -1)]


def afe_ports(trims):
    """The rx_afe port nets of the deck, in the subckt's order, with the static controls on hi / lo;
    trims: slice k's clock-trim code TRIMk."""
    lv = lambda b: "hi" if b else "lo"  # noqa: E731
    p = ["rxp", "rxn", "ph0", "ph1", "ph2", "ph3", "iref", "vdda", "vddck", "0"]
    for name in ("EQ", "G", "LS"):
        p += [lv(b) for b in bits_of(*CONTROLS[name])]
    p += [lv(CONTROLS["CAL"][0])]
    p += [lv(b) for k in range(4) for b in bits_of(trims[k], TRIM_BITS)]
    p += [lv(b) for _ in range(4) for b in bits_of(*CONTROLS["IOS"])]
    p += [lv(b) for _ in range(4) for _ in range(7) for b in bits_of(*CONTROLS["OS"])]
    p += [f"d{k}_{j}" for k in range(4) for j in range(1, 8)]
    p += [f"ckr{k}" for k in range(4)] + ["ckw"]
    return p


VECTORS = (["v(ph0)", "v(rxp)", "v(rxn)", "v(xafe.vcmt)", "v(xafe.vrt)", "v(xafe.vrb)", "v(xafe.xs0.hp)",
            "v(xafe.xs0.hn)", "v(xafe.xs0.int)", "v(xafe.xs0.ckc)", "i(vvdda)", "i(vvddck)"]
           + [f"v(ckr{k})" for k in range(4)] + [f"v(d{k}_{j})" for k in range(4) for j in range(1, 8)])


def plan(deck, phase, trims):
    """Timing, trim codes and patterns of one deck."""
    t_start = LEAD + phase
    n_bits = int(np.ceil(FLIGHT / UI)) + N_SPARE + N_LOCK + N_CHECK + 8
    tstop = t_start + FLIGHT + (N_SPARE + N_LOCK + N_CHECK) * UI + T_CK
    return {"deck": deck, "t_start": t_start, "tstop": tstop, "trims": list(trims),
            "victim": prbs.prbs(7, n_bits, start=deck),
            "a": prbs.prbs(9, n_bits + 2), "b": prbs.prbs(11, n_bits + 2)}


def clock_points(td, pw, tstop):
    """(time, level) corners of PULSE(0 1 td CK_EDGE CK_EDGE pw T_CK) up to tstop, level in [0, 1]."""
    pts = [(0.0, 0.0)]
    t = td
    while t < tstop:
        pts += [(t, 0.0), (t + CK_EDGE, 1.0), (t + CK_EDGE + pw, 1.0), (t + 2 * CK_EDGE + pw, 0.0)]
        t += T_CK
    return pts


def deck_text(p, c, hdr, cellnet, channel, maxstep, options=SPICE_OPTIONS, sources=SOURCES, title=None,
              afe=("spice/rx_afe.sp", "rx_afe"), vectors=VECTORS, data="lane.txt"):
    """The lane deck; the eye map's deck (bench/eyemap.py) is this one with its own title, its AFE (file and
    subcircuit name), the vectors it saves and the data file's name."""
    afe_file = common.include(afe[0]) if afe[0].startswith("spice/") else afe[0]
    title = title or f"* lane deck {p['deck']}: victim PRBS7 advanced {p['deck']} UI (made by bench/lane.py)"
    lines = [title,
             f".include {hdr}", f".include {cellnet}", f".include {common.include('spice/slice.sp')}",
             f".include {afe_file}", f".include {channel}",
             "* the kit's OSDI devices leave the plain Newton operating point singular (their #t node): go",
             "* straight to a stepping method (bench/lane.py, SPICE_OPTIONS)",
             f".options {options}",
             "VVDDA vdda 0 {vdd}", "VVDDCK vddck 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
             "* IREF: 25 uA from t = 0 behind 200 kohm || 50 fF (R1)",
             "Iiref 0 iref 25u", "Riref iref 0 200k", "Ciref iref 0 50f"]
    form = sources
    lines.append("* PH0..PH3: 4 GHz, 50 %, 15 ps 10-90 % edges behind 100 ohm, static skews SKEW_PS")
    for k in range(4):
        td = CK_FIRST + k * UI + SKEW_PS[k] * 1e-12 - CK_EDGE / 2
        pw = T_CK / 2 - CK_EDGE
        if form == "pwl":
            lines.append(f"Vph{k} ph{k}s 0 PULSE(0 {{vdd}} {td:.6g} {CK_EDGE:.6g} {CK_EDGE:.6g} {pw:.6g} "
                         f"{T_CK:.6g})")
        else:
            lines.append(tx.bsrc_pwl(f"ph{k}", f"ph{k}s", clock_points(td, pw, p["tstop"]), "{vdd} * "))
        lines.append(f"Rph{k} ph{k}s ph{k} 100")
    lines += [tx.tx_lines("tva", "nap", "nan", p["a"], p["t_start"] + LAG_A, form=form),
              tx.tx_lines("tvv", "nvp", "nvn", p["victim"], p["t_start"], form=form),
              tx.tx_lines("tvb", "nbp", "nbn", p["b"], p["t_start"] + LAG_B, form=form),
              "Xch nap nan nvp nvn nbp nbn fap fan fvp fvn fbp fbn channel",
              "* aggressor far ends: 50 ohm a side with the same 150 fF of pad",
              "Rfap fap 0 50", "Rfan fan 0 50", "Rfbp fbp 0 50", "Rfbn fbn 0 50",
              "Cfap fap 0 150f", "Cfan fan 0 150f", "Cfbp fbp 0 150f", "Cfbn fbn 0 150f",
              "* victim far end AC-coupled on the board, 100 nF a side",
              "Cacp fvp rxp 100n", "Cacn fvn rxn 100n"]
    lines += common.spice_words(["Xafe"] + afe_ports(p["trims"]) + [afe[1]])
    lines += [".control", "set wr_singlescale", "save " + " ".join(vectors),
              f"tran 1p {p['tstop']:.6g} 0 {maxstep:.6g}",
              f"wrdata {data} " + " ".join(vectors),
              "* the run's counts (iterations, time points, load time) in its log, for cost comparisons",
              "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


def crossings(t, v, level, rising):
    """Times where v crosses level upwards (rising) or downwards, linearly interpolated."""
    if not np.all(np.isfinite(v)):
        raise common.BenchError("a waveform holds a value that is not finite: no crossings")
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0) if rising else (a > 0) & (b <= 0))[0]
    return t[idx] + (t[idx + 1] - t[idx]) * (-a[idx]) / (b[idx] - a[idx])


def latency(events, locked_at, tx_bits, t_start, deck=0):
    """(lat, pat_err, delay): the latency that puts the sent pattern under the decisions counted after the
    checker's lock (decision i, in events' order, is sent bit i - lat), the decisions there that differ from
    it, and the mean delay from a bit's start at t_start + n UI to its decision. The delay must lie within
    one PRBS7 period, which makes the match unique (R2)."""
    if locked_at is None:
        raise common.BenchError(f"deck {deck}: the PRBS7 checker never locked, or lost its lock and never "
                                "locked again (R2)")
    rx = [e[3] for e in events]
    best = None
    for lat in range(locked_at - len(tx_bits) + 1, locked_at + 1):
        idx = [i for i in range(locked_at, len(rx)) if 0 <= i - lat < len(tx_bits)]
        if not idx or len(idx) < len(rx) - locked_at:
            continue
        delay = np.mean([events[i][0] - (t_start + (i - lat) * UI) for i in idx])
        if not 0 < delay < 127 * UI:
            continue
        miss = sum(rx[i] != tx_bits[i - lat] for i in idx)
        if best is None or miss < best[1]:
            best = (lat, miss, delay)
    if best is None:
        raise common.BenchError(f"deck {deck}: no latency puts the sent pattern under the decisions")
    return best


def prbs7_position(n, deck):
    """Position in the PRBS7 period of bit n of deck `deck`'s victim pattern (advanced `deck` bits)."""
    return (n + deck) % 127


def held_samples(t, col, mid, events, locked_at, lat, tx_bits, deck):
    """Slice 0's checked samples (held value, sent bit, PRBS7 position, index in the sent pattern): the
    held differential v(hp) - v(hn) at the last CKC rise before each of slice 0's checked CKR falls."""
    ckc_up = crossings(t, col["v(xafe.xs0.ckc)"], mid, rising=True)
    held = col["v(xafe.xs0.hp)"] - col["v(xafe.xs0.hn)"]
    s0 = []
    for i in range(locked_at, len(events)):
        tf, k = events[i][0], events[i][1]
        if k != 0:
            continue
        tr = ckc_up[ckc_up < tf]
        if not len(tr):
            continue
        n = i - lat
        if not 0 <= n < len(tx_bits):
            raise common.BenchError(f"deck {deck}: decision {i} has no sent bit at latency {lat}")
        s0.append((float(np.interp(tr[-1], t, held)), tx_bits[n], prbs7_position(n, deck), n))
    return s0


def window(t_a, t_b):
    """(t0, t1): a whole number (at least one) of PRBS7 periods ending at t_b, as many as fit after t_a."""
    n_per = max(1, int((t_b - t_a) // (127 * UI)))
    return t_b - n_per * 127 * UI, t_b


def window_mean(t, y, t0, t1):
    """Mean of y(t) over exactly [t0, t1]: trapezoids on the samples inside, the ends interpolated."""
    if not (len(t) == len(y) and len(t) > 1):
        raise common.BenchError(f"window mean: {len(t)} times against {len(y)} values")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise common.BenchError("window mean: a value is not finite")
    if np.any(np.diff(t) < 0):
        raise common.BenchError("window mean: the time column runs backwards")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise common.BenchError(f"window mean: [{t0:.6g}, {t1:.6g}] s outside the run [{t[0]:.6g}, {t[-1]:.6g}] s")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate([[t0], t[inside], [t1]])
    yw = np.concatenate([[np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)]])
    return float(np.trapezoid(yw, tw) / (t1 - t0))


def pads(t, col, t0, t1):
    """(pad_diff, pad_cm) in V over [t0, t1]: the pads' mean differential v(rxp) - v(rxn), and their mean
    common mode less VCMT's mean (R1)."""
    return (window_mean(t, col["v(rxp)"] - col["v(rxn)"], t0, t1),
            window_mean(t, 0.5 * (col["v(rxp)"] + col["v(rxn)"]) - col["v(xafe.vcmt)"], t0, t1))


def supply_power(t, col, t0, t1, vdd):
    """(total, VDDA, VDDCK) mean power in W drawn from the two supplies over [t0, t1]; a source's current
    flows from + to - through it, so a supply that delivers power reads negative."""
    return (-window_mean(t, col["i(vvdda)"] + col["i(vvddck)"], t0, t1) * vdd,
            -window_mean(t, col["i(vvdda)"], t0, t1) * vdd,
            -window_mean(t, col["i(vvddck)"], t0, t1) * vdd)


def read_table(f, vectors=VECTORS):
    """A deck's wrdata table (time, then `vectors`); a missing or empty file, an unparsed line, a wrong width or
    a value that is not finite fails. (The decks' tables are read side by side in threads: no warnings filter.)"""
    if not Path(f).is_file():
        raise common.BenchError(f"{f}: no table written")
    with open(f) as fh:
        if not any(line.strip() for line in fh):
            raise common.BenchError(f"{f}: no data")
    try:
        data = np.loadtxt(f, ndmin=2)
    except ValueError as e:
        raise common.BenchError(f"{f}: unparsed line: {e}")
    if data.shape[1] != len(vectors) + 1 or len(data) < 2:
        raise common.BenchError(f"{f}: {data.shape[0]} rows of {data.shape[1]} columns, expected rows of "
                                f"{len(vectors) + 1}")
    if not np.all(np.isfinite(data)):
        raise common.BenchError(f"{f}: values that are not finite")
    return data


def edge_delays(starts, ends, lo, hi, what):
    """Delay from each start edge inside (lo, hi) to the first end edge after it; none is a failed deck."""
    starts, ends = np.asarray(starts, float), np.asarray(ends, float)
    if np.isnan(starts).any() or np.isnan(ends).any():
        raise common.BenchError(f"{what}: NaN edge time")
    d = np.array([ends[ends > x][0] - x for x in starts if lo < x < hi and np.any(ends > x)])
    if not len(d):
        raise common.BenchError(f"{what}: no pair of edges in the checked span")
    return d


def retime_margin(chk, changes):
    """Least time between a checked CKRk fall and a change of any of slice k's seven decisions, before or
    after it; a slice whose decisions never change gives no margin and fails the deck."""
    margin = np.inf
    for tf, k, _, _ in chk:
        for j in range(1, 8):
            ch = np.asarray(changes[(k, j)], float)
            before, after = ch[ch < tf], ch[ch > tf]
            if len(before):
                margin = min(margin, tf - before[-1])
            if len(after):
                margin = min(margin, after[0] - tf)
    if not np.isfinite(margin):
        raise common.BenchError("retiming margin: no decision changes about the checked CKR falls")
    return float(margin)


def analyse(p, data, vdd):
    """Decisions, checks and figures of one deck."""
    if data.ndim != 2 or data.shape[1] != len(VECTORS) + 1 or len(data) < 2:
        raise common.BenchError(f"deck {p['deck']}: the table is {data.shape}, expected rows of "
                                f"{len(VECTORS) + 1} columns")
    if not np.all(np.isfinite(data)):
        raise common.BenchError(f"deck {p['deck']}: the table holds values that are not finite")
    t = data[:, 0]
    col = {name: data[:, i + 1] for i, name in enumerate(VECTORS)}
    mid = vdd / 2
    events = []                                     # (time of CKRk fall, slice, code, bit)
    changes = {}
    for k in range(4):
        for tf in crossings(t, col[f"v(ckr{k})"], mid, rising=False):
            if tf < CK_FIRST + T_CK:
                continue
            d = [np.interp(tf, t, col[f"v(d{k}_{j})"]) > mid for j in range(1, 8)]
            events.append((tf, k, int(sum(d)), int(d[3])))
        for j in range(1, 8):
            v = col[f"v(d{k}_{j})"]
            changes[(k, j)] = np.sort(np.concatenate([crossings(t, v, mid, True), crossings(t, v, mid, False)]))
    events.sort()
    locked_at, chk_err, checked = prbs.check([e[3] for e in events])
    lat, pat_err, delay = latency(events, locked_at, p["victim"], p["t_start"], p["deck"])
    chk = events[locked_at:]
    t_a, t_b = chk[0][0], chk[-1][0]
    # slice 0's held differential at the CKC rise that made each checked decision, with its sent bit
    s0 = held_samples(t, col, mid, events, locked_at, lat, p["victim"], p["deck"])
    ckc_up = crossings(t, col["v(xafe.xs0.ckc)"], mid, rising=True)
    # PH0 rise (at the pin) to slice 0's INT rise: the clock path through ckbuf A and phgen (R3)
    ph_up = crossings(t, col["v(ph0)"], mid, rising=True)
    int_up = crossings(t, col["v(xafe.xs0.int)"], mid, rising=True)
    ph_int = edge_delays(ph_up, int_up, t_a - T_CK, t_b, "PH0's rise to slice 0's INT rise")
    # INT fall to the next CKC rise, slice 0 (R4)
    int_dn = crossings(t, col["v(xafe.xs0.int)"], mid, rising=False)
    gaps = edge_delays(int_dn, ckc_up, t_a - T_CK, t_b, "slice 0's INT fall to its CKC rise")
    # retiming margins about each checked CKR fall
    margin = retime_margin(chk, changes)
    # pads and energy over a whole number of PRBS7 periods ending at the last checked decision
    t0, t1 = window(t_a, t_b)
    pad_diff, pad_cm = pads(t, col, t0, t1)
    power, power_vdda, power_vddck = supply_power(t, col, t0, t1, vdd)
    lsb = window_mean(t, col["v(xafe.vrt)"] - col["v(xafe.vrb)"], t0, t1) / 4
    return {"deck": p["deck"], "plan": p, "locked_at": locked_at, "checked": len(chk), "chk_err": chk_err,
            "pat_err": pat_err, "latency_ps": delay * 1e12, "codes": [e[2] for e in chk], "s0": s0,
            "int_to_ckc": float(np.min(gaps)), "ph_to_int": float(np.mean(ph_int)),
            "margin": margin, "pad_diff": pad_diff, "pad_cm": pad_cm,
            "power": power, "power_vdda": power_vdda, "power_vddck": power_vddck, "lsb": lsb}


def eye(s0):
    """Lowest held 1 minus highest held 0 of slice 0's samples (value, bit, ...)."""
    if any(not np.isfinite(s[0]) or s[1] not in (0, 1) for s in s0):
        raise common.BenchError("slice 0 sample with a held value that is not finite or a bit not 0 or 1")
    ones = [s[0] for s in s0 if s[1]]
    zeros = [s[0] for s in s0 if not s[1]]
    if not ones or not zeros:
        raise common.BenchError("slice 0 saw only one bit value: no eye")
    return min(ones) - max(zeros)


def pad_check(res):
    """(worst |pad_diff|, worst |pad_cm|) over the decks in mV; a deck beyond PAD_DIFF_MAX_MV or
    PAD_CM_MAX_MV fails the run (R1), and the message names the deck furthest beyond its limit."""
    if not res:
        raise common.BenchError("pad check: no decks")
    if any(not (np.isfinite(r["pad_diff"]) and np.isfinite(r["pad_cm"])) for r in res):
        raise common.BenchError("pad levels (R1): a deck's pad level is not finite")
    wd_mv = max(abs(r["pad_diff"]) for r in res) * 1e3
    wc_mv = max(abs(r["pad_cm"]) for r in res) * 1e3
    worst = max(res, key=lambda r: max(abs(r["pad_diff"]) * 1e3 / PAD_DIFF_MAX_MV,
                                       abs(r["pad_cm"]) * 1e3 / PAD_CM_MAX_MV))
    if wd_mv > PAD_DIFF_MAX_MV or wc_mv > PAD_CM_MAX_MV:
        raise common.BenchError(f"pad levels off (R1): worst pad_mean_diff_mv {wd_mv:.2f} (max "
                                f"{PAD_DIFF_MAX_MV}), pad_cm_err_mv {wc_mv:.2f} (max {PAD_CM_MAX_MV}), "
                                f"deck {worst['deck']}")
    return wd_mv, wc_mv


def energy(res):
    """Energy a bit in pJ, in all and by supply: each deck's mean power weighted by its checked bits, at RATE.
    VDDA feeds rx_bias (the termination's VCMT, the CTLE's bias, the reference string through the ladders,
    VBCK's 10 uA), the CTLE, the integrators and the comparators; VDDCK the eight ckbufs, phgen and CKW."""
    bits = sum(r["checked"] for r in res)
    if not res or bits <= 0:
        raise common.BenchError("energy: no checked bits")
    out = {}
    for name, key in (("energy_pj_per_bit", "power"), ("energy_vdda_pj_per_bit", "power_vdda"),
                      ("energy_vddck_pj_per_bit", "power_vddck")):
        e = sum(r[key] * r["checked"] for r in res) / bits / RATE * 1e12
        if not np.isfinite(e):
            raise common.BenchError(f"energy: {name} is not finite")
        out[name] = e
    return out


def model_gap_pct(model_mv, eye_mv):
    """The model's eye height against the transistors' pooled eye, in % of the transistors' (row model_match)."""
    if not (np.isfinite(model_mv) and np.isfinite(eye_mv)) or eye_mv == 0:
        raise common.BenchError(f"model gap: model eye {model_mv} mV against the transistors' {eye_mv} mV")
    return 100 * abs(model_mv - eye_mv) / abs(eye_mv)


RUSAGE = {"iterations": "Transient iterations", "timepoints": "Transient timepoints",
          "rejected": "Rejected timepoints"}


def run_counts(log, what):
    """A deck's transient counts from its log's `rusage all`: Newton iterations, accepted and rejected time
    points. No machine load moves them, so runs made beside other work compare by them (note "Lane and eye
    map: where the decks' CPU goes"); a count missing from the log fails the deck."""
    out = {}
    for k, label in RUSAGE.items():
        m = re.search(rf"^{label}\s*=\s*(\d+)\s*$", log, re.M)
        if not m:
            raise common.BenchError(f"{what}: no '{label} = N' in the log (rusage all)")
        out[k] = int(m.group(1))
    return out


def run_decks(c, decks, phase, trims, behavioural, channel, maxstep, tag="", options=SPICE_OPTIONS,
              sources=SOURCES):
    """Run the decks (at most four at once); return their analyses and the summed ngspice CPU seconds."""
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)

    def one(d):
        wd = common.rundir("lane", c, f"{tag}deck{d}")
        hdr = common.header(wd, c)
        cellnet = common.cells(wd, CELLS, behavioural)
        p = plan(d, phase, trims)
        log = common.run(deck_text(p, c, hdr, cellnet, channel, maxstep, options, sources), wd, "lane",
                         nice=DECK_NICE)
        r = analyse(p, read_table(wd / "lane.txt"), c["vdd"])
        r["counts"] = run_counts(log, f"deck {d}")
        return r

    with ThreadPoolExecutor(max_workers=min(4, len(decks))) as pool:
        futs = [pool.submit(one, d) for d in decks]
        res = [f.result() for f in futs]
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    return res, cpu


def figures(res, cpu, c):
    """All figures of a set of decks; raises BenchError on a failed check (no figure printed then)."""
    for r in res:
        if r["checked"] < MIN_CHECKED:
            raise common.BenchError(f"deck {r['deck']}: {r['checked']} checked bits < {MIN_CHECKED} (R5)")
    wd_mv, wc_mv = pad_check(res)
    pooled = [s for r in res for s in r["s0"]]
    bits = sum(r["checked"] for r in res)
    hist = np.bincount([x for r in res for x in r["codes"]], minlength=8)
    f = {"errors": sum(max(r["pat_err"], r["chk_err"]) for r in res),
         "bits_checked": bits,
         "eye_height_mv": eye(pooled) * 1e3,
         "eye_height_deck_min_mv": min(eye(r["s0"]) for r in res) * 1e3,
         **energy(res),
         "cpu_s_per_bit": cpu / bits,
         "pad_mean_diff_mv": wd_mv,
         "pad_cm_err_mv": wc_mv,
         "slice0_samples": len(pooled),
         "eye_positions": len({s[2] for s in pooled}),
         "int_to_ckc_ps": min(r["int_to_ckc"] for r in res) * 1e12,
         "ph_to_int_ps": float(np.mean([r["ph_to_int"] for r in res])) * 1e12,
         "retime_margin_ps": min(r["margin"] for r in res) * 1e12,
         "checker_errors": sum(r["chk_err"] for r in res),
         "pattern_errors": sum(r["pat_err"] for r in res),
         "latency_ps": float(np.mean([r["latency_ps"] for r in res])),
         "lsb_mv": float(np.mean([r["lsb"] for r in res])) * 1e3}
    for i in range(8):
        f[f"code_hist_{i}"] = int(hist[i])
    return f, pooled


def model_eye(m, res):
    """The model's noiseless eye over the same slice 0 samples as the decks' pooled eye (design review S3):
    the model's held value of each sampled bit, with the deck's sent patterns, phase and trim codes."""
    pooled = []
    for r in res:
        p = r["plan"]
        n = [s[3] for s in r["s0"]]
        mv = m.held_mv(p["victim"], p["a"], p["b"], p["t_start"], p["trims"], 0, n)
        if len(mv) != len(n):
            raise common.BenchError(f"deck {r['deck']}: the model gave {len(mv)} held values for {len(n)} samples")
        pooled += [(v * 1e-3, s[1]) for v, s in zip(mv, r["s0"])]
    return eye(pooled)


def plot(pooled, lsb, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    x1 = [i for i, s in enumerate(pooled) if s[1]]
    x0 = [i for i, s in enumerate(pooled) if not s[1]]
    ax.plot(x1, [pooled[i][0] * 1e3 for i in x1], "o", ms=3, color="tab:blue", label="sent 1")
    ax.plot(x0, [pooled[i][0] * 1e3 for i in x0], "o", ms=3, color="tab:red", label="sent 0")
    for j in range(1, 8):
        ax.axhline((j - 4) * lsb * 1e3, color="0.5", lw=0.8, ls="--" if j != 4 else "-",
                   label=f"flash thresholds (j-4) x {lsb * 1e3:.0f} mV" if j == 1 else None)
    ax.set_xlabel("slice 0 sample (four decks pooled)")
    ax.set_ylabel("held v(OUTP)-v(OUTN) at CKC rise (mV)")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="upper right", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


CLOCK_MEAS = {"ck_ps": ("pa", "rise", "cka", "rise"), "a_to_int_ps": ("pa", "rise", "int", "rise"),
              "b_to_int_fall_ps": ("pb", "rise", "int", "fall"), "b_to_ckc_ps": ("pb", "rise", "ckc", "rise"),
              "bfall_to_ckc_fall_ps": ("pb", "fall", "ckc", "fall"), "b_to_ckr_ps": ("pb", "rise", "ckr", "rise")}


def clock_path(c, behavioural, codes=(0, 32, 63)):
    """Delays of one slice's clock path (ckbuf A and B, phgen) from the PH pins at the given trim codes,
    in the lane's load: each PH through 100 ohm with 6 fF of wire, VBCK from 10 uA into the contract's
    diode, phgen's outputs loaded as in a slice (INT 2.5 fF, RSTB 2 fF, CKC 12.1 fF, CKR 2.5 fF, wire
    included). Delays are mid-swing to mid-swing after four clock cycles."""
    out = {}
    for code in codes:
        wd = common.rundir("lane", c, f"clock_path_{code}")
        hdr = common.header(wd, c)
        cellnet = common.cells(wd, ["ckbuf", "phgen"], behavioural)
        tr = " ".join("hi" if b else "lo" for b in bits_of(code, 6))
        lines = [f"* lane clock path at code {code} (made by bench/lane.py --clock-path)",
                 f".include {hdr}", f".include {cellnet}", ".options noopiter",
                 "Vdd vdd 0 {vdd}", "Vhi hi 0 {vdd}", "Vlo lo 0 0",
                 "Ick vdd vbck 10u", "Nd vbck vbck 0 0 nmos_lvt l=20n nfin=2"]
        for n, k in (("a", 0), ("b", 1)):
            td = CK_FIRST + k * UI - CK_EDGE / 2
            lines += [f"V{n} p{n}s 0 PULSE(0 {{vdd}} {td:.6g} {CK_EDGE:.6g} {CK_EDGE:.6g} "
                      f"{T_CK / 2 - CK_EDGE:.6g} {T_CK:.6g})", f"R{n} p{n}s p{n} 100", f"Cp{n} p{n} 0 {{wl*6f}}",
                      f"X{n} p{n} ck{n} vbck {tr} vdd 0 ckbuf", f"Cck{n} ck{n} 0 {{wl*0.5f}}"]
        lines += ["Xp cka ckb int rstb ckc ckr vdd 0 phgen", "Cint int 0 2.5f", "Crst rstb 0 2f",
                  "Cckc ckc 0 12.1f", "Cckr ckr 0 2.5f", ".control", "tran 0.5p 1.6n 0 0.5p"]
        for name, (a, ea, b, eb) in CLOCK_MEAS.items():
            lines.append(f"meas tran {name} trig v(p{a[1]}) val={c['vdd'] / 2} {ea}=5 "
                         f"targ v({b}) val={c['vdd'] / 2} {eb}=5")
        lines += [".endc", ".end", ""]
        log = common.run("\n".join(lines), wd, "clock")
        for k, v in common.measures(log, list(CLOCK_MEAS)).items():
            out[f"{k}_{code}"] = v * 1e12
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--wl", type=float, default=None)
    ap.add_argument("--behavioural", default="", help="all, or a comma list of leaf cells")
    ap.add_argument("--decks", default="0,1,2,3")
    ap.add_argument("--phase-ps", type=float, default=PHASE_PS)
    ap.add_argument("--sweep-phase", default="", help="START:STOP:STEP in ps: print errors and eye per phase")
    ap.add_argument("--maxstep-ps", type=float, default=None,
                    help=f"largest time step; default {MAXSTEP_PS:g}, {MAXSTEP_PS_BEHAVIOURAL:g} with behavioural cells")
    ap.add_argument("--options", default=None, help="the decks' .options line (cost experiments); default "
                    "SPICE_OPTIONS, SPICE_OPTIONS_BEHAVIOURAL with behavioural cells")
    ap.add_argument("--sources", choices=("bsrc", "pwl"), default=None, help="clock and transmitter "
                    "sources; default SOURCES, SOURCES_BEHAVIOURAL with behavioural cells")
    ap.add_argument("--tag", default="", help="prefix of the run folders (side-by-side experiments)")
    ap.add_argument("--channel", default="bench/channel.sp")
    ap.add_argument("--plot", action="store_true")
    ap.add_argument("--clock-path", action="store_true", help="print the clock path's delays at codes 0, 32, 63")
    ap.add_argument("--trims", default="", help="TRIM0..3 as a comma list: no model, these codes instead")
    ap.add_argument("--no-model", action="store_true", help="no model: every trim at 32 (the first cut's codes)")
    ap.add_argument("--train-only", action="store_true", help="the model and the training only: print the codes "
                    "and stop before the decks")
    a = ap.parse_args()
    c = common.corner(a.corner, a.wl)
    beh = tuple(CELLS) if a.behavioural == "all" else tuple(x for x in a.behavioural.split(",") if x)
    for n in beh:
        if n not in CELLS:
            common.die(f"unknown cell '{n}' in --behavioural: known {', '.join(CELLS)}")
    try:
        decks = [int(x) for x in a.decks.split(",")]
    except ValueError:
        common.die(f"bad --decks '{a.decks}'")
    if not decks or any(d not in range(4) for d in decks):
        common.die(f"bad --decks '{a.decks}': decks are 0..3")
    channel = common.include(a.channel)
    if a.maxstep_ps is None:
        a.maxstep_ps = MAXSTEP_PS_BEHAVIOURAL if beh else MAXSTEP_PS
    if a.options is None:
        a.options = SPICE_OPTIONS_BEHAVIOURAL if beh else SPICE_OPTIONS
    if a.sources is None:
        a.sources = SOURCES_BEHAVIOURAL if beh else SOURCES
    maxstep = a.maxstep_ps * 1e-12
    trims = None
    if a.trims:
        try:
            trims = [int(x) for x in a.trims.split(",")]
        except ValueError:
            common.die(f"bad --trims '{a.trims}'")
        if len(trims) != 4 or any(x not in range(64) for x in trims):
            common.die(f"bad --trims '{a.trims}': four codes in 0..63")
    elif a.no_model or beh:
        trims = [32] * 4        # the model is built on the transistor cells only
    if a.train_only and (trims is not None or a.clock_path or a.sweep_phase):
        common.die("--train-only builds the model and trains: not with --trims, --no-model, --behavioural, "
                   "--clock-path or --sweep-phase")
    try:
        if a.clock_path:
            for k, v in clock_path(c, beh).items():
                common.figure(k, v)
            return
        m, model_cpu, tr, tf = None, 0.0, None, {}
        if trims is None:
            # the model at this corner, on the same cells (design review V2), writes its slice table; the
            # logic trains on it and its trims, read over APB, go to the decks (architecture, section 6)
            cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
            m = model.build(c, common.rundir("lane", c, f"{a.tag}model"), log=lambda *x, **y: None)
            cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
            model_cpu = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
            twd = common.rundir("lane", c, f"{a.tag}train")
            table = twd / f"slice_{export_logic.corner_name(c)}.tsv"
            model_codes = export_logic.write_table(m, a.phase_ps, table)
            tr = train.train(table, twd)
            trims = tr["trims"]
            for k in range(4):
                tf[f"trim_code_s{k}"] = trims[k]
            for k in range(4):
                tf[f"model_centre_code_s{k}"] = model_codes[k]
            tf["train_ready"] = int(tr["ready"])
            tf["train_failures"] = len(tr["failures"])
            tf["train_cpu_s"] = tr["cpu_s"]
            for x in tr["failures"]:
                print(f"# train FAIL {x}", flush=True)
            if a.train_only:
                for k, v in tf.items():
                    common.figure(k, v)
                common.figure("model_cpu_s", model_cpu)
                return
        if a.sweep_phase:
            lo, hi, st = (float(x) for x in a.sweep_phase.split(":"))
            rows = []
            for ph in np.arange(lo, hi + 1e-9, st):
                try:
                    res, cpu = run_decks(c, decks, ph * 1e-12, trims, beh, channel, maxstep, tag=f"ph{ph:g}_",
                                         options=a.options, sources=a.sources)
                except common.BenchError as e:
                    print(f"phase_ps {ph:6.2f}  failed: {e}", flush=True)
                    continue
                pooled = [s for r in res for s in r["s0"]]
                errs = sum(max(r["pat_err"], r["chk_err"]) for r in res)
                rows.append((ph, errs, eye(pooled) * 1e3, sum(r["checked"] for r in res)))
                print(f"phase_ps {ph:6.2f}  errors {errs:4d}  eye_height_mv {rows[-1][2]:8.2f}  "
                      f"bits {rows[-1][3]}", flush=True)
            return
        res, cpu = run_decks(c, decks, a.phase_ps * 1e-12, trims, beh, channel, maxstep, tag=a.tag,
                             options=a.options, sources=a.sources)
        f, pooled = figures(res, cpu, c)
        for k in range(4):
            f[f"trim_code_s{k}"] = trims[k]
        for k in RUSAGE:
            f[f"deck_{k}"] = sum(r["counts"][k] for r in res)     # summed over the decks, load-independent
        f.update(tf)
        if m is not None:
            f["model_eye_height_mv"] = model_eye(m, res) * 1e3
            f["model_gap_pct"] = model_gap_pct(f["model_eye_height_mv"], f["eye_height_mv"])
            f["model_cpu_s"] = model_cpu
    except common.BenchError as e:
        common.die(str(e), code=1)
    for k, v in f.items():
        common.figure(k, v)
    if a.plot:
        out = common.ROOT / "doc" / "plots" / f"lane_eye_{c['name']}.png"
        which = "all cells behavioural" if len(beh) == len(CELLS) else (
            "behavioural: " + ",".join(beh) if beh else "transistor cells")
        plot(pooled, f["lsb_mv"] / 1e3, out,
             f"badsinc lane, slice 0 held values, {c['name']}, {which}; eye {f['eye_height_mv']:.0f} mV")


if __name__ == "__main__":
    main()
