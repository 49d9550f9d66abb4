"""Logic bench: lint, synthesis and the Verilator testbench of rtl/ (architecture, section 5).

    python3 bench/logic.py [--table bench/logic/slice_tt.tsv] [--cases a,b] [--plot] [--jobs 2]
    python3 bench/logic.py --standin      # write a stand-in slice table into build/logic/ and use it

Counts as failures: every warning of `verilator --lint-only -Wall` over rtl/; a failed Yosys synthesis
(read_slang, synth -top rx_logic -flatten), any latch in it or any warning of its SystemVerilog front end; a
failed build; every failed check of the testbench or of the netlist cases (ckr_cone, chk_tree: the flattened
Yosys netlist of rx_logic from the same synthesis, each register's input cone walked through logic); every
case whose run crashes or ends without its END line; every output of rx_logic found unknown in the Icarus
reset test (case `reset`, bench/logic_reset.py: one failure a run and port, each listed with its first time),
and a reset run that cannot be compiled, crashes or checks nothing.
Prints `failures = N`, `checks = N`, `reset_unknown = N` (signoff names them logic.failures and logic.checks), the case-6
figures beside the model's (centre_code_s0..3, model_centre_code, h1_lsb, model_h1_lsb) and the CPU
seconds; failing items go to stderr. Exits non-zero when the build or a run fails. `--plot` writes
doc/plots/training_tt.png from case 6's trace.

The slice model reads a table of each slice's own cursors against its trim code, generated from the
statistical model at tt (bench/logic/slice_tt.tsv, model/export_logic.py); its format is in
bench/logic/README.md. bench/train.py and bench/eyescan.py build their testbenches with `build` here.
"""
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TB = ROOT / "bench" / "logic" / "tb_logic.sv"
TABLE = ROOT / "bench" / "logic" / "slice_tt.tsv"
STANDIN_SKEW = (0, 1, 0, -1)    # the stand-in table's slice skews in trim codes

# The cases of the brief (numbered as there); each is one run of the testbench.
CASES = [
    ("r2_stuck", 1), ("s2_order", 1), ("s4_sweep", 1), ("p2_closed", 1), ("p2_start", 1), ("r10_vote", 1),
    ("q2_nearer", "Q2"), ("q2_tie", "Q2"), ("s1_v4", 1),
    ("to_bias", 2), ("to_ocal", 2), ("to_eye", 2), ("to_dfe", 2), ("to_check", 2), ("to_clkstop", 2),
    ("to_noclk", 2),
    ("relock", 3), ("reset_mid", 4), ("apb", 5), ("train_tt", 6),
    ("ckr_cone", "F1"), ("chk_tree", "F1"), ("pol_swap", "F3"), ("reset", "F2"),
]
# Cases judged on the synthesised netlist (Yosys, flattened), not by the testbench.
NETLIST_CASES = ("ckr_cone", "chk_tree")
# The reset test runs in Icarus Verilog (bench/logic_reset.py, bench/logic/tb_reset.sv), not in Verilator.
RESET_CASE = "reset"
CHK_DEPTH_MAX = 40              # cells from the checker's error bits to any register (see bench/logic/README.md)


def fail(msg):
    print(f"logic: {msg}", file=sys.stderr)


def out_dir():
    d = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    d.mkdir(parents=True, exist_ok=True)
    return d


