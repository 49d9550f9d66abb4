#!/usr/bin/env python3
"""Crossed corners, run by hand outside CI (issue "Crossed corners"): each leaf block's shortest bench at the
crossings of the specification's ranges that the locked corners do not hold, beside the nearest locked
corner, and the table of their key figures against the budgets of the architecture (section 2).

The specification's ranges: supply 0.7 V +- 5 %, 0 to 100 C, the kit's tt, ss and ff transistors, ideal
resistors and capacitors +- 15 % (rscale, cscale). The locked corners tie slow transistors to low supply,
heat and slow passives (ss) and fast transistors to high supply, cold and fast passives (ff). The crossings
break those ties (wl = 1 in each):

    xss_cold          ss transistors,   0 C, 0.665 V, rscale = cscale = 1.15   slow and cold
    xff_hot_lowv      ff transistors, 100 C, 0.665 V, rscale = cscale = 0.85   fast and hot at low supply
    xss_fast_rc       ss transistors, 100 C, 0.665 V, rscale = cscale = 0.85   slow transistors, fast passives
    xff_slow_rc       ff transistors,   0 C, 0.735 V, rscale = cscale = 1.15   fast transistors, slow passives
    xss_cold_fast_rc  ss transistors,   0 C, 0.665 V, rscale = cscale = 0.85   added after the first four:
                      sacmp's trim range fell below +-100 mV both at xss_cold and at xss_fast_rc

References: the locked ss (beside the first, third and fifth) and ff (beside the second and fourth) as
ref_ss and ref_ff, and tt as ref_tt (each bench's CPU budget), with the values of the locked corner table
under names of their own, so that their run folders are not those of other runs at ss, ff or tt.

Each bench runs as `python3 bench/blocks/NAME.py ARGS` with SIGNOFF_CORNER, _PROCESS, _VDD, _TEMP,
_RSCALE, _CSCALE, _WL and _SEED set and SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR unset:
bench/common.py then writes the corner's header and reads the cells from spice/ (from BADSINC_DRAFTS only
with --drafts); the bench makes its run folders under build/bench/NAME/<corner>/ (sacmp away from ss also
bisects and times one comparator at the locked ss, in build/bench/sacmp/ss/). One bench runs at a time; a
bench runs at most two ngspice runs at once. Each result (figures, exit code, UTC start and end, the ngspice CPU
seconds, the SHA-1 of each cell netlist the bench reads, before and after the run) is kept in
build/crossed/results.json, so a rerun of some blocks keeps the others; the table is made from that file.

    python3 bench/crossed.py [--blocks integ,ckbuf] [--corners xss_cold,ref_ss] [--table FILE]
    python3 bench/crossed.py --table-only [--table FILE]

A bench that exits non-zero, or whose figures show the block not working (the `works` checks below), is a
"no" in the table. Every budget is judged at every corner, as the pending list judges them, except the
power budgets, which the architecture states at tt: those are shown, marked where above, and not judged.
The exit status is non-zero when a bench failed to run or a block did not work.
"""
import argparse
import hashlib
import json
import os
import resource
import runpy
import subprocess
import sys
import time
import traceback
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "crossed" / "results.json"
PY = ".venv/bin/python"

CROSSINGS = {
    "xss_cold": {"process": "ss", "vdd": 0.665, "temp": 0, "rscale": 1.15, "cscale": 1.15, "ref": "ref_ss",
                 "about": "slow and cold"},
    "xff_hot_lowv": {"process": "ff", "vdd": 0.665, "temp": 100, "rscale": 0.85, "cscale": 0.85,
                     "ref": "ref_ff", "about": "fast and hot at low supply"},
    "xss_fast_rc": {"process": "ss", "vdd": 0.665, "temp": 100, "rscale": 0.85, "cscale": 0.85,
                    "ref": "ref_ss", "about": "slow transistors, fast passives"},
    "xff_slow_rc": {"process": "ff", "vdd": 0.735, "temp": 0, "rscale": 1.15, "cscale": 1.15, "ref": "ref_ff",
                    "about": "fast transistors, slow passives"},
    # added after the first four: sacmp's trim range fell below +-100 mV both at xss_cold (cold) and at
    # xss_fast_rc (fast passives), against 103-105 mV at ss; this crossing joins the two
    "xss_cold_fast_rc": {"process": "ss", "vdd": 0.665, "temp": 0, "rscale": 0.85, "cscale": 0.85,
                         "ref": "ref_ss", "about": "slow and cold, fast passives (added: sacmp's trim range)"},
}
REFS = {"ref_ss": "ss", "ref_ff": "ff", "ref_tt": "tt"}
# table columns: each crossing beside its reference
COLUMNS = ["xss_cold", "xss_fast_rc", "xss_cold_fast_rc", "ref_ss", "xff_hot_lowv", "xff_slow_rc", "ref_ff"]

