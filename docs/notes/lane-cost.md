# Lane: the transistor lane's CPU cost (design review V1)

**Seen.** The transistor lane bench cost 6.6 CPU-s a bit at tt alone on the machine of run CI-549ca3e and
2.2 times that on another machine, against a review target of at most a third (<= 2.0 CPU-s a bit there).

**Cause.** Almost all of a deck's CPU is spent evaluating the OSDI devices: in a 3 ns piece of deck 0 at
1 ps, 287 of 378 s went to `Matrix load time` (2 499 devices, 8 476 equations), 70 s to the default
solver's factor and solve, the rest to truncation and output (ngspice `rusage all`). The cost is the number
of Newton iterations times the devices: about 3.4 iterations a time point, and ~1 270 time points a ns at
the 1 ps step. Above 2-3 ps the step is no longer set by the maximum step but by the sources' corners: the
three transmitters' PWL corners and the four clock PULSE edges put ~91 breakpoints in each ns (median gap
7.75 ps), and ngspice restarts at a tenth of the step after each one (a 5 ps maximum step took only 12 %
fewer iterations than 3 ps).

**Fix.** Four changes, each checked on deck 0 against the 1 ps run with bench/lane_compare.py (slice 0's
held values paired sample by sample, checked decisions compared code by code, errors compared):

| change | gain on deck 0 (ngspice CPU, same moment) | slice 0 held values against the 1 ps run |
|---|---|---|
| integ: 31 trim units a side grouped by control line into 5 groups (1, 2, 4, 8, 16 units: one n-unit capacitor on an n-fin switch, n x 0.15 fF of bottom-plate wire), as ckbuf writes its groups | -20 % (3 ns piece, 1 ps: 463.6 -> 373.0 s; 2 707 -> 2 499 devices, 9 100 -> 8 476 equations) | identical: 0.000 mV, every code the same (c4a6178 at 1 ps against the grouped integ at 1 ps, whole deck) |
| largest step 3 ps (was 1 ps) | iterations 55 714 -> 30 120 (-46 %); 2 ps: 35 797 (-36 %) | 3 ps: 1.85 mV, 1 code of 140 differs; 2 ps: 0.65 mV, 1 code differs |
| KLU, operating point by source stepping (`noopiter gminsteps=0 klu`, docs/notes/lane-cost-klu-op.md) | 553 -> 447 s (-19 %) at 3 ps | unchanged (within 0.004 mV of the default solver) |
| vntol 10 uV, abstol 0.1 nA, then reltol 2e-3 | 447 -> 431 -> 413 s (-4 %, -4 %) | 1.85 -> 1.85 -> 1.32 mV |

Tried and not taken: `method=gear` at 2 ps (iterations 7 724 against 7 846 in a 3 ns piece: no gain);
a 5 ps step (12 % fewer iterations than 3 ps, breakpoint-bound); the deck's length. The deck keeps its
1 ns lead-in (R1), the checker's 32-bit lock and N_CHECK = 130, which gives 140-142 checked bits a deck:
cutting the 10-14 spare bits would save ~5 % of a deck's CPU but raise `cpu_s_per_bit` by ~3 % and eat the
margin to 127 at slower corners, so it was left.

The integrator's block bench gives every figure identical to four digits with the grouped cell (gains,
held values, trim steps 2.629-2.658 mV, range -42.22 / +39.59 mV, monotonic, aperture, loads):
`python3 bench/blocks/integ.py --corner tt` on c4a6178 and on the new netlist.

**Result.** Side by side on this machine (8 cores shared with other runs of the day: load average 3.1 at the
start, 6-7 during), two decks of each tree at a time so that no more than four ngspice runs were ours:

| run | decks | cpu_s_per_bit | bits_checked |
|---|---|---|---|
| c4a6178, 1 ps, `.options noopiter` (04:45-05:02) | 0, 1 | 6.987 | 282 |
| c4a6178 (05:02-05:17) | 2, 3 | 6.084 | 282 |
| this tree, 3 ps, SPICE_OPTIONS (04:45-04:52) | 0, 1 | 2.777 | 282 |
| this tree (04:52-04:59) | 2, 3 | 2.843 | 282 |
| this tree at 2 ps (04:59-05:14) | 0, 1 / 2, 3 | 3.204 / 3.000 | 282 / 282 |