def write_standin(path):
    """A plausible stand-in for the model's table: main cursor ~150 mV at code 31 falling to 0 over
    +-30 codes, h1 ~25 % of h0, the neighbours growing as the window leaves the centre; slice k's columns
    are slice 0's moved by STANDIN_SKEW[k] codes."""
    cc = 31

    def cur(c):
        if not 0 <= c <= 63:
            return [0.0] * 5    # beyond slice 0's codes: no signal, as the testbench has beyond a table
        u = ((c - cc) / 30.0) ** 2
        h0 = max(0.0, 150.0 * (1.0 - u))
        hm1 = 10.0 + (140.0 * u if c > cc else 0.0)
        h1 = 37.5 + (110.0 * u if c < cc else 0.0)
        return [hm1, h0, h1, 10.0, 5.0]
    lines = ["# stand-in written by bench/logic.py --standin (not the model's table): do not commit",
             "# lsb_mv 60.0", "# noise_mv 2.5", "# centre_code " + " ".join(str(cc - k) for k in STANDIN_SKEW),
             "# columns: code, then h_m1 h_0 h_1 h_2 h_3 of slice 0, 1, 2, 3"]
    for c in range(64):
        lines.append(f"{c:2d}  " + "  ".join(" ".join(f"{h:7.2f}" for h in cur(c + k)) for k in STANDIN_SKEW))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """(centre codes, lsb_mv, rows): the table header's centre code of each slice, and its rows by code,
    each [[h_m1, h_0, h_1, h_2, h_3] of slice 0, .. of slice 3]."""
    centre, lsb, rows = None, None, {}
    for line in path.read_text().splitlines():
        if line.lstrip().startswith("#"):
            s = line.lstrip()[1:].split()
            s = ["#"] + s
        else:
            s = line.split()
        if not s:
            continue
        if s[0] == "#":
            if len(s) >= 2 and s[1] == "centre_code":
                if len(s) != 6:
                    raise ValueError(f"{path}: want four codes in '{line}'")
                centre = [int(x) for x in s[2:]]
            if len(s) >= 3 and s[1] == "lsb_mv":
                lsb = float(s[2])
            continue
        if len(s) != 21:
            raise ValueError(f"{path}: bad row '{line}' (want a code and 4 x 5 cursors)")
        h = [float(x) for x in s[1:]]
        rows[int(s[0])] = [h[5 * k:5 * k + 5] for k in range(4)]
    if sorted(rows) != list(range(64)) or centre is None or lsb is None:
        raise ValueError(f"{path}: want codes 0..63, a '# centre_code' and a '# lsb_mv' line")
    return centre, lsb, rows


def closed_shift(rows):
    """The least table shift that closes code 32 on every slice (P2), plus two codes of margin."""
    def inner(k, c):
        if c < 0 or c > 63:
            return -1.0         # beyond the table the testbench's slice sees no signal
        h = rows[c][k]
        return h[1] - sum(abs(x) for i, x in enumerate(h) if i != 1)
    for s in range(0, 40):
        if all(inner(k, 32 + s) < 0 for k in range(4)):
            return s + 2
    raise ValueError("no shift closes code 32 on every slice")


