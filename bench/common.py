"""Shared plumbing of the badsinc benches: corner, header, cell netlist, ngspice runs and their logs.

A bench runs under `signoff` (which sets SIGNOFF_CORNER, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
the corner's parameters) or by hand (`python3 bench/NAME.py --corner tt`), when the header and the cell
netlist are made here from the locked corner table and spice/{cell}.sp. Every ngspice run gets its own
folder, its own .spiceinit (one thread, the kit's OSDI model) and its log is read for aborts: ASAP7 runs
can abort with exit code 0, and a failed `meas` keeps no value, so a missing measure fails the bench.
"""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "lane.limits.toml"
MODEL_FILE = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


class BenchError(Exception):
    """A simulation failed, aborted or left a measure unset: the bench prints no figure."""


def die(msg, code=2):
    """Stop a bench on bad input or a failed run with one clear line."""
    print(f"{Path(sys.argv[0]).stem}: {msg}", file=sys.stderr)
    sys.exit(code)


def corners():
    """The corner table of the specification's check, by name."""
    if not LIMITS.is_file():
        die(f"missing {LIMITS.relative_to(ROOT)}: copy the lock first")
    with open(LIMITS, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: c for c in table["corner"]}


def corner(name=None, wl=None):
    """The corner to run: SIGNOFF_* when signoff runs the bench, else the named row of the corner table."""
    if os.environ.get("SIGNOFF_CORNER") and name is None:
        c = {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ.get("SIGNOFF_PROCESS", os.environ["SIGNOFF_CORNER"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "rscale": float(os.environ["SIGNOFF_RSCALE"]),
            "cscale": float(os.environ["SIGNOFF_CSCALE"]),
            "wl": float(os.environ["SIGNOFF_WL"]),
            "seed": os.environ.get("SIGNOFF_SEED") or "1",
        }
    else:
        name = name or "tt"
        table = corners()
        if name not in table:
            die(f"unknown corner '{name}': known {', '.join(table)}")
        row = table[name]
        c = {"name": name, "process": row["process"], "vdd": row["vdd"], "temp": row["temp"],
             "rscale": row["params"]["rscale"], "cscale": row["params"]["cscale"],
             "wl": row["params"]["wl"], "seed": "1"}
    if wl is not None:
        c["wl"] = float(wl)
    return c


def header(workdir, c):
    """Path of the header that loads the corner's models and parameters."""
    env = os.environ.get("SIGNOFF_HEADER")
    if env and os.environ.get("SIGNOFF_CORNER") == c["name"]:
        if not Path(env).is_file():
            die(f"missing SIGNOFF_HEADER file {env}")
        return Path(env)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        die("PDK_ROOT is not set: it names the folder that holds asap7")
    model = Path(pdk) / "asap7" / "models" / "ngspice" / MODEL_FILE.get(c["process"], "")
    if c["process"] not in MODEL_FILE or not model.is_file():
        die(f"missing model file {model}")
    path = Path(workdir) / "header.spice"
    path.write_text(
        f"* {c['name']} (made by bench/common.py)\n.include {model}\n.option seed={c['seed']}\n"
        f".temp {c['temp']}\n.param vdd={c['vdd']}\n.param rscale={c['rscale']}\n"
        f".param cscale={c['cscale']}\n.param wl={c['wl']}\n")
    return path


def cells(workdir, names, behavioural=()):
    """Path of a netlist holding the named leaf cells.

    Under signoff the transistor cells come from SIGNOFF_NETLIST; cells named in `behavioural` are taken
    from spice/behavioural/ instead (the fast view, never the signed-off one)."""
    env = os.environ.get("SIGNOFF_NETLIST")
    parts = []
    if env and not behavioural:
        if not Path(env).is_file():
            die(f"missing SIGNOFF_NETLIST file {env}")
        return Path(env)
    for n in names:
        if env and n not in behavioural:
            continue
        src = ROOT / "spice" / ("behavioural" if n in behavioural else "") / f"{n}.sp"
        if n not in behavioural:
            src = draft(src)
        if not src.is_file():
            die(f"missing netlist {src.relative_to(ROOT)}")
        parts.append(f"* {src.relative_to(ROOT)}\n" + src.read_text())
    if env:
        parts.insert(0, Path(env).read_text())
    path = Path(workdir) / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def draft(path):
    """A leaf or hierarchy netlist of spice/, or its draft: while a block is redesigned, BADSINC_DRAFTS may
    name a folder whose NAME.sp stands in for spice/NAME.sp in hand-run benches (never under signoff,
    which passes its own netlist), so that other runs in the same tree keep the committed circuit."""
    drafts = os.environ.get("BADSINC_DRAFTS")
    if drafts and not os.environ.get("SIGNOFF_NETLIST") and Path(path).parent == ROOT / "spice":
        alt = Path(drafts) / Path(path).name
        if alt.is_file():
            return alt.resolve()
    return path


def include(name):
    """An absolute path of a hierarchy file (slice.sp, rx_afe.sp) or a bench file, checked to exist."""
    p = draft(ROOT / name)
    if not p.is_file():
        die(f"missing netlist {name}")
    return p


def spiceinit(workdir, osdi_more=()):
    """The run folder's .spiceinit: one thread, the kit's OSDI model and any further OSDI files named."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        die("PDK_ROOT is not set: it names the folder that holds asap7")
    osdi = Path(pdk) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.is_file():
        die(f"missing model file {osdi}")
    (Path(workdir) / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {osdi}\n"
        + "".join(f"osdi {Path(f).resolve()}\n" for f in osdi_more))


ABORT = re.compile(r"(simulation\(s\) aborted|Timestep too small|timestep too small|singular matrix|"
                   r"^Error|^ERROR|error on line|fatal|Fatal|could not find|unknown subckt|"
                   r"Unable to find definition|no such vector|gmin stepping failed|"
                   r"source stepping failed|Segmentation)", re.M)


STEPPED = re.compile(r"(gmin|source) stepping completed", re.I)
# an operating point that did not converge, and the .options words that keep ngspice from trying the plain
# Newton step and gmin stepping first
OP_FAILED = re.compile(r"(Transient op failed|operating point could not be simulated|"
                       r"Timestep too small; initial timepoint)", re.I)
OP_OK = re.compile(r"Transient op finished successfully", re.I)
OP_SHORTCUTS = re.compile(r"(?<=\s)(noopiter|gminsteps=0)(?=\s)", re.I)


def run(deck_text, workdir, name="deck", nice=0, osdi=()):
    """Run one ngspice deck in its own folder, one thread; return the log text or raise BenchError.
    nice > 0 runs it at that lower scheduling priority (the long transistor decks of the lane and the eye
    map, so that the sign-off's short benches, the flow and the model builds get the cores first); the
    deck and its results are the same. `osdi` names compiled OSDI files the deck's models need besides the
    kit's."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    spiceinit(workdir, osdi)
    deck = workdir / f"{name}.sp"
    log = workdir / f"{name}.log"
    cmd = ["ngspice", "-b", deck.name, "-o", log.name]
    if nice:
        cmd = ["nice", "-n", str(int(nice))] + cmd

    def once(text_in):
        deck.write_text(text_in)
        p = subprocess.run(cmd, cwd=workdir,
                           stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True)
        return p.returncode, (log.read_text(errors="replace") if log.is_file() else "") + "\n" + p.stdout

    rc, text = once(deck_text)
    if OP_FAILED.search(text) and OP_SHORTCUTS.search(deck_text):
        # The options that skip the plain Newton step and gmin stepping (noopiter, gminsteps=0) set the kit's
        # operating points on most decks; where one fails there (seen: an offset deck and the model's
        # aperture deck on the resistor-unit sacmp), the same deck runs once more with both stepping methods
        # allowed. A deck that converged the first time is never run again, so its figures are unchanged
        # (note "Decks whose operating point failed under noopiter").
        first = workdir / f"{name}.op_failed.log"
        if log.is_file():
            log.replace(first)
        print(f"# {deck}: operating point failed with {', '.join(OP_SHORTCUTS.findall(deck_text))}; run "
              f"again with plain Newton and gmin stepping allowed (first log: {first.name})", flush=True)
        rc, text = once(OP_SHORTCUTS.sub("", deck_text))
    if rc != 0:
        raise BenchError(f"{deck}: ngspice exit {rc}")
    for m in ABORT.finditer(text):
        # a singular matrix met inside gmin or source stepping is a step of the stepping, not a failure,
        # when that stepping then completes (the operating point converged); so are a singular matrix and a
        # failed stepping before the transient's own operating point, when that then finishes successfully
        # (seen on an offset deck at tt wl 2: every stepping failed, then "Transient op finished
        # successfully" and the whole transient ran); any other abort still fails
        if m.group(0) == "singular matrix" and STEPPED.search(text, m.end()):
            continue
        if (m.group(0) in ("singular matrix", "gmin stepping failed", "source stepping failed")
                and OP_OK.search(text, m.end())):
            continue
        raise BenchError(f"{deck}: run failed: '{m.group(0)}' in {log}")
    return text


MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)", re.M)


def measures(text, names):
    """The named `meas` or `print` results of a log; any one missing or failed is a failed run."""
    found = {}
    for k, v in MEAS.findall(text):
        found[k.lower()] = float(v)
    out = {}
    for n in names:
        if n.lower() not in found:
            raise BenchError(f"measure '{n}' missing or failed")
        out[n] = found[n.lower()]
    return out


def rundir(bench, c, tag=""):
    """The bench's run folder: $SIGNOFF_DIR under signoff, else build/bench/BENCH/CORNER[_wlN]."""
    env = os.environ.get("SIGNOFF_DIR")
    if env:
        d = Path(env)
    else:
        d = ROOT / "build" / "bench" / bench / (c["name"] + (f"_wl{c['wl']:g}" if c["wl"] != 1 else ""))
    if tag:
        d = d / tag
    d.mkdir(parents=True, exist_ok=True)
    return d


def trim_codes(arg, n=64):
    """Trim codes from a command-line word: 'all' or a comma list, each in 0..n-1; bad input stops the bench."""
    try:
        codes = list(range(n)) if arg == "all" else sorted({int(x) for x in arg.split(",")})
    except ValueError:
        die(f"codes must be 'all' or a comma list of integers: {arg}")
    if not codes or min(codes) < 0 or max(codes) > n - 1:
        die(f"codes must lie in 0..{n - 1}: {arg}")
    return codes


def spice_words(words, width=100):
    """One SPICE element line from its words, continued with '+' lines of at most about `width` characters."""
    cur, out = "", []
    for w in words:
        if len(cur) + len(w) > width:
            out.append(cur)
            cur = "+"
        cur += (" " if cur else "") + w
    out.append(cur)
    return out


def figure(name, value, fmt="{:.6g}"):
    """Print one figure as signoff reads it: `name = number`."""
    print(f"{name} = {fmt.format(value)}", flush=True)


def read_wrdata(path):
    """Columns of an ngspice `wrdata` file (time, value pairs per vector) as a list of float lists."""
    rows = []
    if not Path(path).is_file():
        raise BenchError(f"{path}: no file written")
    for line in Path(path).read_text().split("\n"):
        s = line.split()
        if not s:
            continue
        try:
            rows.append([float(x) for x in s])
        except ValueError:
            raise BenchError(f"{path}: unparsed line '{line[:60]}'")
    if not rows:
        raise BenchError(f"{path}: no data")
    return rows


def mismatch_subckt(text, cell, new, rng, sigma_fin, keep_comments=True):
    """Subcircuit `cell` of a netlist text renamed `new`, with the BSIM-CMG instance parameter `delvtrand` on
    every device line (N...): one standard normal from rng a line, in line order, times sigma_fin /
    sqrt(nfin * m) (architecture, section 2). nfin and m may be numbers or {name} of a .param of the
    subcircuit. Returns (text, draws in V, device count)."""
    m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"no .subckt {cell} ... .ends in the cell netlist")
    lines = []
    for ln in m.group(0).split("\n"):        # join '+' continuation lines
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    params = {}
    for ln in lines:
        if ln.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)\s*=\s*([^\s]+)", ln.partition("$")[0]):
                params[k.lower()] = v

    def number(v):
        v = v.strip()
        if v.startswith("{") and v.endswith("}"):
            v = params.get(v[1:-1].strip().lower(), "?")
        return float(v)

    devs = [i for i, ln in enumerate(lines) if ln[:1] in ("N", "n")]
    if not devs:
        raise BenchError(f"{cell} holds no device line (N...)")
    z = rng.standard_normal(len(devs))
    out, draws = list(lines), []
    for zi, i in zip(z, devs):
        body, sep, comment = lines[i].partition("$")
        words = body.split()
        kv = dict(w.lower().split("=", 1) for w in words if "=" in w)
        if "delvtrand" in kv:
            raise BenchError(f"{cell} line already carries delvtrand: {lines[i]}")
        try:
            dv = zi * sigma_fin / (number(kv.get("nfin", "1")) * number(kv.get("m", "1"))) ** 0.5
        except ValueError:
            raise BenchError(f"unparsed nfin or m on {cell} line: {lines[i]}")
        draws.append(dv)
        out[i] = " ".join(words) + f" delvtrand={dv:.6g}" + (f" $ {comment.strip()}" if sep and keep_comments else "")
    out[0] = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{new}", out[0], flags=re.I)
    return "\n".join(out), draws, len(devs)