# the benches: arguments (the shortest run that gives the block's budget figures) and the cells each reads
BENCHES = {
    "rx_term": ([], ["rx_term"]),
    "rx_bias": ([], ["rx_bias", "rx_term", "ctle"]),
    "ctle": ([], ["rx_bias", "rx_term", "ctle"]),
    "integ": ([], ["integ"]),
    "ladder": ([], ["ladder", "sacmp", "rx_bias"]),
    "sacmp": (["--quick"], ["sacmp"]),
    "ckbuf": ([], ["ckbuf", "phgen"]),
    "phgen": ([], ["ckbuf", "phgen"]),
}


def corner_params(name):
    """The corner's values: a crossing of this file, or a locked corner of the specification's check."""
    if name in CROSSINGS:
        x = CROSSINGS[name]
        return {k: x[k] for k in ("process", "vdd", "temp", "rscale", "cscale")} | {"wl": 1}
    if name in REFS:
        sys.path.insert(0, str(ROOT / "bench"))
        import common
        row = common.corners()[REFS[name]]
        return {"process": row["process"], "vdd": row["vdd"], "temp": row["temp"],
                "rscale": row["params"]["rscale"], "cscale": row["params"]["cscale"], "wl": row["params"]["wl"]}
    raise SystemExit(f"crossed: unknown corner '{name}': known {', '.join(list(CROSSINGS) + list(REFS))}")


def env_words(name, p):
    return [f"SIGNOFF_CORNER={name}", f"SIGNOFF_PROCESS={p['process']}", f"SIGNOFF_VDD={p['vdd']:g}",
            f"SIGNOFF_TEMP={p['temp']:g}", f"SIGNOFF_RSCALE={p['rscale']:g}", f"SIGNOFF_CSCALE={p['cscale']:g}",
            f"SIGNOFF_WL={p['wl']:g}", "SIGNOFF_SEED=1"]


def hand_command(block, name):
    """The command that reruns one bench at one corner by hand, as this script runs it."""
    args, _ = BENCHES[block]
    return " ".join(env_words(name, corner_params(name)) + [PY, f"bench/blocks/{block}.py"] + args)


def netlist_ids(cells):
    """SHA-1 (10 digits) of each cell netlist as the bench reads it, and whether it equals the committed one."""
    out = {}
    drafts = os.environ.get("BADSINC_DRAFTS")
    for n in cells:
        src = ROOT / "spice" / f"{n}.sp"
        if drafts and (Path(drafts) / f"{n}.sp").is_file():
            src = Path(drafts) / f"{n}.sp"
        text = src.read_bytes()
        head = subprocess.run(["git", "show", f"HEAD:spice/{n}.sp"], cwd=ROOT, capture_output=True)
        out[n] = {"sha1": hashlib.sha1(text).hexdigest()[:10],
                  "committed": head.returncode == 0 and head.stdout == text,
                  "file": str(src.relative_to(ROOT)) if src.is_relative_to(ROOT) else str(src)}
    return out


def parse_figures(text):
    figs = {}
    for line in text.splitlines():
        if line.startswith("#") or " = " not in line:
            continue
        k, v = line.split(" = ", 1)
        try:
            figs[k.strip()] = float(v)
        except ValueError:
            pass
    return figs


