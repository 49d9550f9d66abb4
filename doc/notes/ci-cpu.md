# CI: where the CPU goes

**Seen.** Four clean-clone runs of the same benches (commits ba0c749, fa1d85c and 9896193) took 391-667
CPU-minutes and 53-92 minutes on 8 cores against the architecture's 330 CPU-minutes and 45 minutes (section
7; design review P14). The run of commit 9896193 with an empty HOME (run CI-9896193 below: 92.3 minutes, 667
CPU-minutes, every figure equal to run CI-fa1d85c's) spent, a run, each bench's printed CPU:

| bench | runs in CI | CPU-s a run, CI-9896193 | budget a run (section 7) |
|---|---|---|---|
| flow | 1 | 12,587 | 4,500 (the issue "The sign-off's CPU, part 2") |
| lane | 4 | 2,274-2,585: decks 1,766-2,040, model 412-449, training 92-96 | 960 |
| eyemap | 3 | 2,195-2,352 (decks 1,775-1,919) | 840 |
| offset | 6 + 3 (fault) | 455-487 | 420 |
| model | 3 + 3 (fault) | 453-502 | 300 |
| trim | 5 + 3 (fault) | 192-228 | 180 |
| flash | 3 | 183-217 | 120 |
| ladder | 3 | 122-140 | 90 |
| logic | 1 + 1 (fault) | 293 | 240 |

**Cause.** Nine tenths of every transistor bench's CPU is the kit's OSDI BSIM-CMG devices' evaluation:
ngspice evaluates every device at every Newton iteration (about 7 us a device alone on this machine, 1.4-1.7
times that with eight decks running, whose 12 kB a device overflow the shared cache), and a circuit with
clock edges in flight takes about 3.9 iterations a time point whatever the tolerances (a linear or a quiet
circuit takes 2). So a bench's CPU is close to time points x iterations a point x devices, and only fewer
time points (breakpoints, steps, simulated time) or fewer devices cut it; the steps already sit at the
largest that keeps the figures (notes "Lane and eye map: where the decks' CPU goes", "The short benches'
CPU", "Model: the build's CPU and its own offset and noise runs").

**Fix, attempt 2 (issue 23).** Each cut was run old (commit 9896193) against new at one corner, same seeds
and bits, and taken only with every figure equal or within the issue's tolerances:

| cut | figures old against new | CPU old -> new (hand runs, 2026-12-22, the machine shared) |
|---|---|---|
| the statistical eye's PDF by contiguous slices, the error rate summed where a PDF is not 0 (model) | PDFs bit for bit, error rates within 5e-16, every figure of bench model equal (tt) | `figures()` 99 -> 37 CPU-s |
| KLU in the model's aperture run and code sweep, operating point by source stepping | held values within 0.56 uV; eye width, centre codes, slice table (cursors within 0.001 mV) and the logic's trained codes equal at tt; centre codes and open runs equal at ss wl 2 | ngspice 387.2 -> 365.5 CPU-s at ss wl 2, side by side (0.94) |
| the sacmp noise pass's sources without breakpoints (a change of the measurement) | another draw of the same estimate: 1.859 / 2.274 / 1.781 mV at tt / ss / ff against 1.745 / 2.054 / 1.820; eye width 0.312 / 0 / 0 UI equal | the pass 209.8-395 -> 61.8 CPU-s; 30,761 -> 6,558 time points |
| the training's testbench with case train_tt alone, Verilator's C++ at -O1 in one unit | trims 21 21 21 22, centres, 23 checks equal | 102.8 -> 38.8 CPU-s (0.383, three paired whole-process runs) |
| the logic bench: one synthesis for the cell count and the netlist cases, the same build options | every figure, 252 checks, 0 failures, reset_unknown 0, every case log byte for byte | 228.4 -> 172.9 CPU-s (0.757, two paired whole-process runs) |
| the lane's and the eye map's decks print their Newton iterations and time points | the decks' data byte for byte | counts that no machine load moves, for the next cuts |

Added: bench model's own block runs for comparator 4's offset after trim (26 seeds at position 4) and the
comparator's noise at the corner (issue 23 item 3; design review P13), about 90 and 60-100 CPU-s a run.

Tried and not taken (each in its note): tolerances reltol 1e-2, vntol 0.1 mV, abstol 1 nA on the lane's
and eye map's decks (-6.3 % iterations; the lane within 0.18 mV, but two tied decisions of the eye map at tt
code 40 flip its miss), a 3 ps step (1.5 mV), 4 ps and longer (fail); the model's aperture at 2 ps with
B-source clocks (0.48 of its iterations, but the logic's trained codes at tt move, 21 21 21 22 -> 21 20 21
21) and with 55 cycles (a centre code at ss wl 2 moves); flash with KLU (a trip at ff moves 10 uV); the
ladder's run after CAL 250 ns (its settling check would stop at 200 ns); the offset bench with KLU (0.967).

**What is left.** RESULT
