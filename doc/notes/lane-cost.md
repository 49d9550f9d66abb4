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
| KLU, operating point by source stepping (`noopiter gminsteps=0 klu`, doc/notes/lane-cost-klu-op.md) | 553 -> 447 s (-19 %) at 3 ps | unchanged (within 0.004 mV of the default solver) |
| vntol 10 uV, abstol 0.1 nA, then reltol 2e-3 | 447 -> 431 -> 413 s (-4 %, -4 %) | 1.85 -> 1.85 -> 1.32 mV |

Tried and not taken: `method=gear` at 2 ps (iterations 7 724 against 7 846 in a 3 ns piece: no gain);
a 5 ps step (12 % fewer iterations than 3 ps, breakpoint-bound); the deck's length. The deck keeps its
1 ns lead-in (R1), the checker's 32-bit lock and N_CHECK = 130, which gives 140-142 checked bits a deck:
cutting the 10-14 spare bits would save ~5 % of a deck's CPU but raise `cpu_s_per_bit` by ~3 % and eat the
margin to 127 at slower corners, so it was left.

The integrator's block bench gives every figure identical to four digits with the grouped cell (gains,
held values, trim steps 2.629-2.658 mV, range -42.22 / +39.59 mV, monotonic, aperture, loads):
`python3 bench/blocks/integ.py --corner tt` on c4a6178 and on the new netlist.

**Result (attempt 1).** Side by side on this machine (8 cores shared with other runs of the day: load average 3.1 at the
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

**Attempt 2: sources without breakpoints** (2026-12-20, second session of the day). The transmitters'
ramps and the clocks' pulses are now written as B sources `V = pwl(time, ...)` through the same corners
(bench/tx.py `form="bsrc"`, bench/lane.py `SOURCES`); ngspice sets no breakpoint on them, so the step is
set by the largest step alone, now 2.5 ps. ngspice's pwl() extends its last segment in a straight line, so
each B source ends on a flat segment to 1 s (without it the transmitter's last ramp ran on to -45 V in a
check deck); in that check deck (0.1 ps step) the B-source clock and transmitter equal the PULSE and PWL
sources to 2e-14 V. Decks with behavioural cells keep PULSE and PWL.

Counts in a 5 ns piece of deck 0 at tt (ngspice `rusage all`; counts do not depend on the machine's load):

| deck 0, first 5 ns | transient iterations | time points | iterations a point |
|---|---|---|---|
| c4a6178: 1 ps, PULSE/PWL, default solver | 21 010 | 6 170 | 3.4 |
| this tree: 2.5 ps, B sources, SPICE_OPTIONS | 7 791 | 2 009 | 3.9 |
| this tree: 3 ps, B sources | 6 798 | 1 677 | 4.1 |
| this tree: 4 ps, B sources, trtol=1 | 7 852 | 1 956 (333 rejected) | 4.0 |
| this tree: 5 ps, B sources, trtol=1 | 7 739 | 1 898 (377 rejected) | 4.1 |

With trtol=1 the truncation error alone picks ~2.5 ps on average, so a larger largest step gains nothing;
3 ps was 2.38 mV off on deck 0 in the first session's trial (too far), so 2.5 ps is the setting. 0.37 of
c4a6178's iterations, on 8 % fewer devices (the grouped integrator) and with KLU (the old default solver's
factor and solve were 23 % of the old piece's CPU, KLU's 10 % of the new): about 0.29 of the old CPU by
counts.

Accuracy against the 1 ps run of this tree's circuits (PULSE/PWL sources, `noopiter gminsteps=0 klu` at the
default tolerances; the plain `noopiter` of c4a6178 no longer starts at 1 ps: "Timestep too small" at
1e-14 s on vlo#branch), every trim at 32, decks 0 and 1 (bench/lane_compare.py): slice 0's held values
within 1.19 and 1.23 mV (rms 0.71 and 0.60 mV), errors 0 and 0 in both, 140 and 142 checked bits in both,
INT-to-CKC 0.19-0.20 ps, PH-to-INT 0.29 ps and latency 0.47 ps apart; deck 0's 140 checked decisions all the
same code, deck 1's 4 of 142 one code apart, each a tie (the two on slice 0 had held values 124.22 against
123.89 mV and 113.49 against 114.72 mV, each within 1.3 mV of the other run).

**Result (attempt 2).** Four decks of each tree started together at 08:57 (`--trims 32,32,32,32` on this tree, which is
the old bench's code): this tree 3.92 CPU-s a bit (564 bits, 9 min 39 s wall), c4a6178 13.49 CPU-s a bit
(564 bits, 42 min 34 s wall): **0.29 of the old cost**. The machine was not quiet: the eight decks filled its
8 cores, and from 09:20 other benches ran beside the old decks' last 20 minutes (load average 10-13), which
inflates the old figure more than the new (the same old decks cost 6.54 CPU-s a bit in the first session's
quieter run, and the 1 ps run of this tree 11.33 under load 10). By counts, which no load moves, the cost is
about 0.29 of the old. The eye and figures of this tree's four decks: errors 0, 564 bits, eye 102.8 mV
(every trim at 32), energy 0.1842 pJ a bit. The B sources were not run against a 1 ps run at ss or ff (the
first attempt's settings were, on deck 0); the sign-off's lane runs at ss, ff and ss with wl 2 use them.

Commands:

```
git archive c4a6178 | tar -x -C build/cost/old          # + a .venv link; the new tree a copy of spice/ bench/ signoff/
(cd build/cost/old && python3 bench/lane.py --corner tt --decks 0,1 --tag cost_final_)   # and --decks 2,3
(cd build/cost/new && python3 bench/lane.py --corner tt --decks 0,1 --tag cost_final_)   # and --decks 2,3
(cd build/cost/new && python3 bench/lane.py --corner tt --decks 0,1 --tag cost_final2p_ --maxstep-ps 2)
# attempt 2 (2026-12-20): both trees at once, then the 1 ps reference of this tree
(cd build/cost/old && python3 bench/lane.py --corner tt --tag side_)
(cd build/cost/new && python3 bench/lane.py --corner tt --trims 32,32,32,32 --tag side_)
(cd build/cost/new && python3 bench/lane.py --corner tt --trims 32,32,32,32 --sources pwl --maxstep-ps 1 \
    --options "noopiter gminsteps=0 klu" --decks 0,1 --tag ref1p_)
python3 bench/lane_compare.py build/bench/lane/tt/ref1p_deck0 build/bench/lane/tt/side_deck0 \
    build/bench/lane/tt/ref1p_deck1 build/bench/lane/tt/side_deck1             # in build/cost/new
# the 5 ns pieces: each tree's deck 0 (lane.sp) with tstop 5 ns and `rusage all` in place of wrdata
(cd build/cost/old && python3 bench/lane.py --corner ss --decks 0 --tag cost_ss_)        # and ff; the same in new
python3 bench/lane_compare.py build/cost/old/build/bench/lane/tt/cost_final_deck0 \
    build/cost/new/build/bench/lane/tt/cost_final_deck0 ...                     # the four pairs
python3 bench/blocks/integ.py --corner tt                                      # in each tree
```

The per-setting rows come from deck 0 run alone with each `.options` line and step (the deck bench/lane.py
writes, `rusage all` added; in the bench: `--options "..." --maxstep-ps N`), paired with
bench/lane_compare.py against the grouped integ at 1 ps.