def run_bench(block, name, use_drafts):
    """One bench at one corner through the --child wrapper; the record kept in the store."""
    args, cells = BENCHES[block]
    p = corner_params(name)
    env = {k: v for k, v in os.environ.items()
           if k not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
           and not (k == "BADSINC_DRAFTS" and not use_drafts)}
    env.update(dict(w.split("=", 1) for w in env_words(name, p)))
    before = netlist_ids(cells)
    t0 = datetime.now(timezone.utc)
    w0 = time.monotonic()
    proc = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--child",
                           str(ROOT / "bench" / "blocks" / f"{block}.py")] + args,
                          cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    wall = time.monotonic() - w0
    t1 = datetime.now(timezone.utc)
    after = netlist_ids(cells)
    figs = parse_figures(proc.stdout)
    cpu = figs.pop("crossed.cpu_s", None)
    return {"block": block, "corner": name, "params": p, "args": args, "exit": proc.returncode,
            "start_utc": t0.strftime("%Y-%m-%d %H:%M:%S"), "end_utc": t1.strftime("%H:%M:%S"),
            "wall_s": round(wall, 1), "cpu_s": cpu, "figures": figs,
            "stderr_tail": proc.stderr.strip().splitlines()[-5:], "netlists": before,
            "netlists_changed_during_run": before != after,
            "drafts": os.environ.get("BADSINC_DRAFTS") if use_drafts else None,
            "command": hand_command(block, name)}


def child(argv):
    """Run one bench script in this process and print its ngspice children's CPU seconds after its figures."""
    script = Path(argv[0]).resolve()
    sys.argv = [str(script)] + argv[1:]
    sys.path.insert(0, str(script.parent))
    code = 0
    try:
        runpy.run_path(str(script), run_name="__main__")
    except SystemExit as e:
        code = e.code if isinstance(e.code, int) else (0 if e.code is None else 1)
    except BaseException:
        traceback.print_exc()
        code = 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    sys.stdout.flush()
    print(f"crossed.cpu_s = {ru.ru_utime + ru.ru_stime:.1f}", flush=True)
    sys.exit(code)


# ---------------------------------------------------------------------------------------------------------
# Figures, budgets and works checks. A row: (label, getter, budget text, judge) where getter(figs, corner
# values) gives a number or None, and judge(value) is True when met, or None when the row is not judged
# (shown only); judge "tt" marks a tt budget shown at the other corners.

def g(key):
    return lambda f, p: f.get(key)


def gmax_abs(keys):
    def get(f, p):
        v = [abs(f[k]) for k in keys if k in f]
        return max(v) if len(v) == len(keys) else None
    return get


