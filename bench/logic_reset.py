"""The logic's reset test: rx_logic's outputs through a power-up reset, in Icarus Verilog (design review,
third round, F2).

    python3 bench/logic_reset.py [--rtl DIR] [--jobs N] [--out DIR]

bench/logic/tb_reset.sv runs rx_logic with every clock running as the logic bench has them (UI 62.5 ps;
CKRk rises (k+1) UI + 143.6 ps into each 250 ps cycle, trim code 32, and falls 105.5 ps later; CKW rises
27.9 ps into each cycle; PCLK 100 MHz). D of slice k changes 40 ps after each CKRk rise to a thermometer code whose
comparator 4 is the PRBS7 bit of that UI and whose level moves with two other PRBS7 bits, never unknown.
rst_n and PRESETn go low at time zero by an assignment in an initial block (a falling edge). Six runs, one
Icarus simulation each, selected by +run=NAME: ui0..ui3 release both together 1 us + 62.5 u + 31 ps, a
quarter UI into UI u of the cycle (as the logic bench's case s2_order; CKR0 falls 237.5 ps into the cycle,
so the four lie in the four UIs before the CKR0 fall that takes the release); pre_before and pre_after
release rst_n as ui0 does and PRESETn 200 ns before it and 200 ns after it. APB is idle except for one
write of CTRL = 0xAF (START, FE_QUIET, default EQ, G and LS) 200 ns after the last release, so that the
sequencer leaves IDLE and the calibration and scan outputs move. Every output port of rx_logic is checked
with $isunknown 1 ps after every edge of clk_w and of PCLK, both edges, from 100 ns after the reset is
asserted until 5 us after the last release (clk_w stands still in reset: the checks there are PCLK's).

Each (run, output port) that is ever unknown is one failure, printed as `UNKNOWN <run> <port> first <ns>
edges <n>` (and the last unknown time in the run's log); `reset_unknown` is their number. `reset_checks` is
the number of edge checks made (each checks every port). These are failures too, listed on stderr, and make
the script exit 1: an Icarus compile error or any compile message other than the known "sorry: constant
selects in always_* processes" and warnings (warnings are shown as `# compile warning` lines, not counted);
an output port of rx_logic that the testbench does not check; a run that crashes, times out (600 s), ends
without its END line, made no checks or prints a line this script cannot read. Each such run counts one in
reset_unknown, a failed compile six. `reset_cpu_s` is the CPU of the compile and the runs, measured for each
child process. Default output directory: $SIGNOFF_DIR/reset if SIGNOFF_DIR is set, else build/logic_reset.
"""
import argparse
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "bench" / "logic" / "tb_reset.sv"
RUNS = ["ui0", "ui1", "ui2", "ui3", "pre_before", "pre_after"]
TIMEOUT_S = 600
# the known Icarus message on rtl/ (two wordings: Icarus 13 and 12)
SORRY = re.compile(r"^\S+:\d+: sorry: constant selects in always_\* processes are not (?:fully|currently) "
                   r"supported \((?:the process will be sensitive to all bits in '[^']+'|all bits will be "
                   r"included)\)\.$")
WARNING = re.compile(r"^\S+:\d+: warning: ")
CONTINUED = re.compile(r"^\S+:\d+:\s+: ")
LINE_RES = {
    "unknown": re.compile(r"^UNKNOWN (\S+) (\S+) first (\d+(?:\.\d+)?) edges (\d+)$"),
    "checks": re.compile(r"^CHECKS (\S+) (\d+)$"),
    "ports": re.compile(r"^PORTS((?: \w+)+)$"),
    "end": re.compile(r"^END (\S+)$"),
    "note": re.compile(r"^# "),
}


def default_out():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "reset"
    return ROOT / "build" / "logic_reset"


def spawn(cmd, log, cwd):
    """Run cmd with stdout and stderr into log: (exit code or None on time-out, text, CPU seconds)."""
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
        timer = threading.Timer(TIMEOUT_S, p.kill)
        timer.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
        p.returncode = os.waitstatus_to_exitcode(status)
    timed_out = os.WIFSIGNALED(status) and os.WTERMSIG(status) == 9       # the timer's kill (or another)
    return (None if timed_out else p.returncode), Path(log).read_text(errors="replace"), ru.ru_utime + ru.ru_stime


def output_ports(rtl_dir):
    """The output ports declared in rx_logic's (ANSI) header."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", (rtl_dir / "rx_logic.sv").read_text(), flags=re.S)
    m = re.search(r"\bmodule\s+rx_logic\b\s*(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\((.*?)\);", text, re.S)
    if not m:
        raise ValueError(f"no module rx_logic header in {rtl_dir / 'rx_logic.sv'}")
    ports, direction = [], None
    for decl in m.group(1).split(","):
        d = re.match(r"\s*(input|output|inout)\b", decl)
        if d:
            direction = d.group(1)
        name = re.search(r"(\w+)\s*(?:\[[^\]]*\]\s*)*$", decl.strip())
        if not name or direction is None:
            raise ValueError(f"cannot read the port declaration '{decl.strip()}' of rx_logic")
        if direction == "output":
            ports.append(name.group(1))
    return ports


def parse_run(name, rc, text, ports_want):
    """(unknown lines, broken reasons, checks) of one run's log."""
    unknown, broken, checks, ended, ports = [], [], None, False, None
    for line in text.splitlines():
        if not line.strip():
            continue
        kind = next((k for k, r in LINE_RES.items() if r.match(line)), None)
        m = LINE_RES[kind].match(line) if kind else None
        if kind == "unknown" and m.group(1) == name:
            unknown.append(line)
        elif kind == "checks" and m.group(1) == name:
            checks = int(m.group(2))
        elif kind == "ports":
            ports = m.group(1).split()
        elif kind == "end" and m.group(1) == name:
            ended = True
        elif kind == "note":
            pass
        else:
            broken.append(f"unreadable line: {line!r}")
    if rc is None:
        broken.append(f"killed: time-out of {TIMEOUT_S} s or another SIGKILL")
    elif rc != 0:
        broken.append(f"vvp exited {rc}")
    if not ended:
        broken.append("no END line")
    if checks is None:
        broken.append("no CHECKS line")
    elif checks == 0:
        broken.append("made no checks")
    if ports is None:
        broken.append("no PORTS line")
    else:
        missing = sorted(set(ports_want) - set(ports))
        if missing:
            broken.append(f"output ports of rx_logic not checked: {' '.join(missing)}")
    return unknown, broken, checks or 0


