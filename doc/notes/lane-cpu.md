# Lane and eye map: where the decks' CPU goes

**Seen.** Architecture, section 7 gives the lane at most 16 CPU-minutes a run with its model and training, its
four decks (564 checked bits) at about 1.2 CPU-s a bit, and the eye map at most 14 a corner with its model,
its four or five decks in about 11. In the clean-clone runs of commit 9896193 (issue 23's table) the lane's
decks cost 3.13-3.62 CPU-s a bit (1,766-2,040 CPU-s a run) and the eye map's 1,775-1,919 CPU-s a corner (about
360 CPU-s a deck by hand): 2.6-3.0 and 2.7-2.9 times the budgets (issue 23, "The sign-off's CPU, part 1").

**Cause.** Nine tenths of a deck's CPU is the OSDI devices' evaluation, once per device per Newton iteration,
and neither the iterations a time point nor the devices can be cut much without changing the circuit or the
accuracy. A 3 ns piece of lane deck 0 at tt (trims 21, 21, 21, 22; ngspice `rusage all`; run alone, 2026-12-22
01:53, load average 0.1):

| | lane deck 0, 0-3 ns | eye-map deck, slice 0 at code 21, 0-3 ns (load slices' timing made up) |
|---|---|---|
| OSDI devices (counted in the netlists) | 2,539 | 844 |
| equations | 8,605 | 4,390 |
| time points (2.5 ps, none rejected) | 1,209 | 1,209 |
| transient Newton iterations (op: 76 more) | 4,808 (3.98 a point) | 4,750 (3.93 a point) |
| transient CPU | 91.1 s | 59.0 s (beside other runs, load 5) |
| device load | 82.6 s (90.6 %): 17.2 ms an iteration, 6.8 us a device | 51.1 s (86.7 %) |
| KLU factor, solve; truncation | 3.7 s, 1.1 s; 2.1 s | 3.7 s, 1.0 s; - |
| peak memory | 50.8 MB | 29.9 MB |

The linear part costs next to nothing: the same piece with the receiver replaced by 50 ohm a pad (channel,
transmitters and clock sources only) spent 0.38 s in device load over its 2,416 iterations, and the ten B
sources alone 7.5 ms. So a deck's CPU is close to (time points) x (iterations a point) x (OSDI devices) x (one
evaluation, ~7 us alone). The evaluation is the kit's compiled BSIM-CMG with ngspice's OSDI loader: it
evaluates every instance at every iteration (no bypass of a device whose voltages did not move) and has no
convergence test of its own, and the compiled model declares no limiting functions, so the iterations a point
are Newton's own: the first iteration of a point is always counted unconverged, and a point whose nodes move
(every clock edge, every regenerating comparator) needs one or two more. The peak memory (50 MB, about 12 kB a
device) is far beyond the 8 MB of shared last-level cache, which is why a deck costs 1.4-1.7 times more when
eight run at once.

