"""rtl/eye_scan replayed on slice 0's recorded decisions (design review P3; architecture, section 7, eyemap).

    import eyescan
    r = eyescan.replay(samples, workdir)  # samples: {trim_code: [(ref_bit, flash_code), ...]} of slice 0
    r["map"][code] -> {"valid", "open", "hi0", "lo1"}; r["centre"], r["fail"], r["cpu_s"]

    python3 bench/eyescan.py --selftest [--workdir DIR]   # by hand: codes 10..40 open, the rest closed

The harness (bench/logic/tb_eye_scan.sv, built with Verilator through bench/logic.py's build) runs
rtl/eye_scan alone, with the parameters rx_logic gives it (its defaults; checked here against
rtl/rx_logic.sv), through its whole sequence: one start pulse, `locked` high from the start (the checker's
generator runs free after lock, design review P2), chk_restart ignored, one word of 32 codes a clk_w cycle.
While slice 0 is swept, the positions 4m (m = 0..7) of each collected word are the next eight samples at
slice 0's current trim code, the samples taken in order from the first at each code (COLLECT x 8 = 128 a
code are used; a list shorter than that fails); at a code with no samples ref_valid is low in those words,
which eye_scan counts closed. Every other position, and slices 1..3 throughout, get clean codes (reference
1 -> code 6, 0 -> code 1) on a PRBS7 reference, so their scans pass. After done the harness reads slice 0's
map at codes 0..63 through the read port and eye_scan's centre; every line it prints is parsed here.

Not modelled: the PRBS7 checker (its reference is taken as given: the transmitted bit at the measured
latency), the DFE, the deserialiser and the pipeline delay between a trim step and the decisions that
follow it (a sample is filed under the code at which the deck simulated it; eye_scan's DISCARD words pass
clean codes), and the other slices' decisions. A failed build, a non-zero exit, a missing code, an
unparsed line or a missing END raise common.BenchError.
"""
import argparse
import re
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
import logic  # noqa: E402

ROOT = common.ROOT
TB = ROOT / "bench" / "logic" / "tb_eye_scan.sv"
SOURCES = [ROOT / "rtl" / "eye_scan.sv"]
COLLECT = 16                    # eye_scan's words a code (its default, as rx_logic uses it)
NEED = COLLECT * 8              # samples used a code

MAP = re.compile(r"^MAP (\d+) valid ([01]) open ([01]) hi0 (\d) lo1 (\d) words (\d+)$")
END = re.compile(r"^CENTRE (\d+) FAIL ([01]) FAIL_SLICE (\d) CENTRES (\d+) (\d+) (\d+) (\d+) TRIM (\d+) "
                 r"CYCLES (\d+)$")
PARAM = re.compile(r"^PARAM COLLECT (\d+) DISCARD (\d+) LOCK_WAIT (\d+)$")
FINISH = re.compile(r"^- \S+:\d+: Verilog \$finish$")      # Verilator's own line at $finish


def check_instance():
    """rx_logic must instantiate eye_scan with its defaults, as the harness does."""
    text = (ROOT / "rtl" / "rx_logic.sv").read_text()
    if not re.search(r"^\s*eye_scan\s+u_eye\s*\(", text, re.M):
        raise common.BenchError("rtl/rx_logic.sv: eye_scan is not instantiated as `eye_scan u_eye (` (with "
                                "its defaults); the harness would not match it")


def write_samples(samples, path):
    """One line a sample, `code ref flash`, the first NEED of each code in order."""
    lines = []
    for code in sorted(samples):
        if not isinstance(code, int) or not 0 <= code <= 63:
            raise common.BenchError(f"eyescan: trim code {code!r} is not in 0..63")
        s = list(samples[code])
        if len(s) < NEED:
            raise common.BenchError(f"eyescan: code {code} has {len(s)} samples, fewer than COLLECT x 8 = {NEED}")
        for ref, flash in s[:NEED]:
            if ref not in (0, 1) or int(flash) != flash or not 0 <= flash <= 7:
                raise common.BenchError(f"eyescan: code {code}: bad sample ({ref!r}, {flash!r})")
            lines.append(f"{code} {int(ref)} {int(flash)}")
    path.write_text("\n".join(lines) + ("\n" if lines else ""))