LS = range(4)
ROWS = {
    "rx_term": [
        ("rdiff_ohm (DC)", g("rdiff_ohm"), "2 x 50 ohm x rscale", None),
        ("rcm_ohm (DC)", g("rcm_ohm"), "25 ohm x rscale", None),
        ("zdiff_8g_ohm", g("zdiff_8g_ohm"), "- (150 fF pad a side)", None),
        ("sdd11_8g_db", g("sdd11_8g_db"), "-", None),
    ],
    "rx_bias": [
        ("vcmt_v", g("vcmt_v"), "0.50 V at 0.7 V (5/7 vdd)", None),
        ("ls2.vcmh_v", g("ls2.vcmh_v"), "about 0.45 V at 0.7 V", None),
        ("ls2.lsb_mv", g("ls2.lsb_mv"), "60 mV at 0.7 V (LS 10)", None),
        ("max over LS of abs(lsb_err_mv)", gmax_abs([f"ls{k}.lsb_err_mv" for k in LS]),
         "- (the strings track vdd)", None),
        ("ctle_outcm_v - vcmt_v (mV)",
         lambda f, p: (f["ctle_outcm_v"] - f["vcmt_v"]) * 1e3 if "ctle_outcm_v" in f and "vcmt_v" in f else None,
         "0 (VBN servo)", None),
        ("vbck_diode_ua", g("vbck_diode_ua"), "10 uA (ckbuf contract)", None),
        ("max over LS of abs(cal_vcmh_shift_mv)", gmax_abs([f"ls{k}.cal_vcmh_shift_mv" for k in LS]),
         "<= 2 mV (design review P4)", lambda v: v <= 2),
        ("max over LS of cal_ends_off_vcmh_mv", gmax_abs([f"ls{k}.cal_ends_off_vcmh_mv" for k in LS]),
         "- (V4: ladders on VCMH)", None),
        ("settle.worst_dev_after_1ns_mv", g("settle.worst_dev_after_1ns_mv"), "- (R1)", None),
        ("power_own_max_uw", g("power_own_max_uw"), "<= 150 uW at tt", "tt150"),
    ],
    "ctle": [
        ("peaking_db (EQ 3, 8 GHz)", g("peaking_db"), ">= 8 dB", lambda v: v >= 8),
        ("bw_ghz (least over EQ)", g("bw_ghz"), ">= 12 GHz", lambda v: v >= 12),
        ("gain_dc_db (EQ 3)", g("gain_dc_db"), "-", None),
        ("out_cm_v", g("out_cm_v"), "- (= VCMT)", None),
        ("step.compression_db", g("step.compression_db"), "-", None),
        ("lin.max_dev_mv", g("lin.max_dev_mv"), "-", None),
        ("cal_leak_pct", g("cal_leak_pct"), "-", None),
        ("noise_out_mv_rms", g("noise_out_mv_rms"), "-", None),
        ("power_mw", g("power_mw"), "<= 3.0 mW at tt", "tt3.0"),
    ],
    "integ": [
        ("gain_g10", g("gain_g10"), "-", None),
        ("long run at G 10 (LSB of 60 mV)",
         lambda f, p: f["gain_g10"] * 250 / 60 if "gain_g10" in f else None, "near 3.5 LSB", None),
        ("compression_at_240mv_db", g("compression_at_240mv_db"), "linear (1 dB) to +-240 mV held",
         lambda v: abs(v) <= 1),
        ("residue_pct", g("residue_pct"), "<= 2 %", lambda v: v <= 2),
        ("droop_kick_mv", g("droop_kick_mv"), "<= 5 mV", lambda v: v <= 5),
        ("held_cm_v", g("held_cm_v"), ">= 0.40 V (at ss)", lambda v: v >= 0.40),
        ("held_cm_zero_v", g("held_cm_zero_v"), "- (VCMH 0.45 V)", None),
        ("cm_settle_cycles", g("cm_settle_cycles"), "-", None),
        ("trim_min_mv / trim_max_mv", None, "-", None),
        ("trim_monotonic", g("trim_monotonic"), "-", None),
        ("power_mw", g("power_mw"), "<= 0.2 mW at tt", "tt0.2"),
    ],
    "ladder": [
        ("tap_error_max_uv", g("tap_error_max_uv"), "-", None),
        ("tap_kick_all_mv", g("tap_kick_all_mv"), "- (taps decoupled)", None),
        ("cal_residual_max_mv", g("cal_residual_max_mv"), "<= 1 mV (row cal_residual)", lambda v: v <= 1),
        ("cal_vcmh_shift_mv", g("cal_vcmh_shift_mv"), "<= 2 mV (row cal_vcmh_shift)", lambda v: v <= 2),
        ("cal_m_shift_max_mv", g("cal_m_shift_max_mv"), "<= 2 mV (row cal_m_shift)", lambda v: v <= 2),
        ("cal_settle_ns", g("cal_settle_ns"), "<= 512 ns (row cal_settle)", lambda v: v <= 512),
        ("power_mw", g("power_mw"), "<= 0.05 mW at tt", "tt0.05"),
    ],
    "sacmp": [
        ("sacmp.trip_code32_mv", g("sacmp.trip_code32_mv"), "-", None),
        ("sacmp.hysteresis_mv", g("sacmp.hysteresis_mv"), "-", None),
        ("sacmp.trim_min_mv", g("sacmp.trim_min_mv"), "<= -100 mV (range)", lambda v: v <= -100),
        ("sacmp.trim_max_mv", g("sacmp.trim_max_mv"), ">= +100 mV (range)", lambda v: v >= 100),
        ("resolve at 2 mV, this corner (ps)", lambda f, p: next(
            (v for k, v in f.items() if k.startswith("sacmp.resolve_2mv_") and k != "sacmp.resolve_2mv_ss_ps"),
            None), "<= 60 ps (at ss)", lambda v: v <= 60),
        ("sacmp.kick_node_mv", g("sacmp.kick_node_mv"), "<= 5 mV", lambda v: v <= 5),
        ("sacmp.cal_error_mv", g("sacmp.cal_error_mv"), "-", None),
        ("max abs(threshold_err_j1, _j7) (mV)",
         gmax_abs(["sacmp.threshold_err_j1_mv", "sacmp.threshold_err_j7_mv"]), "-", None),
        ("sacmp.ck_cap_ff", g("sacmp.ck_cap_ff"), "- (CK-pin contract 1.78 fF)", None),
        ("sacmp.power_mw", g("sacmp.power_mw"), "<= 0.05 mW at tt", "tt0.05"),
    ],
    "ckbuf": [
        ("range_ps", g("range_ps"), ">= 36 ps (at ff)", lambda v: v >= 36),
        ("step_max_ps", g("step_max_ps"), "<= 2.5 ps (at ss)", lambda v: v <= 2.5),
        ("step_min_ps", g("step_min_ps"), "> 0 (monotonic)", lambda v: v > 0),
        ("stage_ps", g("stage_ps"), "<= 35 ps (at ss, code 63, wl 2)", lambda v: v <= 35),
        ("slew_ps", g("slew_ps"), "<= 50 ps (10-90 %)", lambda v: v <= 50),
        ("rise_fall_ps", g("rise_fall_ps"), "<= 1 ps", lambda v: v <= 1),
        ("delay_code0_ps", g("delay_code0_ps"), "-", None),
        ("power_mw (code 32)", g("power_mw"), "<= 0.15 mW at tt", "tt0.15"),
        ("power_code63_mw", g("power_code63_mw"), "<= 0.15 mW at tt", "tt0.15"),
    ],
    "phgen": [
        ("width_err_ps", g("width_err_ps"), "<= 3 ps (section 1: every corner and code)", lambda v: v <= 3),
        ("width_min_ps", g("width_min_ps"), "-", None),
        ("edge_mismatch_ps", g("edge_mismatch_ps"), "<= 1 ps", lambda v: v <= 1),
        ("int_to_ckc_ps", g("int_to_ckc_ps"), ">= 15 ps (at ff; R4)", lambda v: v >= 15),
        ("ckc_rise_ps", g("ckc_rise_ps"), "-", None),
        ("ph_to_int_ps (code 32)", g("ph_to_int_ps"), "-", None),
        ("power_mw", g("power_mw"), "<= 0.1 mW at tt", "tt0.1"),
    ],
}
ROWS["integ"][8] = ("trim_min_mv / trim_max_mv",
                    lambda f, p: (f["trim_min_mv"], f["trim_max_mv"]) if "trim_min_mv" in f else None, "-", None)


