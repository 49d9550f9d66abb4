#!/usr/bin/env python3
"""Offset bench: the comparators' input-referred offset before and after trim over the mismatch run
(specification B3, rows offset_trimmed and offset_trimmed_2x; architecture, sections 2, 3 and 7; design
review R8, R10, P1, P4).

Mismatch as the architecture states it (section 2, "Mismatch"): sigma(dVth) = 26 mV / sqrt(nfin) per
transistor, drawn as the BSIM-CMG instance parameter `delvtrand` on every transistor of the comparator (a
positive value lowers |Vth| of either flavour: a one-device run gives -10 mV for delvtrand = 0.01). A device
line with m parallel copies takes 26 mV / sqrt(nfin * m), the spread of the mean of its m devices. Seed s
(1..200) draws with numpy.random.default_rng(s), one standard normal per device line in the order of the
lines in sacmp's subcircuit, and gets its own copy of the subcircuit (sacmp_sNNN) carrying the draws.

Each comparator sits alone at the held common mode, VCMH = 0.45 V: INP and INN on 10 fF each (the
integrator's held pair as the sacmp contract takes it) plus 0.5 fF x wl of wire, tracking an ideal source
while CK is low and floating from the first ~3 ps of CK's rise, so the comparator's kick acts as in the
lane. CK is a 4 GHz, 50 %, 10-90 % 15 ps clock through 100 ohm (the CK-pin contract) and 0.5 fF x wl of
wire; OUTP carries 1 fF of logic input and 0.5 fF x wl of wire, OUTN a 0.15 fF x wl stub (as in the slice).
Seed s takes the flash position j = 1 + (s - 1) mod 7, so the 200 comparators stand for the lane's seven
positions: in use its REFP and REFN are comparator j's ladder taps at the default LSB (REFP - REFN =
(j - 4) x 60 mV about VCMH) and its ideal threshold is (j - 4) x LSB; with CAL high both are at VCMH
(rx_bias collapses the ladder: rows cal_residual and cal_vcmh_shift). The references are ideal sources.

One transient a deck (the seeds split over a few decks), every comparator stepping at once, one decision a
step. A decision that the deck reads back (each step of the search, each step of a bisection but its last)
is read from OUTP while CK is low (the SR latch holds it) into a hold of its own, and the next input and
trim code are computed from the holds by a loop module, one instance a comparator: behavioural equations in
Verilog-A, written by this script into the run folder and compiled there by OpenVAF (as B-sources, the
same equations' parse trees took about a quarter of the run's CPU; note "Offset bench: faults of the first
decks and the run's cost"). The bench reads every decision, the others from OUTP itself at the end of
their cycle:
  1. untrimmed: OS code 32 (no trim current), CAL low, the trip bisected on the input over the threshold
     +- 128 mV in 5 decisions (8 mV bracket: enough for a spread of ~20 mV);
  2. the search as rtl/offset_cal runs it: CAL high, zero input at the held CM, the OS code searched MSB
     first from code 32; a step sets its trial bit, which is kept when the decision is high (a higher code
     lowers the comparator's input: the trial code still leaves it above zero) and cleared when it is
     low; one decision a step (design review R10: the logic's 16-decision majority is proven by the
     logic bench); after bit 5's step one cycle is not used, while sacmp's T5 inverter charges its 20 fF
     hold (the logic discards four words after each step);
  3. trimmed: CAL released (design review P4), the search's code c kept, the trip bisected over the
     threshold +- 64 mV in 8 decisions (0.5 mV bracket);
  4. the nearer code (architecture, section 3, "The nearer code"; design review Q2): one cycle not used
     while the code changes, then the trip at code c - 1 bisected over the threshold +- 64 mV in 7 decisions
     (1 mV bracket: it serves a step only); one cycle not used, then the trip at code c + 1 over the same
     window in 8 decisions (0.5 mV bracket, as at c). The logic's last step keeps whichever of c and c + 1 has its
     count of 16 noisy decisions nearer 8; this transient is noiseless, so the bench keeps the nearer of the
     two trips it bisects, at c and at c + 1 (a tie keeps c), and calls that the trimmed offset. The trips
     at c - 1 and c + 1 give each seed's steps either side of c: the trips of the two codes around the one
     the search ends on (c and c + 1) must lie within twice the nominal step of each other (the trim without
     gaps, architecture section 3). At code 0 the bisection "at c - 1" repeats code 0, at code 63 the one
     "at c + 1" repeats code 63, and that step is not defined.
Offset = trip - (j - 4) x LSB. The controls are smooth steps of time and CK a smooth periodic source, so
the run has no breakpoints and the largest step (4.5 ps) sets the cost; against a 1 ps run of seeds 1-7
(12 and 14 decisions) trips moved by at most 0.35 mV at 4 and at 5 ps. A deck that stops on "Timestep too
small" is run again at 0.8 times the step, down to 2.5 ps (figure reruns); see the note "offset bench:
faults of the first decks and the run's cost".

    python3 bench/offset.py --corner tt [--wl 2] [--seeds 1-200] [--decks 16] [--jobs 2] [--plot FILE.png]
    python3 bench/offset.py --corner tt --position 4 --seeds 1-200    # by hand: every seed at one position

Figures (signoff adds `offset.`): trimmed_worst_mv (the row: worst |offset| after trim, at the nearer of
c and c + 1), trimmed_sigma_mv, trimmed_mean_mv, untrimmed_worst_mv, untrimmed_sigma_mv, untrimmed_mean_mv,
trimmed_worst_j<j>_mv (worst at each flash position; position 4's is trimmed_worst_j4_mv), step_max_mv and
step_min_mv (the largest and the most negative step either side of the search's code over the run; a
negative step is an overlap), step_final_max_mv (the largest step from c to c + 1, the two codes around
the one the search ends on), nearer_moved (seeds whose nearer code is c + 1), code_min and code_max (the
final codes nearest the ends: headroom), codes_at_end (seeds that end at code 0 or 63; each is listed on
a '#' line), range_j<j>_lo_mv and range_j<j>_hi_mv (the range in use without mismatch: the offset at
code 0 and at code 63 with REFP and REFN at the taps of positions 1, 4 and 7, each read after four
decisions at -50 mV, bisected to 1 mV in a deck of the sacmp block bench, beside the seeds' decks), seeds, untrimmed_res_mv and trimmed_res_mv (widest
bracket of the untrimmed and of the trimmed bisections at c and c + 1), sigma_fin_mv (the rule applied), reruns (decks run again at a smaller step), cpu_s
(ngspice CPU seconds of the bench, reruns included). Each seed's codes, offsets at c - 1, c and c + 1 and
steps are printed on a '#' line and written to offset_table.tsv in the run folder. Exits non-zero, one line on
stderr, when a run fails, a measure is missing, a decision is not at a rail, a trip lies at the edge of its
window (the table marks it), or the deck's code or input differs from the bench's own account of the
search.
"""
import argparse
import importlib.util
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common as cm  # noqa: E402