def pattern_eye_centres(rows, lsb, shift=0):
    """For each slice, the middle of the widest span of trim codes whose noise-free pattern eye (every
    PRBS7 position) of the slice's own cursors is open in codes, as the eye scan judges it: some flash
    threshold (j-4) LSB lies above every held 0 and below every held 1. The table's own answer to the eye
    scan's centre."""
    sys.path.insert(0, str(ROOT / "bench"))
    import prbs
    bits = prbs.prbs(7, 127 + 5)
    syms = [2 * b - 1 for b in bits]
    out = []
    for k in range(4):
        spans, run_start, best = [], None, (0, 0)
        for c in range(65):
            t = c + shift
            is_open = False
            if c < 64 and 0 <= t <= 63:
                h = rows[t][k]
                held = {0: [], 1: []}
                for i in range(4, 127 + 4):
                    v = sum(h[m + 1] * syms[i - m] for m in range(-1, 4))
                    held[bits[i]].append(v)
                lo1, hi0 = min(held[1]), max(held[0])
                is_open = any(hi0 < (j - 4) * lsb < lo1 for j in range(1, 8))
            if is_open and run_start is None:
                run_start = c
            if not is_open and run_start is not None:
                if c - run_start > best[1]:
                    best = (run_start, c - run_start)
                run_start = None
        out.append(best[0] + (best[1] - 1) // 2 if best[1] else None)
    return out


def run(cmd, log, cwd=ROOT):
    with open(log, "w") as f:
        p = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    return p.returncode, Path(log).read_text()


def lint(d):
    rc, text = run(["verilator", "--lint-only", "-Wall", "--top-module", "rx_logic"] + [str(p) for p in RTL],
                   d / "lint.log")
    warns = [l for l in text.splitlines() if l.startswith("%Warning") or l.startswith("%Error")]
    if rc != 0 and not warns:
        warns = [f"verilator lint exited {rc}"]
    return warns


def synth(d, files=None, top="rx_logic", json=None):
    """Yosys (read_slang, synth): (cell count, problems). A failed run or any latch is a problem. With json,
    the same run writes the flattened netlist there for the netlist cases: read_slang hands synth a design
    without hierarchy, so `synth -flatten` gives the netlist that synth alone gives (the same JSON, byte for
    byte, note "The short benches' CPU"), and one synthesis serves both."""
    files = files or RTL
    script = d / f"synth_{top}.ys"
    script.write_text("read_slang " + " ".join(str(p) for p in files) + f" --top {top}\n"
                      f"synth -top {top}" + (" -flatten" if json else "") + "\nstat\n"
                      + (f"write_json {json}\n" if json else ""))
    log = d / f"synth_{top}.log"
    rc, _ = run(["yosys", "-q", "-l", str(log), "-s", str(script)], d / f"synth_{top}.out")
    text = log.read_text() if log.is_file() else ""
    if rc != 0 or "Printing statistics" not in text:
        return None, [f"yosys exited {rc} (see {log})"]
    stats = text[text.rindex("Printing statistics"):]
    latches = sum(int(m.group(1)) for m in re.finditer(r"^\s+(\d+)\s+\$_?\w*latch\w*", stats, re.M | re.I))
    m = re.search(r"^\s+(\d+)\s+cells$", stats, re.M)
    ncells = int(m.group(1)) if m else None
    problems = [f"{latches} latch cells after synthesis"] if latches else []
    problems += [f"front end: {w}" for w in re.findall(r"^(\S+\.sv:\d+:\d+: warning: .*)$", text, re.M)]
    if ncells is None:
        problems.append(f"no cell count in {log}")
    return ncells, problems


# The C++ of a Verilator build at -O1 (its default -Os) and in one translation unit (VM_PARALLEL_BUILDS=0:
# no precompiled headers, each header read once): the testbench's cases are inlined into one coroutine of
# about 40,000 lines, which g++ takes longest over at -Os; so built the testbench costs about half the CPU
# and the cases run faster, their logs the same byte for byte (note "The short benches' CPU")
OPT_MAKEFLAGS = ("OPT_FAST=-O1", "OPT_GLOBAL=-O1", "VM_PARALLEL_BUILDS=0")


def build(d, tb=TB, top="tb_logic", sources=None, defines=()):
    """Verilator --binary of testbench tb (module top) with sources (default all of rtl/) in d/obj (d/obj_TOP
    for another top), each of defines given as +define+NAME; the executable's path, or None when the build
    fails (see d/build.log, d/build_TOP.log)."""
    sources = RTL if sources is None else sources
    obj = d / ("obj" if top == "tb_logic" else f"obj_{top}")
    cmd = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
           "-Wno-ZERODLY", "-Wno-INITIALDLY", "--top-module", top, "-Mdir", str(obj), "-o", top]
    cmd += [w for f in OPT_MAKEFLAGS for w in ("-MAKEFLAGS", f)] + [f"+define+{n}" for n in defines]
    cmd += [str(tb)] + [str(p) for p in sources]
    rc, _ = run(cmd, d / ("build.log" if top == "tb_logic" else f"build_{top}.log"))
    exe = obj / top
    if rc != 0 or not exe.is_file():
        return None
    return exe


def netlist(d):
    """Flattened Yosys netlist of rx_logic as (module, driver of each bit, flops, names of each bit), from the
    JSON that synth(d, json=...) wrote in main (None when it is missing)."""
    js = d / "flat_rx_logic.json"
    if not js.is_file():
        return None
    m = json.loads(js.read_text())["modules"]["rx_logic"]
    drv, ffs, names = {}, {}, {}
    for cn, c in m["cells"].items():
        for p, bits in c["connections"].items():
            if c.get("port_directions", {}).get(p) == "output":
                for b in bits:
                    drv[b] = cn
        if "Q" in c["connections"] and "C" in c["connections"]:
            ffs[cn] = c
    for n, v in m["netnames"].items():
        if not v.get("hide_name"):
            for i, b in enumerate(v["bits"]):
                if isinstance(b, int):
                    names.setdefault(b, []).append(f"{n}[{i}]" if len(v["bits"]) > 1 else n)
    return m, drv, ffs, names