def works(block, f, p):
    """Why the block does not work at this corner (empty when it works): the function, not the budget."""
    bad = []

    def need(cond, why):
        if not cond:
            bad.append(why)
    try:
        if block == "rx_term":
            need(abs(f["rdiff_ohm"] / (100 * p["rscale"]) - 1) <= 0.01, "rdiff not 100 ohm x rscale")
        elif block == "rx_bias":
            need(abs(f["vcmt_v"] - 5 / 7 * p["vdd"]) <= 0.010, "VCMT more than 10 mV from 5/7 vdd")
            need(abs(f["ls2.vcmh_v"] - 0.45 * p["vdd"] / 0.7) <= 0.010, "VCMH more than 10 mV from 0.45 V x vdd/0.7")
            for k, lsb in zip(LS, (40, 50, 60, 70)):
                need(abs(f[f"ls{k}.lsb_mv"] - lsb * p["vdd"] / 0.7) <= 0.1 * lsb,
                     f"LS {k:02b}: LSB more than 10 % from {lsb} mV x vdd/0.7")
            need(abs(f["ctle_outcm_v"] - f["vcmt_v"]) <= 0.010, "VBN servo: CTLE output CM more than 10 mV off VCMT")
            need(8 <= f["vbck_diode_ua"] <= 12, "VBCK diode current outside 8..12 uA")
        elif block == "ctle":
            need(abs(f["out_cm_v"] - f["in_cm_v"]) <= 0.020, "output CM more than 20 mV from the input CM")
            need(f["gain_dc_db"] > -6, "DC gain below -6 dB")
        elif block == "integ":
            need(f["cm_settle_cycles"] <= 14, "CM loop not within 5 mV of its end value for the last two of 16 cycles")
            need(0.35 <= f["held_cm_zero_v"] <= 0.55, "held CM at zero input outside 0.35..0.55 V")
            need(f["gain_g10"] > 0.3, "gain at G 10 below 0.3")
            need(f["trim_monotonic"] == 1, "IOS trim not monotonic")
        elif block == "ladder":
            need(f["tap_error_max_uv"] < 1000, "tap error above 1 mV")
        elif block == "sacmp":
            r = next(v for k, v in f.items() if k.startswith("sacmp.resolve_2mv_") and k != "sacmp.resolve_2mv_ss_ps")
            need(r < 125, "no decision within half a period at 2 mV")
        elif block == "ckbuf":
            need(f["step_min_ps"] > -1 and f["range_ps"] > 0, "delay does not follow the code")
        elif block == "phgen":
            need(abs(f["width_min_ps"] - 62.5) < 15 and f["int_to_ckc_ps"] > 0, "window or CKC order lost")
    except (KeyError, StopIteration) as e:
        bad.append(f"figure missing: {e}")
    return bad