CELLS = ["sacmp"]
VCMH = 0.45                 # held CM and ladder centre (contract levels)
LSB = 0.060                 # default LS code
T_CK = 250e-12              # 4 GS/s a slice
T0 = 50e-12                 # first CK rise starts here
CK_EDGE = 15e-12 / 0.8      # 0-100 % ramp of a 10-90 % 15 ps edge
# tanh(k sin(w t)) near a crossing is tanh(k w t): 10-90 % in 2 atanh(0.8) / (k w) = 15 ps
CK_K = 2 * np.arctanh(0.8) / (15e-12 * 2 * np.pi / T_CK)
SIGMA_FIN = 26e-3           # V: sigma(dVth) of one fin (architecture, section 2)
C_HOLD = 10e-15             # the held pair's capacitance per side (sacmp contract: kick on a 10 fF node)
G_TRACK = 5e-3              # S: tracking conductance of the held inputs (tau ~2 ps)
CHANGE = 170e-12            # after CK's rise starts: the next input and trim code are set (CK low)
EDGE = 1e-12                # time constant of the bench's smooth control steps (tanh of time: no breakpoints)
N_UNTRIM, H_UNTRIM = 5, 0.128   # untrimmed bisection: decisions, half window (V)
N_TRIM, H_TRIM = 8, 0.064       # trimmed bisection: decisions, half window (V)
N_LO, H_LO = 7, 0.064           # bisection at c - 1 (a step only): decisions, half window (V; 1 mV bracket)
N_HI, H_HI = 8, 0.064           # bisection at c + 1 (the trimmed offset where it is nearer): 0.5 mV bracket
BITS = (5, 4, 3, 2, 1, 0)
MAX_STEP = 4.5e-12          # largest step: at 4 and 5 ps trips within 0.35 mV of 1 ps; 5 ps stopped at ff
MIN_STEP = 2.5e-12          # a deck stopped on 'Timestep too small' is rerun at smaller steps down to this
CLEAR_ON_HIGH = False       # rtl/offset_cal.sv: a low decision clears the trial bit (higher OS, lower input)
POSITION = 0                # 0: seed s at flash position 1 + (s - 1) mod 7; else every seed at this position
RANGE_POSITIONS = (1, 4, 7)  # the range in use: the outer positions, where it is shortest, and the centre
RANGE_RES = 1e-3            # V: bracket of the range's bisections (9 decisions over +-200 mV)
RANGE_CYCLES = 4            # decisions at -50 mV before each read: in cycling an off trim cell's net keeps a memory
                            # that a read two cycles from the operating point misses (40 % of the range at ss wl 2
                            # with one unit a cell: note "sacmp: a trim without gaps"); 4, 6 and 8 read alike
RANGE_TMAX = 2e-12          # the range decks' largest step: the same trips as at 1 ps at 0.39 of the CPU (ss wl 2)


def bisections():
    """The run's bisections: (phase, decisions, half window V)."""
    return (("u", N_UNTRIM, H_UNTRIM), ("t", N_TRIM, H_TRIM), ("a", N_LO, H_LO), ("b", N_HI, H_HI))


def position(seed):
    """Flash position j (1..7) of a seed."""
    return POSITION or 1 + (seed - 1) % 7


def schedule():
    """The cycles of the run: (phase, step). Phases: u untrimmed bisection, s search (step = bit), z
    settling with CAL high, t trimmed bisection at the search's code c, w settling in use while the code
    changes, a and b the bisections at codes c - 1 and c + 1."""
    plan = [("u", k) for k in range(N_UNTRIM)]
    # T5 drives its 32 units through sacmp's own inverter onto a 20 fF hold (~0.1 ns to settle): one cycle
    # whose decision is not used follows the step of bit 5 (the logic discards four words after each step)
    plan += [("s", 5), ("z", 0)] + [("s", b) for b in BITS[1:]]
    plan += [("t", k) for k in range(N_TRIM)]
    # the code moves to c - 1, then to c + 1 (either may carry into bit 5): one unused cycle before each
    plan += [("w", 0)] + [("a", k) for k in range(N_LO)] + [("w", 1)] + [("b", k) for k in range(N_HI)]
    return plan


def t_rise(n):
    return T0 + n * T_CK


def step(t):
    """Smooth unit step at time t (s), as an expression of time."""
    return f"0.5*(1+tanh((time-{t:.6g})/{EDGE:g}))"


