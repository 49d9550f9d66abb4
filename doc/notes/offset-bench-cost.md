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