def cone_walker(m, drv, ffs):
    """cone(bit) -> (sources, depth): the flops and input bits that reach `bit` through logic alone, and the
    most cells on any such path."""
    sys.setrecursionlimit(200000)
    memo = {}

    def cone(b):
        if not isinstance(b, int):
            return frozenset(), 0
        if b in memo:
            return memo[b]
        cn = drv.get(b)
        if cn is None:
            r = (frozenset([("in", b)]), 0)
        elif cn in ffs:
            r = (frozenset([("ff", cn)]), 0)
        else:
            memo[b] = (frozenset(), 0)
            c = m["cells"][cn]
            src, dep = set(), 0
            for p, bits in c["connections"].items():
                if c["port_directions"].get(p) == "input":
                    for x in bits:
                        s_, d_ = cone(x)
                        src |= s_
                        dep = max(dep, d_)
            r = (frozenset(src), dep + 1)
        memo[b] = r
        return r
    return cone


def netlist_cases(d, wanted):
    """The F1 structure checks as (name, ok, why) rows, per case."""
    nl = netlist(d)
    if nl is None:
        return {n: [(n, False, f"flattened synthesis failed (see {d / 'synth_rx_logic.log'})")] for n in wanted}
    m, drv, ffs, names = nl
    cone = cone_walker(m, drv, ffs)

    def fan_in(cn):
        src = set()
        for p in ("D", "E"):
            for b in ffs[cn]["connections"].get(p, []):
                src |= cone(b)[0]
        return src

    def qname(cn, prefer=""):
        q = names.get(ffs[cn]["connections"]["Q"][0], [cn])
        return next((x for x in q if x.startswith(prefer)), q[0])
    out = {}
    if "ckr_cone" in wanted:
        # F1: a register clocked by a CKRk depends through logic on at most one decision (an input bit d or a
        # CKRk register that carries decisions), its own output aside: the count belongs to clk_w
        ports = m["ports"]
        ckr, dbits = set(ports["ckr"]["bits"]), set(ports["d"]["bits"])
        ckr_ff = [cn for cn, c in ffs.items() if c["connections"]["C"][0] in ckr]
        carriers = set()

        def is_dec(src):
            k, v = src
            return (k == "in" and v in dbits) or (k == "ff" and v in carriers)
        while True:
            new = {cn for cn in ckr_ff if cn not in carriers and any(is_dec(x) for x in fan_in(cn))}
            if not new:
                break
            carriers |= new
        worst, wname = 0, "-"
        for cn in ckr_ff:
            n = sum(1 for x in fan_in(cn) if is_dec(x) and x[1] != cn)
            if n > worst:
                worst, wname = n, qname(cn, "u_des")
        rows = [("ckr_registers_found", len(ckr_ff) > 0 and len(carriers) > 0,
                 f"{len(ckr_ff)} CKR registers, {len(carriers)} carry decisions"),
                ("ckr_one_decision_a_register", worst <= 1,
                 f"{wname} depends through logic on {worst} decisions (want <= 1)")]
        out["ckr_cone"] = rows
        print(f"# ckr_cone: {len(ckr_ff)} CKR registers, worst decision fan-in {worst} ({wname})")
    if "chk_tree" in wanted:
        # F1: the checker acts on a registered window verdict, and the window is a shallow tree
        err = {cn for cn in ffs if qname(cn, "u_chk.").startswith("u_chk.err_bits")}
        lock = [cn for cn in ffs if qname(cn, "u_chk.") == "u_chk.locked"]
        memo = {}

        def depth_from(b):
            if not isinstance(b, int):
                return -1
            if b in memo:
                return memo[b]
            cn = drv.get(b)
            if cn is None or cn in ffs:
                r = 0 if cn in err else -1
            else:
                memo[b] = -1
                c = m["cells"][cn]
                best = max([depth_from(x) for p, bits in c["connections"].items()
                            if c["port_directions"].get(p) == "input" for x in bits] + [-1])
                r = best + 1 if best >= 0 else -1
            memo[b] = r
            return r
        deep, dname = 0, "-"
        for cn, c in ffs.items():
            for p in ("D", "E"):
                for b in c["connections"].get(p, []):
                    x = depth_from(b)
                    if x > deep:
                        deep, dname = x, qname(cn, "u_chk.")
        fed = sorted(x[1] for cn in lock for x in fan_in(cn) if x[0] == "ff" and x[1] in err)
        rows = [("chk_registers_found", len(err) == 32 and len(lock) == 1,
                 f"{len(err)} error-bit registers, {len(lock)} lock register"),
                ("chk_lock_after_registered_verdict", len(lock) == 1 and not fed,
                 f"u_chk.locked depends through logic on {len(fed)} error-bit registers (want 0)"),
                ("chk_window_depth", deep <= CHK_DEPTH_MAX,
                 f"{deep} cells from the error bits to {dname} (want <= {CHK_DEPTH_MAX})")]
        out["chk_tree"] = rows
        print(f"# chk_tree: depth {deep} cells from u_chk/err_bits (to {dname})")
    return out