def levels(values):
    """Expression of time: values[0] until CHANGE of cycle 0, values[n] from CHANGE of cycle n-1 on."""
    terms = [f"{values[0]:.6g}"]
    for n in range(1, len(values)):
        dv = values[n] - values[n - 1]
        if dv:
            terms.append(f"{dv:+.6g}*{step(t_rise(n - 1) + CHANGE)}")
    return " ".join(terms)


def seed_subckt(text, seed):
    """sacmp's subcircuit as sacmp_sNNN with `delvtrand` on every device line; the draws (V) in line order."""
    t, draws, n = cm.mismatch_subckt(text, "sacmp", f"sacmp_s{seed:03d}", np.random.default_rng(seed), SIGMA_FIN)
    return t, np.array(draws), n


def held(plan):
    """The cycles whose decisions the deck reads back (each has a hold): the search's steps and every step
    of a bisection but its last. The bench reads the others (a bisection's last decision, the unused
    cycles) from OUTP itself at the end of their cycle."""
    last = {p: n - 1 for p, n, _ in bisections()}
    return [i for i, (p, k) in enumerate(plan) if p == "s" or (p in last and k < last[p])]


def controls(plan, vdd):
    """The shared controls (name -> expression of time), smooth steps that put no breakpoint in the run: the
    deck drives cal and ru as B-sources, the loop module computes the others (LOOP_CONTROLS). sel<n> opens
    hold n from CK's fall in cycle n to CK's rise in cycle n + 1, gated by ckl (CK low), while the SR latch
    holds decision n."""
    n = len(plan)
    ph = [p for p, _ in plan]
    cyc = {(p, k): i for i, (p, k) in enumerate(plan)}
    c = {"cal": levels([vdd if p in "sz" else 0.0 for p in ph]),
         # a bisection is on (the input about the threshold), in any of its four phases
         "px": levels([1.0 if p in "utab" else 0.0 for p in ph]),
         "ru": levels([0.0 if p in "sz" else 1.0 for p in ph]),
         # the code in use: c - 1 from the first w cycle through phase a, c + 1 from the second on
         "qa": levels([1.0 if cyc[("w", 0)] <= i < cyc[("w", 1)] else 0.0 for i in range(n)]),
         "qb": levels([1.0 if i >= cyc[("w", 1)] else 0.0 for i in range(n)])}
    # bisection terms: term m (m >= 1) of a phase is on from step m of that phase to the phase's end
    for p, nstep, _ in bisections():
        for m in range(1, nstep):
            c[f"bis{p}{m}"] = levels([1.0 if cyc[(p, m)] <= i <= cyc[(p, nstep - 1)] else 0.0
                                      for i in range(n)])
    # trim bits: 'ton' while the bit is 1 whatever the decisions (bit 5 before the search: code 32; each bit
    # in its trial step), 'taf' after the bit's step (then the bit follows its decision)
    for b in BITS:
        s = cyc[("s", b)]
        c[f"ton{b}"] = levels([1.0 if (i == s or (b == 5 and i < s)) else 0.0 for i in range(n)])
        c[f"taf{b}"] = levels([1.0 if i > s else 0.0 for i in range(n)])
    for i in held(plan):
        c[f"sel{i}"] = f"( {step(t_rise(i) + 100e-12)} - {step(t_rise(i) + T_CK + 100e-12)} )*v(ckl)"
    return c, cyc


LOOP_CONTROLS = ("px", "qa", "qb", "bis", "ton", "taf", "sel")   # the controls the loop module computes


def loop_va(plan, cyc, vdd, holds):
    """Verilog-A of the deck's loop, one instance a comparator (compiled by OpenVAF): each hold's sampling
    current, the input x and the trim bits computed from the holds, with the shared controls as functions of
    $abstime (the same smooth steps as the deck's B-sources). The same equations as behavioural sources, in
    one compiled evaluation in place of some 55 B-sources a comparator."""
    ctl, _ = controls(plan, vdd)
    hp = [f"h{n}" for n in holds]
    ports = ["op", "ckl", "x"] + [f"t{b}" for b in BITS] + hp
    loc = [k for k in ctl if k.startswith(LOOP_CONTROLS)]

    def va(e):
        return e.replace("time", "$abstime").replace("v(ckl)", "V(ckl)")

    def dec(n):
        """+1 for a high decision held in hold n, -1 for a low one: exact at the rails, smooth in between."""
        return f"tanh((V(h{n})-{0.5 * vdd!r})/0.01)"

    L = ['`include "disciplines.vams"', "// the offset bench's loop (made by bench/offset.py)",
         f"module offset_loop({', '.join(ports)});",
         f"  inout {', '.join(ports)};", f"  electrical {', '.join(ports)};",
         '  (*type="instance"*) parameter real thr = 0.0;',
         "  real " + ", ".join(loc + [f"k{b}" for b in BITS] + [f"o{b}" for b in range(1, 7)]
                              + [f"z{b}" for b in range(1, 7)]) + ";",
         "  analog begin"]
    L += [f"    {k} = {va(ctl[k])};" for k in loc]
    # k<b>: bit b of the search's code c (0 or 1), from its step's decision; after the search the deck moves
    # to c - 1 (qa) and then to c + 1 (qb): bit b of c + 1 is c_b xor (every lower bit of c is 1), of c - 1
    # c_b xor (every lower bit is 0), each held at c where c is 63 (c + 1) or 0 (c - 1)
    for b in BITS:
        L.append(f"    k{b} = 0.5*(1{'-' if CLEAR_ON_HIGH else '+'}{dec(cyc[('s', b)])});")
    L += ["    o1 = k0;", "    z1 = 1-k0;"]
    for b in range(2, 7):
        L += [f"    o{b} = o{b - 1}*k{b - 1};", f"    z{b} = z{b - 1}*(1-k{b - 1});"]
    # the input: the threshold while a bisection runs, less each earlier step's half-window times its
    # decision, each term on from its step to the end of its phase
    terms = ["thr*px"]
    for p, nstep, half in bisections():
        for m in range(1, nstep):
            terms.append(f"bis{p}{m}*{half / 2 ** m:.6g}*{dec(cyc[(p, m - 1)])}")
    L.append("    V(x) <+ " + "\n      - ".join(terms) + ";")
    for b in BITS:
        ones = f"o{b}" if b else "1"
        zeros = f"z{b}" if b else "1"
        L.append(f"    V(t{b}) <+ {vdd!r}*(ton{b}+taf{b}*(k{b}+(1-2*k{b})*"
                 f"(qa*(1-z6)*{zeros}+qb*(1-o6)*{ones})));")
    # hold n samples OUTP while sel<n> is open (CK low in its window): 1 mS into its 1 fF
    L += [f"    I(h{n}) <+ -1m*sel{n}*(V(op)-V(h{n}));" for n in holds]
    L += ["  end", "endmodule", ""]
    return "\n".join(L)