def run_full(out_dir: Path, rtl_dir: Path, jobs: int = 2) -> dict:
    """Compile once, run the six runs: a dict with unknown (UNKNOWN lines), broken (lines), checks, cpu_s."""
    out_dir = Path(out_dir)
    rtl_dir = Path(rtl_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    res = {"unknown": [], "broken": [], "warnings": [], "checks": 0, "cpu_s": 0.0, "runs": {}}
    srcs = sorted(rtl_dir.glob("*.sv"))
    if not srcs or not (rtl_dir / "rx_logic.sv").is_file():
        res["broken"].append(f"reset: no rx_logic.sv in {rtl_dir}")
        return res
    try:
        ports_want = output_ports(rtl_dir)
    except ValueError as e:
        res["broken"].append(f"reset: {e}")
        return res
    vvp = out_dir / "tb_reset.vvp"
    for old in [vvp] + list(out_dir.glob("run_*.log")):
        old.unlink(missing_ok=True)             # nothing of an earlier run is read as this one's
    try:
        rc, text, cpu = spawn(["iverilog", "-g2012", "-o", str(vvp), str(TB)] + [str(p) for p in srcs],
                              out_dir / "compile.log", ROOT)
    except OSError as e:
        res["broken"].append(f"reset: cannot run iverilog: {e}")
        return res
    res["cpu_s"] += cpu
    other, in_warning = [], False
    for l in text.splitlines():
        if not l.strip() or SORRY.match(l):
            in_warning = False
        elif WARNING.match(l) or (in_warning and CONTINUED.match(l)):
            res["warnings"].append(l)           # shown, not counted: only errors stop the test
            in_warning = True
        else:
            other.append(l)
            in_warning = False
    if rc != 0 or other or not vvp.is_file():
        res["broken"].append(f"reset: iverilog exited {rc} (see {out_dir / 'compile.log'})")
        res["broken"] += [f"reset: compile: {l}" for l in other]
        return res

    def one(name):
        try:
            return name, spawn(["vvp", "-n", str(vvp), f"+run={name}"], out_dir / f"run_{name}.log", ROOT)
        except OSError as e:
            return name, (-1, f"cannot run vvp: {e}", 0.0)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for name, (rc, text, cpu) in pool.map(one, RUNS):
            res["cpu_s"] += cpu
            unknown, broken, checks = parse_run(name, rc, text, ports_want)
            res["unknown"] += unknown
            res["broken"] += [f"reset: run {name}: {b} (see {out_dir / ('run_' + name + '.log')})"
                              for b in broken]
            res["checks"] += checks
            res["runs"][name] = {"checks": checks, "unknown": len(unknown), "broken": len(broken), "cpu_s": cpu}
    return res


def count(res):
    """reset_unknown: the unknown (run, port) pairs, plus one for each run (or compile) that broke."""
    broken_runs = {m.group(1) for b in res["broken"] if (m := re.match(r"reset: run (\S+):", b))}
    other = [b for b in res["broken"] if not b.startswith("reset: run ") and not b.startswith("reset: compile: ")]
    return len(res["unknown"]) + len(broken_runs) + (len(RUNS) if other else 0)


def run(out_dir: Path, rtl_dir: Path, jobs: int = 2) -> tuple[int, list[str], int]:
    """(reset_unknown, the failure lines, edge checks made) as bench/logic.py counts them."""
    res = run_full(out_dir, rtl_dir, jobs)
    return count(res), res["unknown"] + res["broken"], res["checks"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--rtl", default=str(ROOT / "rtl"), help="the RTL directory (default: rtl/)")
    ap.add_argument("--jobs", type=int, default=2, help="Icarus runs at once (default 2)")
    ap.add_argument("--out", default=None, help="output directory (default $SIGNOFF_DIR/reset or "
                                                 "build/logic_reset)")
    a = ap.parse_args()
    t0 = time.time()
    res = run_full(Path(a.out) if a.out else default_out(), Path(a.rtl), a.jobs)
    for w in res["warnings"]:
        print(f"# compile warning: {w}")
    for name, r in res["runs"].items():
        print(f"# run {name}: {r['checks']} checks, {r['unknown']} unknown ports, {r['cpu_s']:.1f} CPU-s")
    for l in res["unknown"] + res["broken"]:
        print(f"# FAIL {l}")
        print(f"logic_reset: {l}", file=sys.stderr)
    print(f"reset_unknown = {count(res)}")
    print(f"reset_checks = {res['checks']}")
    print(f"reset_cpu_s = {res['cpu_s']:.1f}")
    print(f"reset_wall_s = {time.time() - t0:.1f}")
    sys.exit(1 if res["broken"] else 0)


if __name__ == "__main__":
    main()