def prepare(table):
    """The table's header centres, LSB, rows, the P2 case's shift and the expected centres {shift: [..]}
    (pattern_eye_centres at shift 0 and at the P2 shift); ValueError when the table is unusable."""
    centre, lsb, rows = read_table(table)
    shift = closed_shift(rows)
    eye_centres = {0: pattern_eye_centres(rows, lsb, 0)}
    eye_centres[shift] = pattern_eye_centres(rows, lsb, shift)
    if None in eye_centres[0] or None in eye_centres[shift]:
        raise ValueError("the table's pattern eye is closed at every code of some slice")
    return centre, lsb, rows, shift, eye_centres


def parse_case(name, text):
    """(checks [(PASS|FAIL, name, why)], figures {name: value}, ended) of one testbench run's output."""
    checks = [(r[0], r[1], r[2].strip()) for r in
              re.findall(r"^CHECK (PASS|FAIL) (\S+?)(?::|$)(.*)$", text, re.M)]
    figs = {m.group(1): float(m.group(2)) for m in re.finditer(r"^FIG (\S+) = (\S+)$", text, re.M)}
    ended = re.search(rf"^END {re.escape(name)}$", text, re.M) is not None
    return checks, figs, ended


def run_case(exe, d, name, table, shift, centres, trace, seed=1):
    args = [str(exe), f"+case={name}", f"+table={table}", f"+seed={seed}", f"+shift={shift}"]
    args += [f"+expc{k}={c}" for k, c in enumerate(centres)]
    if trace:
        args.append(f"+trace={trace}")
    log = d / f"case_{name}.log"
    t0 = time.time()
    rc, text = run(args, log)
    return name, rc, text, time.time() - t0