def comparator_lines(i, seed, holds):
    """Sources, loads, holds and loop of comparator i (seed `seed`); `holds`: the cycles given a hold."""
    j = position(seed)
    thr = (j - 4) * LSB
    L = [f"* comparator {i}: seed {seed}, flash position {j}, ideal threshold {thr * 1e3:g} mV"]
    L += [f"Btp{i} 0 p{i} I = {G_TRACK:g}*v(ckl)*({VCMH}+v(x{i})/2-v(p{i}))",
          f"Btn{i} 0 n{i} I = {G_TRACK:g}*v(ckl)*({VCMH}-v(x{i})/2-v(n{i}))",
          f"Cp{i} p{i} 0 {C_HOLD:g}", f"Cn{i} n{i} 0 {C_HOLD:g}",
          f"Cwp{i} p{i} 0 {{wl*0.5f}}", f"Cwn{i} n{i} 0 {{wl*0.5f}}",
          f"Brp{i} rp{i} 0 V = {VCMH}+v(ru)*({thr / 2:.6g})",
          f"Brn{i} rn{i} 0 V = {VCMH}-v(ru)*({thr / 2:.6g})",
          f"Rck{i} ck ck{i} 100", f"Cwck{i} ck{i} 0 {{wl*0.5f}}",
          f"Cop{i} op{i} 0 1f", f"Cwop{i} op{i} 0 {{wl*0.5f}}", f"Cwon{i} on{i} 0 {{wl*0.15f}}"]
    L += [f"Ch{n}_{i} h{n}_{i} 0 1f" for n in holds]
    L += cm.spice_words([f"Nloop{i}", f"op{i}", "ckl", f"x{i}"] + [f"t{b}_{i}" for b in BITS]
                        + [f"h{n}_{i}" for n in holds] + ["offset_loop", f"thr={thr:.6g}"])
    L.append(f"X{i} p{i} n{i} rp{i} rn{i} ck{i} cal op{i} on{i} "
             + " ".join(f"t{b}_{i}" for b in BITS) + f" vdd 0 sacmp_s{seed:03d}")
    return L


def deck(c, d, seeds, cell_text, maxstep):
    plan = schedule()
    ctl, cyc = controls(plan, c["vdd"])
    ncyc = len(plan)
    # the last decision is read from OUTP while CK is low (below 3 % of vdd from ~145 ps after its rise)
    tstop = t_rise(ncyc - 1) + 150e-12
    hdr = cm.header(d, c)
    subs = [seed_subckt(cell_text, s)[0] for s in seeds]
    (d / "seeds.spice").write_text(
        "* sacmp with its mismatch, one copy a seed (made by bench/offset.py)\n" + "\n\n".join(subs) + "\n")
    L = [f"* offset bench: {len(seeds)} comparators, seeds {seeds[0]}..{seeds[-1]}; corner {c['name']}, "
         f"wl {c['wl']:g} (made by bench/offset.py)",
         f".include {hdr}", f".include {d / 'seeds.spice'}",
         # noopiter and 1 Gohm shunts as the sacmp block bench (ASAP7 operating points); < 1 nA a node.
         # gmin 1e-10: with the default the operating point of one tt deck of 80 tried failed its gmin and
         # source stepping; with 1e-10 all 80 converged, and two decks' decisions are unchanged
         ".options noopiter rshunt=1e9 gmin=1e-10",
         "VDD vdd 0 {vdd}",
         # CK: 4 GHz, 50 %, 10-90 % 15 ps, a smooth periodic source (no breakpoints: a PULSE's corners put
         # ~14 extra time points in each cycle), mid-rise at T0 + CK_EDGE / 2 as the contract's trapezoid
         f"BCK ck 0 V = 0.5*v(vdd)*(1+tanh({CK_K:.6g}*sin({2 * np.pi / T_CK:.8g}"
         f"*(time-{T0 + CK_EDGE / 2:.6g}))))"]
    # ckl: CK low (1) or high (0), read at the source: the held inputs track and the holds sample only while
    # it is 1, so the inputs float from the first ~3 ps of CK's rise on, before the tail conducts
    L.append("Bckl ckl 0 V = 0.5*(1-tanh((v(ck)-0.07*v(vdd))/(0.01*v(vdd))))")
    for k, v in ctl.items():
        if not k.startswith(LOOP_CONTROLS):
            L += cm.spice_words([f"B{k}", k, "0", "V", "="] + v.split(" "))
    holds = held(plan)
    L.append(".model offset_loop offset_loop")
    for i, s in enumerate(seeds):
        L += comparator_lines(i, s, holds)
    names, save = [], []
    t_end = tstop - 2e-12
    for i in range(len(seeds)):
        save += ([f"v(h{n}_{i})" for n in holds] + [f"v(t{b}_{i})" for b in BITS]
                 + [f"v(x{i})", f"v(op{i})"])
    meas = []
    for i in range(len(seeds)):
        for n in range(ncyc):
            # a cycle without a hold: OUTP as the SR latch holds it, 5 ps before CK's next rise
            meas.append(f"meas tran h{n}_{i} find v(h{n}_{i}) at={t_end:.6g}" if n in holds else
                        f"meas tran h{n}_{i} find v(op{i}) at={min(t_rise(n + 1) - 5e-12, t_end):.6g}")
            names.append(f"h{n}_{i}")
        for b in BITS:
            meas.append(f"meas tran c{b}_{i} find v(t{b}_{i}) at={t_end:.6g}")
            names.append(f"c{b}_{i}")
        # the input the deck applied at the last step of each bisection (checked against the bench's account),
        # and the code of each trimmed bisection
        for p, nstep, _ in bisections():
            tx = t_rise(cyc[(p, nstep - 1)]) - 5e-12
            meas.append(f"meas tran x{p}_{i} find v(x{i}) at={tx:.6g}")
            names.append(f"x{p}_{i}")
            if p in "ta":
                for b in BITS:
                    meas.append(f"meas tran c{p}{b}_{i} find v(t{b}_{i}) at={tx:.6g}")
                    names.append(f"c{p}{b}_{i}")
    L += [".control", "save " + " ".join(save), f"tran 1p {tstop:.6g} 0 {maxstep:.6g}"] + meas
    L += ["rusage all", ".endc", ".end", ""]
    return "\n".join(L), names, plan, cyc