def fmt(v):
    if v is None:
        return "-"
    if isinstance(v, tuple):
        return " / ".join(fmt(x) for x in v)
    if isinstance(v, float) and v == int(v) and abs(v) < 1e4:
        return f"{int(v)}"
    a = abs(v)
    return f"{v:.4g}" if a >= 1 or a == 0 else f"{v:.3g}"


def judge(block, row, f, p):
    """(text, state) of one row at one corner: state 'miss', 'tt-above' or '' ."""
    label, get, budget, j = row
    if get is None:
        return "-", ""
    v = get(f, p)
    if v is None:
        return "-", ""
    s = fmt(v)
    if j is None:
        return s, ""
    if isinstance(j, str):
        lim = float(j[2:])
        return (f"{s} (above the tt budget)", "tt-above") if v > lim else (s, "")
    return (f"**{s} (miss)**", "miss") if not j(v) else (s, "")


def table(store):
    out = ["| corner | transistors | temp (C) | vdd (V) | rscale = cscale | wl | what |",
           "|---|---|---|---|---|---|---|"]
    for n in COLUMNS:
        p = corner_params(n)
        what = CROSSINGS[n]["about"] if n in CROSSINGS else f"locked corner {REFS[n]} (reference)"
        out.append(f"| {n} | {p['process']} | {p['temp']:g} | {p['vdd']:g} | {p['rscale']:g} | {p['wl']:g} | {what} |")
    out.append("")
    misses, broken = [], []
    for block in BENCHES:
        recs = {n: store.get(f"{block}/{n}") for n in COLUMNS}
        out += [f"### {block}", "",
                "| figure | budget | " + " | ".join(COLUMNS) + " |", "|---|---|" + "---|" * len(COLUMNS)]
        row = ["works", "bench exits 0; function checks"]
        for n in COLUMNS:
            r = recs[n]
            if r is None:
                row.append("not run")
                continue
            why = ([f"bench exit {r['exit']}: {' '.join(r['stderr_tail'][-1:])}"] if r["exit"] != 0 else []) + \
                works(block, r["figures"], r["params"])
            row.append("yes" if not why else "**no**")
            if why:
                broken.append((block, n, why, r))
        out.append("| " + " | ".join(row) + " |")
        for rw in ROWS[block]:
            cells = [rw[0], rw[2]]
            for n in COLUMNS:
                r = recs[n]
                if r is None or r["exit"] != 0:
                    cells.append("-")
                    continue
                s, st = judge(block, rw, r["figures"], r["params"])
                cells.append(s)
                if st == "miss" and n in CROSSINGS:
                    ref = recs[CROSSINGS[n]["ref"]]
                    rs = judge(block, rw, ref["figures"], ref["params"]) if ref and ref["exit"] == 0 else ("-", "")
                    misses.append((block, n, rw[0], s.strip("*"), rw[2], CROSSINGS[n]["ref"], rs[0].strip("*")))
            out.append("| " + " | ".join(cells) + " |")
        out.append("| ngspice CPU (s) | - | " + " | ".join(
            fmt(recs[n]["cpu_s"]) if recs[n] else "-" for n in COLUMNS) + " |")
        out.append("| run (UTC) | - | " + " | ".join(
            (recs[n]["start_utc"][11:16] + (" (netlist changed in the run)" if recs[n]["netlists_changed_during_run"]
                                            else "")) if recs[n] else "-" for n in COLUMNS) + " |")
        out.append("")
        any_rec = next((r for r in recs.values() if r), None)
        if any_rec:
            ids = ", ".join(f"{k} {v['sha1']}{'' if v['committed'] else ' (not the committed file)'}"
                            for k, v in any_rec["netlists"].items())
            out += [f"Netlists read (SHA-1, first run of the row): {ids}. Command, corner xss_cold: "
                        f"`{hand_command(block, 'xss_cold')}`", ""]
        tt = store.get(f"{block}/ref_tt")
        if tt:
            out += [f"CPU at tt (ref_tt, {tt['start_utc']} UTC): {fmt(tt['cpu_s'])} ngspice CPU-s, "
                    f"{fmt(tt['wall_s'])} s wall.", ""]
    out += ["### CPU", "", "| corner | ngspice CPU-s, eight benches | wall s |", "|---|---|---|"]
    for n in ["ref_tt"] + COLUMNS:
        recs = [store.get(f"{b}/{n}") for b in BENCHES]
        if all(recs):
            out.append(f"| {n} | {sum(r['cpu_s'] or 0 for r in recs):.0f} | {sum(r['wall_s'] for r in recs):.0f} |")
        else:
            out.append(f"| {n} | not all run | - |")
    out += ["", "### Blocks that stop working", ""]
    out += [f"- {b} at {n}: {'; '.join(w)} (`{r['command']}`)" for b, n, w, r in broken] or ["- none"]
    out += ["", "### Budgets missed at a crossing", ""]
    out += [f"- {b} at {n}: {lab} = {s} against {bud}; {ref}: {rs}" for b, n, lab, s, bud, ref, rs in misses] \
        or ["- none"]
    return "\n".join(out) + "\n", broken


