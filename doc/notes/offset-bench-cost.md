# Offset bench: faults of the first decks and the run's cost

**A control net named like a comparator's OUTN.** The trim bits' shared controls were first named on0..on5,
and comparator i's OUTN is on<i>: comparators 0-5 had OUTN tied to an ideal source, their SR latches never
flipped and every decision read high. Fix: the controls are named ton<b>, taf<b>, sel<n>, bis<p><m>.

**Holds read linearly.** The next input was first computed from the holds as 1 - 2 v(h)/vdd; OUTP rests a
few mV beyond the rails (0.703 V, -1.6 mV), so a 7-step bisection was off by up to 1 mV against the bench's
own account (the bench compares them and stopped). Fix: each decision enters the deck as
tanh((v(h) - vdd/2) / 10 mV), exactly +-1 at the rails.

**Bit 5 read before T5 settled.** sacmp's T5 inverter charges a 20 fF hold (Ct5) on T5B: 80 ps after the
code changed T5B was at 0.49 V, so the step of bit 4 saw half of bit 5's units and the search ended at
codes such as 15 with 20-30 mV left. Fix: one cycle whose decision is not used follows bit 5's step (the
logic discards four words after every step, far longer).

**Cost.** Almost all of the CPU is the OSDI devices' evaluation (`Matrix load time` 84.8 of 103 s in a
25-seed deck; 12-14 us a device and iteration with the machine loaded), so the cost is time points x
iterations (~3.3 a point) x 45 devices x 200 seeds. With PULSE and PWL sources each cycle had 14 corners
and ngspice restarted small after each: 3 088 points for 24 cycles at a 3 ps maximum step. With the
controls as smooth steps of time (tanh, no breakpoints) and CK a smooth periodic source (tanh of a sine,
10-90 % 15 ps), a 4 ps run has 63 points a cycle, set by the maximum step alone (trtol 20 changed
nothing). Steps of 8 and 12 ps stop the run in the first decision ("Timestep too small").

Accuracy against a 1 ps run of the same deck (seeds 1-7, 12 and 14 decisions a bisection, smooth CK):
trips moved by at most 0.31 mV untrimmed and 0.25 mV trimmed at 4 ps, 0.31 and 0.34 mV at 5 ps. With the
trapezoid clock, 6 ps moved a trimmed trip by 1.7 mV. The clock's shape itself moves trips by up to 0.7 mV
(1 ps, the trapezoid against the smooth clock of the same 10-90 % time): both meet the contract; the bench
keeps the smooth one. Looser tolerances (reltol 2e-3, vntol 10 uV, abstol 0.1 nA) flipped decisions and
were not taken; KLU gave the same decisions for ~4 % less CPU, but its operating point failed on two ff
decks ("Transient op failed"), so the default solver stays.

At 5 ps two ff decks stopped in a latch's regeneration ("Timestep too small", tiny steps did not help, nor
did itl4 40 or gear); the same deck ran at 4 and 4.5 ps. The bench runs at 4.5 ps and reruns a deck that
stops so in the transient at 0.8 times the step, down to 2.5 ps (figure `reruns`).

Decks of 50 seeds cost 10-15 % more a seed than decks of 7 to 25 with the same settings (4 ps, 23
cycles: 5.1 against 3.5-4.5 s a seed): 16 decks of 12-13, two at a time. Decisions: 5 untrimmed (8 mV
bracket, for a spread of ~21 mV), 7 search cycles (one of them the wait after bit 5), 8 trimmed (0.5 mV
bracket): 20 cycles. A run of 200 seeds with these settings took 591.7 CPU-s at tt, 561.4 at ss, 432.9
at ff and 455.3 at ss with wl 2 (the machine's load average 1-6 on 8 cores; 575-625 CPU-s in the runs
with the draft sacmp at load 4-10): at the architecture's 10 CPU-minutes, not well under it. What is left
to give: 5 ps (about -10 %, trips within 0.35 mV, ff decks rerun), 7 trimmed decisions (-5 %, 1 mV
bracket).

**An operating point that failed.** One tt deck of 16 (seeds 188-200, draft sacmp) stopped on `gmin
stepping failed` (the operating point then came from source stepping, which common.run rightly does not
take as clean): the kit's devices leave internal nodes (`#t`, `#di`) with near-zero pivots until the
stepping has moved far enough. Without noopiter, or with `gmin=1e-10`, the same deck converged in dynamic
gmin stepping. With `gmin=1e-10` the operating points of all 80 decks run so far (tt, ss, ff, ss at wl 2,
committed and draft sacmp) converged, against 79 of 80 with the default, and two whole decks gave the same
decisions, codes and inputs as before: the bench sets it.