def plot(trace, png, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = [[float(x) for x in l.split()] for l in trace.read_text().splitlines() if l.strip()]
    if not rows:
        raise ValueError(f"{trace}: empty trace")
    t = [r[0] for r in rows]
    names = ["IDLE", "BIAS_WAIT", "OFFSET_CAL", "EYE_SCAN", "DFE_ADAPT", "CHECK", "READY", "ERROR"]
    fig, (a0, a1, a2) = plt.subplots(3, 1, figsize=(6.4, 4.0), dpi=100, sharex=True,
                                     gridspec_kw={"height_ratios": [1.2, 1, 1.6]})
    a0.step(t, [r[1] for r in rows], where="post", color="k", lw=1)
    a0.set_yticks(range(8))
    a0.set_yticklabels(names, fontsize=5)
    a0.set_ylim(-0.5, 7.5)
    a0.set_title(f"rx_logic training at tt: {command}, case train_tt", fontsize=8)
    a1.plot(t, [r[2] / 64.0 for r in rows], color="C3", lw=1)
    a1.set_ylabel("h1 (LSB)", fontsize=7)
    for k in range(4):
        a2.plot(t, [r[3 + k] for r in rows], lw=0.8, label=f"TRIM{k}")
    a2.set_ylabel("trim code", fontsize=7)
    a2.set_xlabel("time (us)", fontsize=7)
    a2.legend(fontsize=5, ncol=4, loc="lower right")
    for a in (a0, a1, a2):
        a.tick_params(labelsize=6)
        a.grid(alpha=0.3)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--table", default=str(TABLE), help="the slice table (default bench/logic/slice_tt.tsv)")
    ap.add_argument("--standin", action="store_true", help="write a stand-in table into build/logic/, use it")
    ap.add_argument("--cases", default="all", help="comma list of case names, or all")
    ap.add_argument("--jobs", type=int, default=2, help="testbench runs at once (at most 2)")
    ap.add_argument("--plot", action="store_true", help="write doc/plots/training_tt.png from case train_tt")
    a = ap.parse_args()
    d = out_dir()
    jobs = max(1, min(2, a.jobs))
    t_start = time.time()

    table = Path(a.table)
    if a.standin:
        table = d / "slice_standin.tsv"
        write_standin(table)
    if not table.is_file():
        fail(f"missing slice table {table} (made by the model's generator; `--standin` writes a stand-in)")
        sys.exit(2)
    try:
        centre, lsb, rows, shift, eye_centres = prepare(table)
    except ValueError as e:
        fail(str(e))
        sys.exit(2)

    names = [c for c, _ in CASES] if a.cases == "all" else a.cases.split(",")
    unknown = [n for n in names if n not in dict(CASES)]
    if unknown:
        fail(f"unknown cases {unknown}; known {[c for c, _ in CASES]}")
        sys.exit(2)

    failures, checks, misses = 0, 0, []
    broken = False

    warns = lint(d)
    checks += 1
    failures += len(warns)
    if warns:
        misses += [f"lint: {w}" for w in warns]

    want_nl = [n for n in names if n in NETLIST_CASES]
    flat = d / "flat_rx_logic.json"
    flat.unlink(missing_ok=True)                # nothing of an earlier run is read as this one's
    ncells, synth_errs = synth(d, json=flat if want_nl else None)
    checks += 1
    if ncells is None or synth_errs:
        failures += max(1, len(synth_errs))
        misses += [f"synth: {e}" for e in synth_errs] or ["synth: no cell count"]

    want_reset = RESET_CASE in names
    names = [n for n in names if n not in NETLIST_CASES and n != RESET_CASE]
    reset_unknown = None
    if want_reset:
        sys.path.insert(0, str(ROOT / "bench"))
        import logic_reset
        res = logic_reset.run_full(d / "reset", ROOT / "rtl", jobs)
        reset_unknown = logic_reset.count(res)
        checks += 1 + len(res["runs"])             # the case and each of its runs (edge checks printed apart)
        failures += reset_unknown
        misses += res["unknown"] + res["broken"]
        if res["broken"]:
            broken = True
        print(f"# case {RESET_CASE}: {res['checks']} edge checks in {len(res['runs'])} Icarus runs, "
              f"{reset_unknown} unknown outputs or broken runs")
    if want_nl:
        for name, rows in netlist_cases(d, want_nl).items():
            checks += 1 + len(rows)
            bad = [r for r in rows if not r[1]]
            failures += len(bad) + (1 if bad else 0)
            misses += [f"{name}: {r[0]}: {r[2]}" for r in bad]
            print(f"# case {name}: {len(rows)} checks, {len(bad)} failed")

    exe = build(d)
    checks += 1
    if exe is None:
        failures += 1
        misses.append(f"build: verilator failed (see {d / 'build.log'})")
        broken = True
    figs = {}
    if exe is not None:
        trace = d / "trace_train_tt.tsv"
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futs = [pool.submit(run_case, exe, d, n, str(table), shift if n == "p2_closed" else 0,
                                eye_centres[shift if n == "p2_closed" else 0],
                                str(trace) if n == "train_tt" else None) for n in names]
            for f in futs:
                name, rc, text, wall = f.result()
                case_checks, case_figs, ended = parse_case(name, text)
                checks += 1                              # the case itself
                n_bad = sum(1 for r in case_checks if r[0] == "FAIL")
                checks += len(case_checks)
                failures += n_bad
                for r in case_checks:
                    if r[0] == "FAIL":
                        misses.append(f"{name}: {r[1]}: {r[2]}")
                if rc != 0 or not ended:
                    failures += 1
                    broken = True
                    misses.append(f"{name}: run exited {rc}{'' if ended else ' without END'} "
                                  f"(see {d / ('case_' + name + '.log')})")
                elif n_bad:
                    failures += 1                       # the case as a whole failed
                figs.update(case_figs)
                print(f"# case {name}: {len(case_checks)} checks, {n_bad} failed, {wall:.1f} s wall")
        if a.plot:
            if "train_tt" in names and trace.is_file():
                cmd = "python3 bench/logic.py " + ("--standin " if a.standin else "") + "--plot"
                if not a.standin and Path(a.table).resolve() != TABLE.resolve():
                    cmd += f" --table {Path(a.table).name}"
                plot(trace, ROOT / "doc" / "plots" / "training_tt.png", cmd)
            else:
                misses.append("plot: no trace from case train_tt")
                failures += 1

    for m in misses:
        print(f"# FAIL {m}")
        fail(m)
    if ncells is not None:
        print(f"synth_cells = {ncells}")
    if reset_unknown is not None:
        print(f"reset_unknown = {reset_unknown}")
        print(f"reset_edge_checks = {res['checks']}")
    for k in ["centre_code_s0", "centre_code_s1", "centre_code_s2", "centre_code_s3",
              "trim_apb_s0", "trim_apb_s1", "trim_apb_s2", "trim_apb_s3", "model_centre_code",
              "table_centre_code_s0", "table_centre_code_s1", "table_centre_code_s2", "table_centre_code_s3",
              "model_centre_code_s0", "model_centre_code_s1", "model_centre_code_s2", "model_centre_code_s3",
              "h1_lsb", "model_h1_lsb", "level_lsb", "model_h0_lsb", "train_time_us", "cal_residue_worst_mv",
              "cal_split_votes", "q2_comparators", "q2_took_c_plus_1", "q2_kept_c", "q2_ties", "q2_end_codes",
              "q2_truly_nearer", "q2_pairs", "q2_step_min_mv", "q2_step_max_mv", "q2_residue_search_worst_mv",
              "q2_residue_worst_mv", "q2_residue_search_mean_mv", "q2_residue_mean_mv", "q2_residue_nearer_mean_mv",
              "q2_beyond_half_step_1sigma", "q2_tie_kept_c", "v4_rise_to_first_decision_ns",
              "v4_fall_to_first_word_ns", "s4_words_collected", "relock_words_unlocked", "relock_drop_edges", "pol_off_cause", "pol_off_error_us"]:
        if k in figs:
            print(f"{k} = {figs[k]:g}")
    for st in ["bias", "ocal", "eye", "dfe", "check"]:
        for k in [f"train_{st}_pclk", f"to_{st}_default_pclk"]:
            if k in figs:
                print(f"{k} = {figs[k]:g}")
    after = [v for k, v in figs.items() if k.startswith("s2_read_after_ps")]
    before = [v for k, v in figs.items() if k.startswith("s2_read_before_ps")]
    if after:
        print(f"read_after_load_min_ps = {min(after):g}")
        print(f"read_before_load_min_ps = {min(before):g}")
    hops = [v for k, v in figs.items() if k.startswith("s2_release_hop_ps")]
    if hops:
        print(f"release_hop_min_ps = {min(hops):g}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    print(f"wall_s = {time.time() - t_start:.1f}")
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    sys.exit(1 if broken else 0)


if __name__ == "__main__":
    main()