**Cuts tried** (the 3 ns piece above; counts do not depend on the machine's load):

| setting (largest step; `.options` beyond `noopiter gminsteps=0 klu`) | iterations | time points | result |
|---|---|---|---|
| 2.5 ps; reltol 2e-3, vntol 10 uV, abstol 0.1 nA (9896193) | 4,808 | 1,209 | reference |
| reltol 5e-3 | 4,706 | 1,209 | -2.1 % |
| vntol 0.1 mV | 4,703 | 1,209 | -2.2 % |
| reltol 1e-2, vntol 0.1 mV, abstol 1 nA | 4,505 | 1,209 | -6.3 %: not taken (below) |
| method gear | 4,905 | 1,213 (2 rejected) | +2 % |
| 3 ps | 4,244 | 1,010 | -11.7 %: not taken (below) |
| 4 ps, the truncation error picking the step | 3,508 | 765 (3 rejected) | -27 % on the piece, but whole decks fail (below) |
| 5 ps or 8 ps | - | - | fail: `singular matrix` at a device's inner node |

*Tolerances (not taken).* reltol 1e-2, vntol 0.1 mV and abstol 1 nA hold the lane: its four decks at tt
(`--trims 21,21,21,22`), each against the same deck of the old tree by bench/lane_compare.py, give slice 0's
held values within 0.174, 0.161, 0.173 and 0.178 mV (rms 0.07-0.09 mV), errors 0 and 0 in all, 140/142/141/141
checked bits in both, INT-to-CKC within 0.01 ps, PH-to-INT 0.07 ps and latency 0.03 ps apart, one checked
decision of 564 one code apart (slice 3, code 4 against 5); eye height 133.254 against 133.205 mV, deck
minimum 147.741 against 147.630 mV, energy 0.173881 pJ a bit in both, pads 2.862 mV in both. At ss (deck 0,
`--trims 46,46,47,47`) held values within 0.071 mV, all 140 codes the same, eye 91.464 against 91.583 mV. The
whole deck 0 at tt, both settings side by side (03:18-03:29, load average 6): 19,674 against 21,001 iterations
(-6.3 %) on the same 5,199 time points, 395.5 against 416.9 CPU-s (-5.1 %). But the eye map's decks share the
lane's `.options` line (the project's tests hold the eye map's deck to the lane's deck 0), and there the same
setting moves a figure. Its four decks at tt (codes 0, 19, 40 and 41, loads 18, 18, 19, the old tree's run
folders with only the `.options` line changed): slice 0's held values within 0.69, 0.79, 1.43 and 1.11 mV of
the old decks over 150 decisions, and at code 40 two decisions one code apart (3 against 4 at held values of
0.85 / 1.50 and 1.06 / 1.83 mV, both sent ones on comparator 4's trip). They were the two lowest ones at code
40, so its map goes from closed (lowest 1-code 3, highest 0-code 3) to open (4, 3): the old tree's one miss
(`# MISS tt code 40`) disappears. The eye map's misses must be equal, so the setting is not taken for either
bench. The edge codes' maps rest on such ties: any change of step, tolerance or method that moves held values
by a fraction of a millivolt can flip them, which leaves the eye map's decks no numerical setting to cut. The
long eye-map deck also drifts more than the lane's (its held values 0.4-1.1 mV apart after its first 4.5 ns
against the lane's 0.18), the clock edges 0.03-0.3 ps apart by its end.

*Largest step 3 ps (not taken).* Decks 0 and 1 at tt: held values within 1.53 and 1.46 mV of the old tree,
errors 0 and 0, three checked decisions one code apart (two on slice 0, held values 0.7 and 0.3 mV apart),
18,567 and 18,600 iterations on 4,335 time points (11.6 % fewer than deck 0's 21,001 at 2.5 ps). Within the
issue's 2 mV of the old tree, but the note "Lane: the transistor lane's CPU cost (design review V1)" found 3
ps 2.38 mV from the 1 ps run, beyond the 2 mV it held the settings to, and 2.5 ps 1.2 mV from it: the old
tree's own error and this one's would add, and the eye map's ties (above) would flip.

*Largest step 4 ps, step by truncation (not taken).* Deck 0 stopped with `Timestep too small` at 5.25 ns (node
iref) and deck 1 printed `singular matrix` at an inner node of a clock buffer's decoder device
(`n.xafe.xs3.xcka.nd5e#t`): both fail. With longer steps the inner nodes of devices whose terminals barely
move keep too little conductance for KLU's pivot.

*Deck length and what precedes the checked span.* Not cut: the 1 ns lead-in (R1), the flight, the 45 spare and
lock bits and the 130 checked bits a lane deck, and the eye map's 132 of slice 0's cycles after the same
lead-in, are the benches' bits and checks. The operating point is 76 iterations (0.4 % of a deck). The four
lane decks are the same up to the victim's first bit (1.04 ns), but a deck cannot start from another's state
without restarting the integration, which moves the held values; it would save at most 6 % and was not tried.

*Devices.* No shared cell holds identical devices in parallel that are not already one device with `m=` or a
grouped `nfin` (the integrator's trim groups, the comparator's trim units, the clock buffer's bank). About 740
of the lane's 2,539 devices never switch with a static code (432 in the eight clock buffers' 54-device
thermometer decoders, 224 in the comparators' CAL inverters, CAL ties and T5 inverters, the integrators' trim
inverters and the bias cell's decoders), but ngspice evaluates a static device as often as any other, and
writing them as sources would change the signed-off cells.

**Fix.** None of the decks' settings: every cut that moved no figure of the lane moved one of the eye map's,
or failed. The decks' logs now end with `rusage all` and both benches print the decks' summed Newton
iterations and time points (`deck_iterations`, `deck_timepoints`, `deck_rejected`), so that the sign-off's
runs can be compared by counts that no load moves.

**What is left.** Both benches stay over architecture section 7's budgets by the margins of the clean-clone
run of commit 9896193, since no deck setting changed: the lane's decks 1,766-2,040 CPU-s a run (29-34
CPU-minutes; 3.13-3.62 CPU-s a bit) against about 11-12.5 (1.2 CPU-s a bit, the 16 less a model of about 2 and
a training of about 1.5), over by about 17-22 CPU-minutes a run and 70-90 a sign-off (four runs); the eye
map's decks 1,775-1,919 CPU-s a corner (30-32 CPU-minutes) against about 11, over by about 19-21 a corner and
57-63 a sign-off (three corners). In this session's old-tree runs, beside the other helpers' work (load
average 6-9): the lane at tt 5.17 CPU-s a bit (four decks, 02:03-02:16), the eye map's four decks at tt
2,274.7 CPU-s (02:55-03:13). Reaching the budgets takes a change of what is simulated, each a design decision
with its own check: (1) the eye map's check at its edge codes, whose maps rest on ties that any numerical
change flips (its miss at tt code 40 is the 2.5 ps step's, above): the tolerances, or decks held to a 1 ps run
rather than to the old tree, are a design decision; (2) fewer devices in the shared cells, e.g. each clock
buffer's 54-device thermometer decoder (17 % of the lane's devices) shared by the slice's two buffers or made
smaller, which changes signed-off cells and their block, trim and lane figures; (3) the eye map's load slices
1-3 as lighter loads than a transistor integrator (at most 17 % of its devices); (4) decks that need fewer
time points (a larger step, kept within 2 mV of the 1 ps run, needs the inner-node conductance that the 4 ps
attempt lacked). The concurrency cost (1.4-1.7 times alone) is memory: 50 MB a lane deck against 8 MB of
shared cache.

Commands (new tree: branch cpu-lane from commit 9896193; old tree: a worktree of 9896193):

```
# the old tree, and the baseline runs (2026-12-22)
git worktree add /work/old-lane 9896193 && ln -s /work/main/.venv /work/old-lane/.venv
(cd /work/old-lane && .venv/bin/python bench/lane.py --corner tt --trims 21,21,21,22 --tag old_)   # 02:03-02:16
(cd /work/old-lane && .venv/bin/python bench/lane.py --corner ss --trims 46,46,47,47 --decks 0 --tag old_)
(cd /work/old-lane && .venv/bin/python bench/eyemap.py --corner tt --jobs 3)                      # 02:49-03:14
# this tree: the tolerances, the 3 ps and 4 ps steps, the same-moment pair, each against the old tree
T="noopiter gminsteps=0 klu reltol=1e-2 vntol=1e-4 abstol=1e-9"
.venv/bin/python bench/lane.py --corner tt --trims 21,21,21,22 --options "$T" --tag r2_
.venv/bin/python bench/lane.py --corner ss --trims 46,46,47,47 --decks 0 --options "$T" --tag new_
.venv/bin/python bench/lane.py --corner tt --trims 21,21,21,22 --decks 0,1 --maxstep-ps 3 --tag m3_   # and 4, m4_
.venv/bin/python bench/lane.py --corner tt --trims 21,21,21,22 --decks 0 --tag base_ \
    --options "noopiter gminsteps=0 klu reltol=2e-3 vntol=1e-5 abstol=1e-10"                 # beside:
.venv/bin/python bench/lane.py --corner tt --trims 21,21,21,22 --decks 0 --options "$T" --tag sbs_
.venv/bin/python bench/lane_compare.py /work/old-lane/build/bench/lane/tt/old_deck0 build/bench/lane/tt/r2_deck0 \
    ...                                                     # the four pairs; ss, m3_ and base_ the same way
# the eye map with the tolerances: each old run folder's eyemap.sp with only its .options line changed (and
# rusage all), run with ngspice -b in a folder of its own, its slice 0 decisions and held values paired
# with the old run's by time, and its map at each code taken from the first 128 decisions after t_first
# with the reference bits of code 19's deck (the bench's rule; the old tree's maps are reproduced exactly)
# the 1 ps reference of code 40: the old folder's eyemap.sp with its tran line's largest step 1e-12 (03:24-03:40)
# the counts change nothing: this tree's decks write the old tree's tables (lane deck 0 at tt, base_ above;
# the eye map at code 19, 03:30-03:44, deck_iterations = 60691, deck_timepoints = 15149):
.venv/bin/python bench/eyemap.py --corner tt --codes 19 --jobs 1
# the 3 ns pieces: deck 0 as bench/lane.py writes it (--trims 21,21,21,22), its tran line cut to 3 ns and
# rusage all in place of wrdata, run with ngspice -b; the same with the receiver replaced by 50 ohm a pad
```