def bisect(decisions, centre, half):
    """Trip (V) and bracket width from one decision a step: a high decision puts the trip below the input."""
    lo, hi = centre - half, centre + half
    xs = []
    if any(dcs not in (0, 1) for dcs in decisions):
        raise cm.BenchError(f"bisection: decisions {list(decisions)} not all 0 or 1")
    for dcs in decisions:
        x = (lo + hi) / 2
        xs.append(x)
        if dcs:
            hi = x
        else:
            lo = x
    return (lo + hi) / 2, hi - lo, xs, (lo, hi)


def at_rail(v, vdd):
    """A decision or a trim bit: within 0.2 vdd of a rail (a NaN is at neither)."""
    return abs(v) <= 0.2 * vdd or abs(v - vdd) <= 0.2 * vdd


def analyse(m, seeds, plan, cyc, vdd):
    rows = []
    for i, s in enumerate(seeds):
        need = ([f"h{n}_{i}" for n in range(len(plan))] + [f"c{b}_{i}" for b in BITS]
                + [f"c{p}{b}_{i}" for p in "ta" for b in BITS] + [f"x{p}_{i}" for p, _, _ in bisections()])
        lost = [k for k in need if k not in m or not np.isfinite(m[k])]
        if lost:
            raise cm.BenchError(f"seed {s}: measure(s) {', '.join(lost[:4])} missing or not a number")
        h = {n: m[f"h{n}_{i}"] for n in range(len(plan))}
        for n, v in h.items():
            if not at_rail(v, vdd):
                raise cm.BenchError(f"seed {s}: decision of cycle {n} not at a rail ({v:.3f} V)")
        dec = {n: v > vdd / 2 for n, v in h.items()}
        j = position(s)
        thr = (j - 4) * LSB
        trips, errors = {}, []
        for p, nstep, half in bisections():
            trip, width, xs, br = bisect([dec[cyc[(p, k)]] for k in range(nstep)], thr, half)
            if br[0] <= thr - half + 1e-9 or br[1] >= thr + half - 1e-9:
                name = {"u": "untrimmed", "t": "trimmed", "a": "code c - 1's", "b": "code c + 1's"}[p]
                errors.append(f"seed {s}: {name} trip at the edge of its window "
                              f"({(trip - thr) * 1e3:+.1f} mV from the threshold, window "
                              f"+-{half * 1e3:g} mV)")
            if abs(m[f"x{p}_{i}"] - xs[-1]) > 20e-6:
                raise cm.BenchError(f"seed {s}: the deck's last {p} input {m[f'x{p}_{i}'] * 1e3:.3f} mV, "
                                    f"the bisection's {xs[-1] * 1e3:.3f} mV")
            trips[p] = (trip - thr, width)
        code = 0
        for b in BITS:
            bit = not dec[cyc[("s", b)]] if CLEAR_ON_HIGH else dec[cyc[("s", b)]]
            code |= int(bit) << b
        lo, hi = max(code - 1, 0), min(code + 1, 63)
        for key, want, what in (("ct", code, "the trimmed bisection"), ("ca", lo, "the bisection at c - 1"),
                                ("c", hi, "the bisection at c + 1")):
            for b in BITS:
                if not at_rail(m[f"{key}{b}_{i}"], vdd):
                    raise cm.BenchError(f"seed {s}: trim bit {b} in {what} not at a rail")
            got = sum(int(m[f"{key}{b}_{i}"] > vdd / 2) << b for b in BITS)
            if got != want:
                raise cm.BenchError(f"seed {s}: the deck ran {what} at code {got}, the search gives {want} "
                                    f"(search's code {code})")
        t_c, t_lo, t_hi = trips["t"][0], trips["a"][0], trips["b"][0]
        # the nearer of the trips at c and c + 1 (a tie keeps c; at code 63 there is no c + 1)
        near_hi = code < 63 and abs(t_hi) < abs(t_c)
        rows.append({"seed": s, "j": j, "untrimmed": trips["u"][0], "code": code,
                     "final": code + 1 if near_hi else code, "trimmed": t_hi if near_hi else t_c,
                     "trip_c": t_c, "trip_lo": t_lo, "trip_hi": t_hi,
                     "step_lo": t_c - t_lo if code > 0 else None, "step_hi": t_hi - t_c if code < 63 else None,
                     "res_u": trips["u"][1], "res_t": max(trips[p][1] for p in "tb"), "errors": errors})
    return rows


