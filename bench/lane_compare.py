"""Compare lane runs against a reference run of the same decks (design review V1: cost settings).

A setting of the lane bench (time step, solver options, deck length) or a netlist rewritten with fewer
instances is accepted only if slice 0's held values stay within 2 mV of the reference run (the 1 ps run of
the committed circuits), with the same checker and pattern errors and the same flash codes. This script
reads the run folders that bench/lane.py leaves (lane.sp, lane.txt, header.spice), analyses each with the
lane bench's own `analyse`, pairs slice 0's samples and the checked decisions, and prints for each deck:

    deck = N  held_max_diff_mv = X  held_rms_diff_mv = Y  code_diffs = K  errors = E_ref E_run  ...

then each checked decision whose code differs, with its slice, time and (slice 0) both held values, and the
worst figures over the decks as `name = number`. It exits 1 when a deck differs by more than the
limit (--limit-mv, 2 mV), its errors or codes differ, or the samples cannot be paired; 2 on missing files.

    python3 bench/lane_compare.py REF_FOLDER RUN_FOLDER [REF_FOLDER RUN_FOLDER ...] [--limit-mv 2]

A folder is one deck's run folder, e.g. build/bench/lane/tt/deck0 (its deck number is read from lane.sp).
The reference's deck number and victim start must be the run's; a run of another length (fewer spare or
checked bits) is compared on the samples and decisions that both hold.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import lane  # noqa: E402


def load(folder):
    """(plan, analysis, deck text) of one run folder."""
    folder = Path(folder)
    deck_sp, txt, hdr = folder / "lane.sp", folder / "lane.txt", folder / "header.spice"
    for f in (deck_sp, txt, hdr):
        if not f.is_file():
            common.die(f"missing {f}")
    text = deck_sp.read_text()
    m = re.match(r"\* lane deck (\d)", text)
    v = re.search(r"^\.param vdd=([\d.eE+-]+)", hdr.read_text(), re.M)
    t = re.search(r"^\* transmitter tvv: \d+ bits from ([\d.eE+-]+) s", text, re.M)
    if not (m and v and t):
        common.die(f"{folder}: cannot read the deck number, vdd or the victim's start")
    deck, vdd, t_start = int(m.group(1)), float(v.group(1)), float(t.group(1))
    p = lane.plan(deck, t_start - lane.LEAD, [None] * 4)   # trims do not enter the analysis
    data = np.loadtxt(txt)
    if data.ndim != 2 or data.shape[1] != len(lane.VECTORS) + 1:
        raise common.BenchError(f"{txt}: expected {len(lane.VECTORS) + 1} columns")
    r = lane.analyse(p, data, vdd)
    # the slice and time of each decision, ordered as the bench orders them (CKRk falls after the first period)
    t = data[:, 0]
    ev = []
    for k in range(4):
        v = data[:, 1 + lane.VECTORS.index(f"v(ckr{k})")]
        ev += [(tf, k) for tf in lane.crossings(t, v, vdd / 2, rising=False) if tf >= lane.CK_FIRST + lane.T_CK]
    ev.sort()
    r["chk_events"] = ev[r["locked_at"]:]
    held = data[:, 1 + lane.VECTORS.index("v(xafe.xs0.hp)")] - data[:, 1 + lane.VECTORS.index("v(xafe.xs0.hn)")]
    ckc = lane.crossings(t, data[:, 1 + lane.VECTORS.index("v(xafe.xs0.ckc)")], vdd / 2, rising=True)
    r["held_at"] = lambda tf: float(np.interp(ckc[ckc < tf][-1], t, held)) if np.any(ckc < tf) else np.nan
    return p, r, text


def pair(a, b):
    """Offset k so that a[i] pairs with b[i + k], chosen where the (bit, position) keys agree best."""
    best = None
    for k in range(-4, 5):
        idx = [i for i in range(len(a)) if 0 <= i + k < len(b)]
        if len(idx) < min(len(a), len(b)) - 4:
            continue
        agree = sum(a[i][1:] == b[i + k][1:] for i in idx)
        if best is None or agree > best[1] or (agree == best[1] and abs(k) < abs(best[0])):
            best = (k, agree, len(idx))
    return best


def compare(ref_dir, run_dir):
    pr, rr, _ = load(ref_dir)
    pn, rn, _ = load(run_dir)
    out = {"deck": rr["deck"], "ok": True, "why": []}
    if rr["deck"] != rn["deck"] or abs(pr["t_start"] - pn["t_start"]) > 1e-15:
        out["ok"] = False
        out["why"].append("the decks' number or victim start differ")
    k, agree, n = pair(rr["s0"], rn["s0"])
    if agree != n:
        out["ok"] = False
        out["why"].append(f"slice 0 samples pair on {agree} of {n}")
    d = np.array([rn["s0"][i + k][0] - rr["s0"][i][0] for i in range(len(rr["s0"])) if 0 <= i + k < len(rn["s0"])])
    out["held_max_diff_mv"] = float(np.max(np.abs(d))) * 1e3
    out["held_rms_diff_mv"] = float(np.sqrt(np.mean(d ** 2))) * 1e3
    out["samples"] = len(d)
    # checked decisions: the run's codes from the same first decision on (checker lock may differ by a bit)
    shift = rn["locked_at"] - rr["locked_at"]
    ca, cb = rr["codes"], rn["codes"]
    idx = [i for i in range(len(ca)) if 0 <= i - shift < len(cb)]
    out["code_diffs"] = sum(ca[i] != cb[i - shift] for i in idx)
    out["code_diff_list"] = []
    for i in idx:
        if ca[i] != cb[i - shift]:
            tf, k = rr["chk_events"][i]
            h = (rr["held_at"](tf), rn["held_at"](rn["chk_events"][i - shift][0])) if k == 0 else None
            out["code_diff_list"].append((i, k, tf, ca[i], cb[i - shift], h))
    out["codes_compared"] = len(idx)
    out["errors_ref"] = max(rr["pat_err"], rr["chk_err"])
    out["errors_run"] = max(rn["pat_err"], rn["chk_err"])
    out["checked_ref"], out["checked_run"] = rr["checked"], rn["checked"]
    out["int_to_ckc_diff_ps"] = (rn["int_to_ckc"] - rr["int_to_ckc"]) * 1e12
    out["ph_to_int_diff_ps"] = (rn["ph_to_int"] - rr["ph_to_int"]) * 1e12
    out["latency_diff_ps"] = (rn["latency_ps"] - rr["latency_ps"])
    if out["code_diffs"]:
        out["ok"] = False
        out["why"].append(f"{out['code_diffs']} flash codes differ")
    if out["errors_ref"] != out["errors_run"]:
        out["ok"] = False
        out["why"].append("errors differ")
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("folders", nargs="+", help="REF RUN pairs of run folders")
    ap.add_argument("--limit-mv", type=float, default=2.0)
    a = ap.parse_args()
    if len(a.folders) % 2:
        common.die("give the folders in REF RUN pairs")
    rows = []
    try:
        for ref, run in zip(a.folders[::2], a.folders[1::2]):
            r = compare(ref, run)
            if r["held_max_diff_mv"] > a.limit_mv:
                r["ok"] = False
                r["why"].append(f"held values differ by {r['held_max_diff_mv']:.2f} mV > {a.limit_mv} mV")
            rows.append(r)
            print(f"deck = {r['deck']}  held_max_diff_mv = {r['held_max_diff_mv']:.3f}  held_rms_diff_mv = "
                  f"{r['held_rms_diff_mv']:.3f}  samples = {r['samples']}  code_diffs = {r['code_diffs']} of {r['codes_compared']}  "
                  f"errors = {r['errors_ref']} {r['errors_run']}  checked = {r['checked_ref']} "
                  f"{r['checked_run']}  int_to_ckc_diff_ps = {r['int_to_ckc_diff_ps']:.2f}  ph_to_int_diff_ps = "
                  f"{r['ph_to_int_diff_ps']:.2f}  latency_diff_ps = {r['latency_diff_ps']:.2f}  "
                  f"{'same' if r['ok'] else 'DIFFERENT: ' + '; '.join(r['why'])}", flush=True)
            for i, k, tf, x, y, h in r["code_diff_list"]:
                held = (f"; slice 0's held value {h[0] * 1e3:.2f} mV in the reference, {h[1] * 1e3:.2f} mV in the run"
                        if h else "")
                print(f"    checked decision {i} (slice {k}, {tf * 1e9:.4f} ns): code {x} in the reference, "
                      f"{y} in the run{held}", flush=True)
    except common.BenchError as e:
        common.die(str(e), code=1)
    common.figure("held_max_diff_mv", max(r["held_max_diff_mv"] for r in rows))
    common.figure("code_diffs", sum(r["code_diffs"] for r in rows))
    common.figure("errors_ref", sum(r["errors_ref"] for r in rows))
    common.figure("errors_run", sum(r["errors_run"] for r in rows))
    common.figure("decks_different", sum(not r["ok"] for r in rows))
    sys.exit(0 if all(r["ok"] for r in rows) else 1)


if __name__ == "__main__":
    main()
