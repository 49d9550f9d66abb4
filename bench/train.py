"""The logic's training on a slice table: case train_tt of the logic bench (bench/logic/tb_logic.sv) alone.

    import train
    r = train.train(table_path, workdir, seed=1)
    r["trims"]      # TRIM0..3 read over APB after READY: the codes the lane's decks use (architecture, section 6)
    r["centres"]    # CENTRE0..3 (eye_scan's centres) over APB
    r["ready"], r["failures"], r["figures"], r["cpu_s"]

    python3 bench/train.py --table PATH [--workdir DIR] [--seed 1]   # prints the figures

The testbench is built with Verilator in workdir by bench/logic.py's build, with case train_tt alone
(TB_TRAIN_ONLY), and run once with +table and the fixed seed; its slice model reads the table's own cursors of
each slice (bench/logic/README.md). Its clock edges are the lane's at tt whatever the table's corner (note
"Logic: the clock phases of the lane, and the release's hop into CKW"): they time the logic's capture, not the
held values, which the table gives. The case's failed checks are returned, not raised; a training that does
not reach READY, a failed build, a run that exits non-zero or ends without END, and a missing TRIM or CENTRE
figure raise common.BenchError.
"""
import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import logic  # noqa: E402

CASE = "train_tt"
# the testbench built with case train_tt alone (bench/logic/tb_logic.sv): the other cases' tasks, inlined into
# its one case coroutine, are half of the C++ that g++ compiles (note "The short benches' CPU")
TRAIN_ONLY = ("TB_TRAIN_ONLY",)


def _cpu():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def train(table_path, workdir, seed=1):
    """Build the logic testbench in workdir and run case train_tt on table_path; see the module's docstring."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    table = Path(table_path).resolve()
    try:
        _, _, _, _, eye_centres = logic.prepare(table)
    except (OSError, ValueError) as e:
        raise common.BenchError(f"train: slice table {table}: {e}")
    cpu0 = _cpu()
    exe = logic.build(wd, defines=TRAIN_ONLY)
    cpu1 = _cpu()
    if exe is None:
        raise common.BenchError(f"train: the Verilator build failed (see {wd / 'build.log'})")
    _, rc, text, _ = logic.run_case(exe, wd, CASE, str(table), 0, eye_centres[0], None, seed=seed)
    cpu2 = _cpu()
    checks, figs, ended = logic.parse_case(CASE, text)
    log = wd / f"case_{CASE}.log"
    if rc != 0 or not ended:
        raise common.BenchError(f"train: case {CASE} exited {rc}{'' if ended else ' without END'} (see {log})")
    ready = any(r[0] == "PASS" and r[1] == "train_ready" for r in checks)
    if not ready:
        raise common.BenchError(f"train: the training did not reach READY (see {log})")
    want = [f"trim_apb_s{k}" for k in range(4)] + [f"centre_code_s{k}" for k in range(4)]
    missing = [k for k in want if k not in figs]
    if missing:
        raise common.BenchError(f"train: no {', '.join(missing)} in {log}")
    return {"trims": [int(figs[f"trim_apb_s{k}"]) for k in range(4)],
            "centres": [int(figs[f"centre_code_s{k}"]) for k in range(4)],
            "ready": ready,
            "failures": [f"{r[1]}: {r[2]}" for r in checks if r[0] == "FAIL"],
            "checks": len(checks),
            "figures": figs,
            "build_cpu_s": cpu1 - cpu0,
            "run_cpu_s": cpu2 - cpu1,
            "cpu_s": cpu2 - cpu0}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--table", default=str(logic.TABLE))
    ap.add_argument("--workdir", default=str(common.ROOT / "build" / "train"))
    ap.add_argument("--seed", type=int, default=1)
    a = ap.parse_args()
    try:
        r = train(a.table, a.workdir, a.seed)
    except common.BenchError as e:
        common.die(str(e), 1)
    for f in r["failures"]:
        print(f"# FAIL {f}")
    for k in range(4):
        common.figure(f"trim_code_s{k}", r["trims"][k])
    for k in range(4):
        common.figure(f"centre_code_s{k}", r["centres"][k])
    for k in range(4):
        if f"table_centre_code_s{k}" in r["figures"]:
            common.figure(f"model_centre_code_s{k}", r["figures"][f"table_centre_code_s{k}"])
    common.figure("train_ready", int(r["ready"]))
    common.figure("train_checks", r["checks"])
    common.figure("train_failures", len(r["failures"]))
    common.figure("train_build_cpu_s", r["build_cpu_s"], "{:.1f}")
    common.figure("train_run_cpu_s", r["run_cpu_s"], "{:.1f}")
    common.figure("train_cpu_s", r["cpu_s"], "{:.1f}")


if __name__ == "__main__":
    main()