def steps_of(rows):
    """Every defined step either side of the search's code, (seed, side, V), side 'lo' (c - 1 to c) or 'hi'
    (c to c + 1, the two codes the nearer-code step chooses between)."""
    return [(r["seed"], side, r[f"step_{side}"]) for r in rows for side in ("lo", "hi")
            if r.get(f"step_{side}") is not None]


def figures(rows):
    """The printed figures of the seeds' rows, (name, value, format) each: worst, sigma and mean before and
    after trim, the worst after trim at each flash position, the steps either side of the search's code, the
    final codes' ends and the brackets."""
    if not rows:
        raise cm.BenchError("no seed's row to take figures from")
    u = np.array([r["untrimmed"] for r in rows])
    t = np.array([r["trimmed"] for r in rows])
    codes = np.array([r.get("final", r["code"]) for r in rows])
    out = [("trimmed_worst_mv", np.abs(t).max() * 1e3, "{:.3f}"),
           ("trimmed_sigma_mv", t.std(ddof=1) * 1e3 if len(t) > 1 else 0.0, "{:.3f}"),
           ("trimmed_mean_mv", t.mean() * 1e3, "{:.3f}"),
           ("untrimmed_worst_mv", np.abs(u).max() * 1e3, "{:.2f}"),
           ("untrimmed_sigma_mv", u.std(ddof=1) * 1e3 if len(u) > 1 else 0.0, "{:.2f}"),
           ("untrimmed_mean_mv", u.mean() * 1e3, "{:.2f}")]
    for j in range(1, 8):
        sel = [abs(r["trimmed"]) for r in rows if r["j"] == j]
        if sel:
            out.append((f"trimmed_worst_j{j}_mv", max(sel) * 1e3, "{:.3f}"))
    st = steps_of(rows)
    if st:
        hi = [v for _, side, v in st if side == "hi"]
        out += [("step_max_mv", max(v for _, _, v in st) * 1e3, "{:.3f}"),
                ("step_min_mv", min(v for _, _, v in st) * 1e3, "{:.3f}")]
        if hi:
            out += [("step_final_max_mv", max(hi) * 1e3, "{:.3f}")]
    if "final" in rows[0]:
        out.append(("nearer_moved", sum(r["final"] != r["code"] for r in rows), "{:.0f}"))
    return out + [("code_min", codes.min(), "{:.0f}"), ("code_max", codes.max(), "{:.0f}"),
                  ("codes_at_end", int(((codes == 0) | (codes == 63)).sum()), "{:.0f}"),
                  ("seeds", len(rows), "{:.0f}"),
                  ("untrimmed_res_mv", max(r["res_u"] for r in rows) * 1e3, "{:.3f}"),
                  ("trimmed_res_mv", max(r["res_t"] for r in rows) * 1e3, "{:.3f}")]


def build_loop(d, vdd):
    """The loop module (loop_va) written to run folder d and compiled there by OpenVAF: its OSDI file."""
    if not shutil.which("openvaf"):
        raise cm.BenchError("openvaf not found: the deck's loop module cannot be compiled")
    plan = schedule()
    _, cyc = controls(plan, vdd)
    va = d / "offset_loop.va"
    va.write_text(loop_va(plan, cyc, vdd, held(plan)))
    out = d / "offset_loop.osdi"
    out.unlink(missing_ok=True)
    p = subprocess.run(["openvaf", va.name, "-o", out.name], cwd=d, capture_output=True, text=True)
    if p.returncode or not out.is_file():
        raise cm.BenchError(f"openvaf failed on {va}: {(p.stdout + p.stderr).strip()[-300:]}")
    return out


def run_deck(c, d, seeds, cell_text, maxstep, osdi=None):
    """One deck's rows, its number of reruns and the largest step it ran at; osdi: the compiled loop module
    (build_loop; by default built in the deck's folder). A run that stops on 'Timestep too small' (an ff
    deck at 5 ps stopped in a latch's regeneration, and ran at 4 and 4.5 ps) is run again at 0.8 times the
    step, down to MIN_STEP; any other failure, or one at the smallest step, stops the bench."""
    d.mkdir(parents=True, exist_ok=True)
    osdi = osdi or build_loop(d, c["vdd"])
    reruns = 0
    while True:
        text, names, plan, cyc = deck(c, d, seeds, cell_text, maxstep)
        try:
            log = cm.run(text, d, "offset", osdi=[osdi])
            break
        except cm.BenchError:
            logf = d / "offset.log"
            logtext = logf.read_text(errors="replace") if logf.is_file() else ""
            stuck = "TRAN:  Timestep too small; time =" in logtext and "op failed" not in logtext
            if not stuck or maxstep * 0.8 < MIN_STEP:
                raise
            maxstep *= 0.8
            reruns += 1
    m = cm.measures(log, names)
    return analyse(m, seeds, plan, cyc, c["vdd"]), reruns, maxstep