All four decks: 6.54 CPU-s a bit before, 2.81 after: **0.43 of the old cost (2.3 times less), not the
third asked**; in the pair that ran at the same moment from start to end (decks 0 and 1 of the old tree
against all four of the new), 6.99 against 2.81 (2.5 times less). The comparison of all four decks against
the old 1 ps run: slice 0's held values within 1.56 mV (deck 2; 1.32, 1.37, 1.32 mV on decks 0, 1, 3),
errors 0 and 0, every figure of the bench within its noise (eye 127.9 / 134.3 against 129.1 / 135.3 mV,
int_to_ckc_ps 38.98 against 38.83, ph_to_int_ps 77.74 against 77.52, energy 0.1842 against 0.1841 pJ a
bit). **11 of 564 checked decisions differ by one code** (6 of 564 at 2 ps): each one sits on a comparator's
trip point; the three on slice 0 had held values 1.0 mV or less apart in the two runs (-114.2 / -113.2 and
-116.6 / -116.0 mV at comparator 2, 164.8 / 164.6 mV at comparator 7). Comparator 2 of slice 0 tripped
between -114.2 and -113.2 mV at one decision and between -116.6 and -116.0 mV at another (if it trips at
the same level in both runs), so its trip point differs by ~2 mV between decisions: these decisions are ties. No setting other than the 1 ps step kept every code.

At the other corners (deck 0 only, started at the same moment, 05:31): at ss slice 0's held values are
within 0.97 mV of the old 1 ps run, every code the same, errors 0 and 0, cpu_s_per_bit 3.97 against 10.73;
at ff within 1.74 mV, 4 of 140 decisions one code apart (the two on slice 0 with held values 0.27 and
0.18 mV apart), errors 0 and 0, cpu_s_per_bit 4.49 against 11.42. The settings were not run at wl 2 beyond
the operating point.

What would reach the third: sources without breakpoints. The same deck 0 with the transmitters' PWL and the
clocks' PULSE written as B sources `V = pwl(time, ...)` of the same corners (no breakpoints: the step is set
by the truncation error alone) took, at the same settings and moment, 212.8 s against 333.7 s at 3 ps
(slice 0 2.38 mV off: too far), and 279.3 s at 2.5 ps (20 039 iterations against 28 391 for the PULSE/PWL
deck at 3 ps: -29 %) with held values 1.38 mV off and one code different; 2 ps: 346.9 s against 486.7 s,
0.63 mV. With 2.5 ps that would give about 0.30 of the old cost. It changes bench/tx.py and the clock
lines of bench/lane.py, so it is proposed to the lead, not made here.

Commands:

```
git archive c4a6178 | tar -x -C build/cost/old          # + a .venv link; the new tree a copy of spice/ bench/ signoff/
(cd build/cost/old && python3 bench/lane.py --corner tt --decks 0,1 --tag cost_final_)   # and --decks 2,3
(cd build/cost/new && python3 bench/lane.py --corner tt --decks 0,1 --tag cost_final_)   # and --decks 2,3
(cd build/cost/new && python3 bench/lane.py --corner tt --decks 0,1 --tag cost_final2p_ --maxstep-ps 2)
(cd build/cost/old && python3 bench/lane.py --corner ss --decks 0 --tag cost_ss_)        # and ff; the same in new
python3 bench/lane_compare.py build/cost/old/build/bench/lane/tt/cost_final_deck0 \
    build/cost/new/build/bench/lane/tt/cost_final_deck0 ...                     # the four pairs
python3 bench/blocks/integ.py --corner tt                                      # in each tree
```

The per-setting rows come from deck 0 run alone with each `.options` line and step (the deck bench/lane.py
writes, `rusage all` added; in the bench: `--options "..." --maxstep-ps N`), paired with
bench/lane_compare.py against the grouped integ at 1 ps.