def load():
    return json.loads(STORE.read_text()) if STORE.is_file() else {}


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--child":
        child(sys.argv[2:])
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--blocks", default=",".join(BENCHES), help="comma list of blocks (default: all eight)")
    ap.add_argument("--corners", default=",".join(list(CROSSINGS) + ["ref_ss", "ref_ff"]),
                    help="comma list of crossings and references (ref_ss, ref_ff, ref_tt)")
    ap.add_argument("--table", default=None, help="write the Markdown table here (default: stdout)")
    ap.add_argument("--table-only", action="store_true", help="make the table from the stored results")
    ap.add_argument("--drafts", action="store_true", help="pass BADSINC_DRAFTS to the benches (drafts)")
    a = ap.parse_args()
    blocks = [b for b in a.blocks.split(",") if b]
    names = [n for n in a.corners.split(",") if n]
    for b in blocks:
        if b not in BENCHES:
            raise SystemExit(f"crossed: unknown block '{b}': known {', '.join(BENCHES)}")
    for n in names:
        corner_params(n)
    store = load()
    failed = False
    if not a.table_only:
        STORE.parent.mkdir(parents=True, exist_ok=True)
        for n in names:
            for b in blocks:
                print(f"# {b} at {n}: started {datetime.now(timezone.utc):%H:%M:%S} UTC", file=sys.stderr, flush=True)
                r = run_bench(b, n, a.drafts)
                store = load()            # another invocation may have stored meanwhile
                store[f"{b}/{n}"] = r
                STORE.write_text(json.dumps(store, indent=1, sort_keys=True))
                why = ([f"exit {r['exit']}"] if r["exit"] != 0 else []) + works(b, r["figures"], r["params"])
                failed |= bool(why)
                print(f"# {b} at {n}: exit {r['exit']}, {r['cpu_s']} ngspice CPU-s, {r['wall_s']} s wall"
                      + (f"; not working: {'; '.join(why)}" if why else ""), file=sys.stderr, flush=True)
                for k, v in r["figures"].items():
                    print(f"{b}.{n}.{k} = {v:.6g}")
                print(f"{b}.{n}.ngspice_cpu_s = {r['cpu_s']}", flush=True)
    text, broken = table(store)
    if a.table:
        Path(a.table).write_text(text)
    elif a.table_only:
        sys.stdout.write(text)
    sys.exit(1 if failed or (a.table_only and broken) else 0)


if __name__ == "__main__":
    main()