def run_seeds(c, d, seeds, jobs=2, decks=None, maxstep=MAX_STEP):
    """The rows of `seeds` (each with its flash position, position()) and the reruns, the seeds split over
    `decks` decks (default: 12-13 seeds a deck, as the bench's 16 for 200). The first deck runs alone and the
    others, `jobs` at a time, start at the step it ended at: where the corner's decks all stop on a step
    too small (ff on the steered trim: every deck at 4.5 and 3.6 ps), only the first pays for the stops, and
    the step each deck runs at does not hang on which deck ended first."""
    cell_text = Path(cm.cells(d, CELLS)).read_text()
    osdi = build_loop(d, c["vdd"])
    ndeck = max(1, min(decks or -(-len(seeds) // 13), len(seeds)))
    parts = [[int(s) for s in p] for p in np.array_split(np.array(seeds), ndeck) if len(p)]
    first = run_deck(c, d / "deck0", parts[0], cell_text, maxstep, osdi)
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        futs = [ex.submit(run_deck, c, d / f"deck{k}", p, cell_text, first[2], osdi)
                for k, p in enumerate(parts) if k]
        res = [first] + [f.result() for f in futs]
    return [r for rr, _, _ in res for r in rr], sum(n for _, n, _ in res)


def range_in_use(c, d):
    """The trim's range in use without mismatch (architecture section 3, "Range where it is used"): the
    offset at OS codes 0 and 63 with REFP and REFN at the taps of positions 1, 4 and 7, CAL low, each trip
    bisected to 1 mV in one deck of six comparators by the sacmp block bench's trips() (inputs held on
    10 fF from CK's rise, four decisions at -50 mV before each read). Returns {(j, code): offset V}."""
    path = Path(__file__).resolve().parent / "blocks" / "sacmp.py"
    spec = importlib.util.spec_from_file_location("sacmp_block_bench", path)
    blk = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(blk)
    keys = [(j, code) for j in RANGE_POSITIONS for code in (0, 63)]
    thr = np.array([(j - 4) * LSB for j, _ in keys])
    cases = [(code, -50, (j - 4) * LSB / 2 * 1e3, -(j - 4) * LSB / 2 * 1e3, 0, 1) for j, code in keys]
    t = blk.trips(c, "range", cases, thr - 0.2, thr + 0.2, res=RANGE_RES, jobs=1, wd=d / "range",
                  cycles=RANGE_CYCLES, tmax=RANGE_TMAX)
    return {k: v - th for k, v, th in zip(keys, t, thr)}


def worst_of(rows, n=200, confidence=0.95):
    """An estimate of the worst |trimmed offset| of n seeds from a shorter set's rows: the level that a
    normal of the rows' own mean and of the upper `confidence` bound of their sigma (chi-square, len(rows)
    - 1 degrees of freedom) passes, at either sign, once in n seeds; never below the rows' own worst.
    Returns (estimate V, its basis in words)."""
    from scipy.stats import chi2, norm
    t = np.array([r["trimmed"] for r in rows])
    if len(t) < 3:
        raise cm.BenchError(f"{len(t)} seeds: too few for an estimate of the worst of {n}")
    s = t.std(ddof=1)
    s_up = s * np.sqrt((len(t) - 1) / chi2.ppf(1 - confidence, len(t) - 1))
    z = norm.ppf(1 - 0.5 / n)
    est = abs(t.mean()) + z * s_up
    worst = np.abs(t).max()
    basis = (f"normal fit of {len(t)} seeds ({rows[0]['seed']}..{rows[-1]['seed']}): |mean| {abs(t.mean()) * 1e3:.2f} mV "
             f"+ {z:.3f} x sigma {s_up * 1e3:.2f} mV (the {confidence * 100:g} % upper bound of the sample's "
             f"{s * 1e3:.2f} mV), the level passed once in {n} seeds; the sample's own worst {worst * 1e3:.2f} mV")
    if worst > est:
        basis += " (taken: above the fit)"
    return max(est, worst), basis


def seed_list(arg):
    try:
        if "-" in arg:
            a, b = (int(x) for x in arg.split("-"))
            seeds = list(range(a, b + 1))
        else:
            seeds = sorted({int(x) for x in arg.split(",")})
    except ValueError:
        cm.die(f"--seeds must be A-B or a comma list: {arg}")
    if not seeds or min(seeds) < 1:
        cm.die(f"--seeds must be positive: {arg}")
    return seeds


def plot(rows, c, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    u = np.array([r["untrimmed"] for r in rows]) * 1e3
    t = np.array([r["trimmed"] for r in rows]) * 1e3
    fig, ax = plt.subplots(1, 2, figsize=(7.2, 2.8))
    ax[0].hist(u, bins=30, color="C0")
    ax[0].set_title(f"untrimmed (code 32): sigma {u.std(ddof=1):.1f} mV", fontsize=8)
    ax[1].hist(t, bins=30, color="C2")
    ax[1].axvline(12, color="k", lw=0.8)
    ax[1].axvline(-12, color="k", lw=0.8)
    ax[1].set_title(f"after trim: worst {np.abs(t).max():.2f} mV (row: 12 mV)", fontsize=8)
    for a in ax:
        a.set_xlabel("input-referred offset (mV)")
        a.grid(alpha=0.3)
    ax[0].set_ylabel("comparators")
    fig.suptitle(f"sacmp offset, {len(rows)} seeds, {c['name']} wl {c['wl']:g}", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main():
    global CLEAR_ON_HIGH, N_UNTRIM, N_TRIM, POSITION, SIGMA_FIN
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--wl", type=float, default=None)
    ap.add_argument("--seeds", default="1-200", help="seeds, A-B or a comma list (the row needs 1-200)")
    ap.add_argument("--decks", type=int, default=16, help="decks the seeds are split over")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    ap.add_argument("--maxstep-ps", type=float, default=MAX_STEP * 1e12, help="maximum time step (ps)")
    ap.add_argument("--dir", default="",
                    help="run folder (default: $SIGNOFF_DIR or build/bench/offset/CORNER)")
    ap.add_argument("--plot", default="", help="write the offset histograms to this PNG")
    ap.add_argument("--steps", default=f"{N_UNTRIM},{N_TRIM}",
                    help="decisions of the untrimmed and trimmed bisections (by hand: finer brackets)")
    ap.add_argument("--position", type=int, default=0,
                    help="every seed at this flash position (1..7; by hand, while designing); "
                         "0: seeds spread")
    ap.add_argument("--sigma-mv", type=float, default=SIGMA_FIN * 1e3,
                    help="sigma(dVth) of one fin (mV; by hand, e.g. 0 for no mismatch; the row needs 26)")
    ap.add_argument("--clear-on", choices=("high", "low"), default="low",
                    help="decision that clears a trial bit: low as rtl/offset_cal.sv runs it; high only to "
                         "see the search with the opposite sense (by hand, never the row)")
    a = ap.parse_args()
    CLEAR_ON_HIGH = a.clear_on == "high"
    if a.position not in range(8):
        cm.die("--position must lie in 0..7")
    POSITION = a.position
    SIGMA_FIN = a.sigma_mv * 1e-3
    try:
        N_UNTRIM, N_TRIM = (int(x) for x in a.steps.split(","))
    except ValueError:
        cm.die(f"--steps must be two integers: {a.steps}")
    if not (2 <= N_UNTRIM <= 16 and 2 <= N_TRIM <= 16):
        cm.die("--steps must lie in 2..16")
    if CLEAR_ON_HIGH:
        print("# search rule: a HIGH decision clears the trial bit (not rtl/offset_cal.sv as committed)",
              flush=True)
    c = cm.corner(a.corner, a.wl)
    seeds = seed_list(a.seeds)
    d = Path(a.dir).resolve() if a.dir else cm.rundir("offset", c)
    d.mkdir(parents=True, exist_ok=True)
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# mismatch: sigma(dVth) = {SIGMA_FIN * 1e3:g} mV / sqrt(nfin * m) per device line, delvtrand, "
          f"numpy default_rng(seed), seeds {seeds[0]}..{seeds[-1]}", flush=True)
    try:
        cell_text = Path(cm.cells(d, CELLS)).read_text()
        _, _, ndev = seed_subckt(cell_text, seeds[0])
        print(f"# {ndev} device lines in sacmp, each with its own draw", flush=True)
        with ThreadPoolExecutor(1) as ex:
            rng = ex.submit(range_in_use, c, d)
            rows, reruns = run_seeds(c, d, seeds, a.jobs, a.decks, a.maxstep_ps * 1e-12)
            rng = rng.result()
    except cm.BenchError as e:
        cm.die(str(e), 1)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    def mv(x):
        return "-" if x is None else f"{x * 1e3:.3f}"

    (d / "offset_table.tsv").write_text(
        "# made by bench/offset.py: seed, flash position j, untrimmed offset (mV), the search's OS code c, the"
        " final code (the nearer of c and c + 1), trimmed offset at the final code (mV), offsets at c - 1, c and"
        " c + 1 (mV), steps c - 1 -> c and c -> c + 1 (mV, '-' where not defined); a trip at the edge of its"
        " window is marked\n"
        + "".join(f"{r['seed']}\t{r['j']}\t{r['untrimmed'] * 1e3:.3f}\t{r['code']}\t{r['final']}\t"
                  f"{r['trimmed'] * 1e3:.3f}\t{mv(r['trip_lo'])}\t{mv(r['trip_c'])}\t{mv(r['trip_hi'])}\t"
                  f"{mv(r['step_lo'])}\t{mv(r['step_hi'])}" + ("\tEDGE" if r["errors"] else "") + "\n"
                  for r in rows))
    # each seed's steps either side of the search's code, and every seed that ends at an end code
    for r in rows:
        print(f"# seed {r['seed']} j {r['j']}: code {r['code']} -> {r['final']}, offset at c-1/c/c+1 "
              f"{mv(r['trip_lo'])} / {mv(r['trip_c'])} / {mv(r['trip_hi'])} mV, steps {mv(r['step_lo'])} / "
              f"{mv(r['step_hi'])} mV, trimmed {r['trimmed'] * 1e3:+.3f} mV", flush=True)
    ends = [r for r in rows if r["final"] in (0, 63)]
    print("# seeds that end at code 0 or 63: " + (", ".join(f"{r['seed']} (j {r['j']}, code {r['final']}, "
          f"{r['trimmed'] * 1e3:+.2f} mV)" for r in ends) if ends else "none"), flush=True)
    print("# range in use, no mismatch (offset at code 0 / code 63 at each position's taps): " + ", ".join(
        f"j {j} {rng[j, 0] * 1e3:+.1f} / {rng[j, 63] * 1e3:+.1f} mV" for j in RANGE_POSITIONS), flush=True)
    errors = [e for r in rows for e in r["errors"]]
    if errors:
        cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
        cm.die(f"{len(errors)} trips at the edge of their window (table in {d / 'offset_table.tsv'}; "
               f"{cpu:.0f} ngspice CPU-s); first: {errors[0]}", 1)
    try:
        figs = figures(rows)
    except cm.BenchError as e:
        cm.die(str(e), 1)
    f = cm.figure
    for name, v, fmt in figs:
        f(name, v, fmt)
    for j in RANGE_POSITIONS:
        f(f"range_j{j}_lo_mv", rng[j, 0] * 1e3, "{:.2f}")
        f(f"range_j{j}_hi_mv", rng[j, 63] * 1e3, "{:.2f}")
    f("sigma_fin_mv", SIGMA_FIN * 1e3, "{:g}")
    f("reruns", reruns, "{:.0f}")
    f("cpu_s", (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime), "{:.1f}")
    if a.plot:
        plot(rows, c, a.plot)


if __name__ == "__main__":
    main()