**The nearer-code bench's cost, and the loop as a compiled module (2026-12-22).** *Seen:* with the
bisections at c - 1 and c + 1 (37 cycles in place of 21) a 13-seed deck cost 2.07 times the old one's CPU
(the issue "Offset after trim, 1": 17.7 against 36.6 CPU-s at tt, side by side). A profile of one 13-seed
deck at tt (seeds 1-13, `perf record` on `ngspice -b`, the bench's deck of commit b6a1bce): the kit's device
model 41.6 % of the samples and libm 9.8 % (its pow, log and exp), but ngspice itself 47.3 %, about 24 % in
one recursive function of the binary (stripped; by its code the evaluator of the B-sources' parse trees).
*Cause:* the deck's loop was some 65 B-sources a comparator (37 holds, the input, 24 trim-bit nodes) and 80
shared controls, each a parse tree walked with one derivative tree a variable at every iteration: 2,847
equations in a 13-seed deck, about 1,100 of them the loop's nodes and branches. The time points (2,066,
every step the 4.5 ps largest step, none rejected) and the iterations (3.46 a point) are the comparators'.
*Fix,* every cut leaving the comparator's own deck as it was:

1. Holds only where the deck reads a decision back (the search's steps and each bisection's steps but its
   last, 30 of 37); the bench reads the other seven decisions from OUTP itself 5 ps before CK's next rise
   (the SR latch holds them) and checks them at a rail as before.
2. The loop (holds, input, trim bits) as one Verilog-A module a comparator, `offset_loop`, written by
   bench/offset.py into the run folder and compiled there by OpenVAF (0.6 s a run); the same equations
   (each decision tanh((v(h) - vdd/2) / 10 mV), exactly +-1 at the rails; the controls the same smooth
   steps of $abstime), in one compiled evaluation. The deck keeps CK, ckl, CAL, the references and the
   held inputs' tracking as B-sources. common.run loads the module's OSDI file beside the kit's.
3. The run ends 150 ps after the last CK rise in place of 200 (the last decision read while CK is low): the
   time points before are the same, 2,055 in place of 2,066.

Old (commit b6a1bce's bench) against new (this branch at the commit of this section), each pair side by
side, one ngspice job each (the decks and seeds of `--decks 2 --jobs 2`, at two jobs in all), 2026-12-22
22:34-23:08, load 2-7 on the 8 cores; CPU-s as the bench prints them (cpu_s), the rest from the decks'
`rusage all`:

| corner, seeds | tables | CPU-s old -> new | transient iterations | time points a deck | analysis s |
|---|---|---|---|---|---|
| tt, 1-26 | equal | 72.0 -> 43.1 (0.60) | 14,263 -> 14,186 | 2,066 -> 2,055 | 71.5 -> 41.7 |
| tt, 1-26, again | equal | 88.7 -> 48.8 (0.55) | the same | the same | 88.2 -> 47.4 |
| ff wl 2, 101-126 | equal | 79.5 -> 47.2 (0.59) | 14,565 -> 14,482 | 2,066 -> 2,055 | 79.0 -> 45.9 |
| ff wl 2, 101-126, again | equal | 77.0 -> 48.3 (0.63) | the same | the same | 76.5 -> 46.9 |
| ss, 51-76 | equal | 83.5 -> 60.0 (0.72) | 14,441 -> 14,357 | 2,066 -> 2,055 | 82.8 -> 58.4 |
| tt, position 4, 1-24, 41, 136 (the model bench's comparator-4 decks) | equal | 81.7 -> 53.5 (0.65) | 14,099 -> 14,018 | 2,066 -> 2,055 | 81.2 -> 52.2 |
| tt, 1-200 (the row's run: 16 decks, the default) | equal | 581.6 -> 361.2 (0.62) | 114,620 -> 113,987 | 2,066 -> 2,055 | 577.8 -> 356.8 |
| ff wl 2, 1-200 (16 decks) | equal | 545.4 -> 350.9 (0.64) | 116,121 -> 115,467 | 2,066 -> 2,055 | 541.5 -> 346.5 |

"Equal": offset_table.tsv byte for byte and every printed figure but cpu_s. Equations a 13-seed deck 2,847
-> 2,130; the operating point 382-613 iterations a deck in both. The same deck profiled again: the device
model 61.7 %, libm 16.5 %, ngspice 19.1 % (the parse trees under 1 %), the loop module 0.6 %. In a sign-off
run the old 21-cycle bench took 213-284 CPU-s, so the nearer-code bench about 440-590 at 2.07 times that;
here the row's 200 seeds took 545-582 CPU-s before and 351-361 now (side by side, load 3-6): at 0.62-0.64,
about 270-380 CPU-s a sign-off run against the budget's 420 (architecture, section 7), an estimate by ratio,
not measured in a sign-off run. Under the sign-off's own harness (its header and netlist: `signoff sim
signoff/lane.toml offset --corner tt -j 1 --at wl=1`, 23:12-23:16, the bench at its two jobs) the new
bench's table equalled the old hand run's of seeds 1-200 at tt byte for byte, cpu_s 388.3 (the rows missed
as pending: 40.25 mV).

Tried and not taken: REFP and REFN from one source a flash position in place of one a comparator moved a
decision (seed 9's last at c + 1: its trip -10.25 -> -10.75 mV, 13 seeds at tt): that input lay close enough
to its trip that a change in the order of the solver's sums alone moved it. A loop made of fewer B-sources
(holds with one shared CK-low product a cycle, the input with one control a term, no o1/z1 nodes, vdd as a
number) gave the same tables at 0.80-0.85 of the CPU (tt and ff wl 2 on the seeds above; commit bb8de3d);
comparisons in place of tanh in those sources saved nothing (the loop alone, without comparators: 1.93
against 1.97 s). What is left is the comparators': time points at the largest step, 3.4-3.6 iterations a
point and the operating point, not changed here: the step and the tolerances move trips (the sections
above), and so did a change of the solver's order alone (the shared references).

    .venv/bin/python bench/offset.py --corner tt --seeds 1-26 --decks 2 --jobs 1 --dir DIR    # old and new
    .venv/bin/python bench/offset.py --corner ff --wl 2 --seeds 101-126 --decks 2 --jobs 1 --dir DIR
    .venv/bin/python bench/offset.py --corner tt --position 4 --seeds 1,2,...,24,41,136 --decks 2 --jobs 1 --dir DIR
    .venv/bin/python bench/offset.py --corner tt --jobs 1 --dir DIR     # seeds 1-200 in 16 decks, the defaults; ff: --wl 2
    cmp OLD/offset_table.tsv NEW/offset_table.tsv
    perf record -F 499 ngspice -b offset.sp      # in a deck's folder; perf report --sort dso

## The steered trim at ff: every deck stopped on a step too small (2026-12-23)

**Seen.** On the steered trim in cells of four units every ff deck of the offset bench stopped on
"Timestep too small" at 4.5 and at 3.6 ps and ran whole at 2.88 ps: 8 reruns and 268.0 CPU-s for seeds 1-56
at position 4 in 4 decks, against about 100 at tt (note "sacmp: a trim without gaps", section "Steered
units"). The stops fall at the control changes 170 ps after CK's rise (1.72 and 1.97 ns), on a node of one
comparator or another (x4.qp, x0.t5b, p0, ck0). Neither Gear integration nor xmu 0.3 nor 5 ps edges on the
trim pins ran a deck at 4.5 ps (one deck of seeds 1-14 each, by hand).

**Fix.** The first deck runs alone and the others start at the step it ended at, so only the first pays
for the stops. Each deck still reruns on its own stop, and the step a deck starts at does not hang on which
deck finished first. Seeds 1-56 at position 4, 4 decks, 3 jobs, by hand (2026-12-23): ff 2 reruns
against 8, every figure equal (worst 1.75 mV, steps +0.75 / +4.25 mV, c -> c + 1 4.00 mV), 303.7 CPU-s
with the range deck; tt no rerun, every figure equal to the run before the change (1.75 mV, +1.25 / +4.50
mV), 245.5 CPU-s with the range deck (two benches side by side on the machine).

**The range deck.** Beside the seeds the bench reads the trim's range in use without mismatch: codes 0 and
63 at the taps of positions 1, 4 and 7, each read after four decisions at -50 mV, bisected to 1 mV at a 2 ps
largest step, through the sacmp block bench's trips(). At ss with wl 2, four, six and eight decisions
before the read give the same trips; the 2 ps step gives the same trips as 1 ps at 0.39 of the CPU (17.2
against 44.3 CPU-s for positions 1 and 7); with position 4 the deck costs 24-25 CPU-s at tt and at ss wl 2.