def parse(text):
    """The harness's printout: slice 0's map at codes 0..63, the centres and the end; any other line, a code
    out of range or given twice, a second CENTRE line or a CENTRE that is not slice 0's of CENTRES fails."""
    out = {"map": {}}
    ended, param = False, None
    for line in text.splitlines():
        if not line.strip():
            continue
        m = MAP.match(line)
        if m:
            c = int(m.group(1))
            if c > 63 or c in out["map"]:
                raise common.BenchError(f"eyescan: MAP line for code {c} out of 0..63 or given twice: '{line}'")
            out["map"][c] = {"valid": m.group(2) == "1", "open": m.group(3) == "1", "hi0": int(m.group(4)),
                             "lo1": int(m.group(5))}
            out.setdefault("words", {})[c] = int(m.group(6))
            continue
        m = END.match(line)
        if m:
            if "centre" in out:
                raise common.BenchError(f"eyescan: a second CENTRE line: '{line}'")
            out["centre"] = int(m.group(1))
            out["fail"] = m.group(2) == "1"
            out["fail_slice"] = int(m.group(3))
            out["centres"] = [int(m.group(i)) for i in range(4, 8)]
            out["cycles"] = int(m.group(9))
            continue
        m = PARAM.match(line)
        if m:
            param = [int(x) for x in m.groups()]
            continue
        if line == "END":
            ended = True
            continue
        if ended and FINISH.match(line):
            continue
        raise common.BenchError(f"eyescan: harness line not understood: '{line}'")
    if param is None or param[0] != COLLECT:
        raise common.BenchError(f"eyescan: the harness's COLLECT is {param and param[0]}, not {COLLECT}")
    if not ended:
        raise common.BenchError("eyescan: the harness ended without its END line")
    if "centre" not in out:
        raise common.BenchError("eyescan: no CENTRE line")
    if out["centre"] != out["centres"][0]:
        raise common.BenchError(f"eyescan: CENTRE {out['centre']} is not slice 0's of CENTRES {out['centres']}")
    missing = [c for c in range(64) if c not in out["map"]]
    if missing:
        raise common.BenchError(f"eyescan: no MAP line for codes {missing}")
    short = [c for c in range(64) if out["words"][c] != COLLECT]
    if short:
        raise common.BenchError(f"eyescan: slice 0 was not collected COLLECT = {COLLECT} words at codes {short}")
    return out


def replay(samples, workdir):
    """Run rtl/eye_scan on slice 0's samples (see the module's docstring); returns map, centre, fail, cpu_s
    (and centres of the four slices, cycles to done)."""
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    check_instance()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    sfile = wd / "samples.txt"
    write_samples(samples, sfile)
    exe = logic.build(wd, tb=TB, top="tb_eye_scan", sources=SOURCES)
    if exe is None:
        raise common.BenchError(f"eyescan: the Verilator build failed (see {wd / 'build_tb_eye_scan.log'})")
    rc, text = logic.run([str(exe), f"+samples={sfile}", "+verilator+quiet"], wd / "eyescan.log", cwd=wd)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if rc != 0:
        raise common.BenchError(f"eyescan: the harness exited {rc} (see {wd / 'eyescan.log'})")
    out = parse(text)
    out["cpu_s"] = (cpu1.ru_utime - cpu0.ru_utime) + (cpu1.ru_stime - cpu0.ru_stime)
    return out


def synthetic(open_codes, no_samples=()):
    """Samples with the eye open at open_codes (ref 1 -> 5, ref 0 -> 2) and closed elsewhere (one sample in
    eight of each reference on the other side: ref 1 -> 2, ref 0 -> 5), on a PRBS7 reference; no samples
    at no_samples."""
    import prbs
    bits = prbs.prbs(7, NEED)
    out = {}
    for c in range(64):
        if c in no_samples:
            continue
        if c in open_codes:
            out[c] = [(b, 5 if b else 2) for b in bits]
        else:
            out[c] = [(b, (2 if b else 5) if i % 8 == 3 else (5 if b else 2)) for i, b in enumerate(bits)]
    return out


def selftest(workdir):
    """Codes 10..40 open, 0..9 and 41..55 closed with samples, 56..63 without samples: the centre must be
    25, open exactly at 10..40, valid wherever there are samples, no failure."""
    open_codes = set(range(10, 41))
    none = set(range(56, 64))
    r = replay(synthetic(open_codes, none), workdir)
    bad = []
    got_open = {c for c, e in r["map"].items() if e["open"]}
    got_valid = {c for c, e in r["map"].items() if e["valid"]}
    if got_open != open_codes:
        bad.append(f"open at {sorted(got_open)}, want 10..40")
    if got_valid != set(range(64)) - none:
        bad.append(f"valid at {sorted(got_valid)}, want 0..55")
    if r["centre"] != 25:
        bad.append(f"centre {r['centre']}, want 25")
    if r["fail"]:
        bad.append("eye_scan failed")
    for c in (9, 10, 40, 41, 56):
        e = r["map"][c]
        print(f"# code {c}: valid {int(e['valid'])} open {int(e['open'])} hi0 {e['hi0']} lo1 {e['lo1']}")
    print(f"# centres of the four slices {r['centres']}, {r['cycles']} clk_w cycles to done")
    for b in bad:
        print(f"# FAIL {b}")
    common.figure("selftest_centre", r["centre"])
    common.figure("selftest_open_codes", len(got_open))
    common.figure("selftest_failures", len(bad))
    common.figure("cpu_s", r["cpu_s"], "{:.1f}")
    return len(bad)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--selftest", action="store_true", help="the synthetic check (codes 10..40 open)")
    ap.add_argument("--workdir", default=str(ROOT / "build" / "eyescan" / "selftest"))
    a = ap.parse_args()
    if not a.selftest:
        common.die("nothing to do: --selftest (the eye-map bench calls replay())")
    try:
        n = selftest(a.workdir)
    except common.BenchError as e:
        common.die(str(e), 1)
    sys.exit(1 if n else 0)


if __name__ == "__main__":
    main()
