# The short benches' CPU

**Seen.** In the clean-clone run of commit 9896193 (issue 23's table) the short benches cost, a run, with
the sign-off's benches sharing the 8 cores: trim 192-228 CPU-s, flash 183-217, ladder 122-140, logic 293,
and the lane's training (bench/train.py) 92-96, against architecture section 7's 180, 120, 90 and 240 CPU-s
and "as low as it goes". The machine was loaded while these runs were made (other runs beside them, load 5-8
on the 8 cores for most of them), so every CPU figure below names its run and its load; the figures of each
bench were compared printed digit for printed digit, old (commit 9896193's tree) against new.

**Cause.** Where the CPU goes, bench by bench:

| bench | where its CPU goes (one run at tt) |
|---|---|
| trim | the sweep deck, 151 of 173.5 CPU-s (the slice deck 22.4): 956 equations, 16 872 time points over 33.7 ns, none rejected, every step but the first few at the 2 ps largest step; 59 932 Newton iterations (3.55 a point); `Matrix load time` (the OSDI devices) 202.6 of 221.4 s, factor 7.8, solve 2.5, truncation 4.4 (`rusage all`, the deck by hand, load 5-7) |
| flash | one deck of the whole slice (302.5 CPU-s at load 6-7): 1 609 equations, 10 142 time points over 16.5 ns, none rejected (the 2 ps largest step would take 8 240; the PULSE clocks' edges and the search's PWL corners are breakpoints that restart the step), 36 633 iterations (3.6 a point); `Matrix load time` 191.8 of 211.7 s, factor 10.5, solve 2.9, truncation 4.2 (the deck by hand, load 6-7) |
| ladder | four decks (one an LS code), each 3 328 equations, 883 time points (1 rejected) over 420 ns, the 0.5 ns largest step setting nearly every step, 2 138 iterations; `Matrix load time` 20.8 of 23.5 s, the operating point about 3 s (LS 11 by hand, load 1-3) |
| logic | lint 0.9 CPU-s; Yosys twice, 49 (synth, the cell count) and 57 (synth -flatten for the netlist cases) CPU-s; the Verilator build 135 (verilating 4, g++ at -Os 131, of which one 3.7 MB file with a 40 844-line coroutine, the testbench's cases inlined into its one initial block); the 18 Verilator cases 58; the Icarus reset test 134 (six runs of 21-25 s each); load 6-8 |
| training | the Verilator build of the whole testbench, 131 of 133 CPU-s; the case itself 2 |

**Fix.** Cuts that leave every figure as it was:

1. *Logic: one synthesis.* read_slang gives synth a design without hierarchy (one module, rx_logic), so
   `synth -top rx_logic` and `synth -top rx_logic -flatten` write the same netlist: their JSON files are
   equal byte for byte (24 890 cells, 4 486 flip-flops). The bench's second synthesis is gone: one run
   prints the cell count and writes the flattened netlist for cases ckr_cone and chk_tree (about 50 CPU-s).
2. *Logic and training: the Verilator build's C++ at -O1, in one translation unit* (bench/logic.py
   OPT_MAKEFLAGS: OPT_FAST and OPT_GLOBAL -O1, VM_PARALLEL_BUILDS=0) in place of Verilator's -Os in a dozen
   files, each with two precompiled headers. The whole testbench's make cost 96.6 CPU-s at -O1 in separate
   files against 131 at -Os (by hand, load 7-8), and 62.7 at -O1 in one unit (load 4); its 18 cases 49 CPU-s
   against 58 (the same moment, in turn): every case log equal byte for byte but Verilator's own speed
   lines, the training trace equal. At -O0 the build cost 58 CPU-s but case train_tt ran 19.6 s against 2.2:
   not taken. The eye map's replay (bench/eyescan.py) builds with the same function and flags: its self-test
   printed the same figures (its cpu_s 16.6 against 31.0, one run each, load 3-5).
3. *Training: the testbench with case train_tt alone.* bench/train.py builds tb_logic with
   `+define+TB_TRAIN_ONLY`, which leaves the other cases out of the case statement, so their tasks are not
   inlined into the case coroutine: the largest C++ file 0.96 MB against 3.7, about half the C++ in all
   (make 62 CPU-s in separate files at -O1, 33.9 in one unit, by hand). Any other case in that build is
   unknown and fails.
4. *Ladder: 250 ns of the run after CAL falls, in place of 300* (made, then reverted). The time points up
   to the run's end do not depend on where it ends, so every figure was the same (rows below); but settle()
   demands that the settling end in the window's first four fifths or it fails the bench, and 250 ns left
   it 200 ns against 186.2 ns at ss, the slowest corner, 193.2 ns at the slowest crossed corner (note
   "Crossed corners: each leaf block's bench at the crossings of the specification's ranges") and the
   row's 512 ns: a bench that fails at 201 ns on a design within its row, for 11 % of its CPU. The bench
   keeps its 300 ns.

Old against new (each figure as printed):

| bench | compared | figures | CPU-s old -> new | run |
|---|---|---|---|---|
| training | bench/train.py on bench/logic/slice_tt.tsv | trims 21,21,21,22, centres 21,21,21,22, 23 checks, none failed: equal; case log equal but its path | 102.8 -> 38.8 (0.383), wall 66.9 -> 31.3 s (with cuts 2 and 3 in separate files: 129.3 -> 60.8, 0.485, 02:28-02:33, load 4.5-7.6) | three paired whole-process runs, 2026-12-22 03:31-03:35, load 4.5-5.2 |
| logic | python3 bench/logic.py | every figure, checks = 252, failures = 0, reset_unknown = 0, reset_edge_checks = 37 320: equal | 228.4 -> 172.9 (0.757), wall 158.6 -> 111.5 s | two paired whole-process runs, 03:38-03:47, load 2.7-4.9; with cut 2 in separate files 203.1 -> 159.1 (0.783, 03:18-03:27), and 487.3 -> 340.2 (the bench's cpu_s, one run each, 02:02 and 02:24, load 5-8) |
| ladder, tt | python3 bench/blocks/ladder.py --cal-only --corner tt | all 42 figures equal | 177.8 -> 162.9 (0.886), wall 91.8 -> 88.6 s | three paired whole-process runs, 02:44-02:53, load 6-8 |
| ladder, ss | the same at ss | all 42 figures equal (cal_settle_ns 186.20) | 191.5 -> 180.1 (the bench's cpu_s, one run each in turn) | 02:40-02:44, load 8 |

The planted faults: prbs7_seed_zero applied to a copy of this tree, the logic bench printed failures = 4
(r2_stuck: the checker locked on the all-zero and the all-one stream, no time-out in EYE_SCAN), checks =
252 (02:33-02:38, and again on the final tree 03:49-03:52; the old tree's count was not rerun). ckbuf_swap_th1_t2 and the trim bench are
unchanged (both patches still apply to this tree).

**Not taken.**

- *Each case of tb_logic in its own process* (an initial block a case, started by the main one), so that
  g++ compiles one coroutine a case in place of one of all of them: every case log equal, but the build
  and the cases together cost the same (148.2 against 152.4 CPU-s, ratio 1.04 paired pair by pair, three
  paired runs, 02:57-03:06, load 6-8): the testbench keeps its one case statement.
- *Non-inlined tasks* (`/*verilator no_inline_task*/` on the APB tasks and the cases): Verilator 5.046
  refuses a non-inlined task that reads a module variable (IMPURE), which all of them do.
- *Ladder: slices 1-3 as one instance with m=3*: the CAL window did not come to rest (VCMH still moving
  1.1 mV in its last fifth), so the multiplier does not stand for three copies here; not pursued.
- *Flash with KLU* (`.options noopiter klu`): the same 10 142 time points and, at tt and ss, every figure
  equal (the deck by hand at tt beside the old one: 199.4 against 211.7 s of analysis, factor and solve
  9.1 against 13.4 s; at ss 185.3 against 197.5 CPU-s side by side); at ff 179.7 against 200.4 CPU-s, but
  threshold_err_j6_mv read 35.28 against 35.27 (03:14-03:18, load 5-6): a figure moved, not taken.
- *Trim, flash and the ladder's CAL window*: nothing else leaves the figures as printed. The trim bench
  prints delays to 4 significant digits (0.1 fs in a step of 0.47 ps) and the flash bench trips to 10 uV:
  any change of step, tolerance, lead-in or source moves them (note "Trim bench: the whole slice over the
  64 codes cost 16 CPU-minutes a corner" has the settings' own comparison at 0.05 ps); the deck of each is
  as short as its last read edge. The ladder's CAL window (100 ns) and lead-in (20 ns) set the residual and
  the operating point in use that the figures read.

**What is left.** Against architecture section 7's budgets (a run with the sign-off's benches sharing the
cores; the CI figures are the clean-clone run of commit 9896193, the others this note's runs):

| bench | budget (CPU-s) | before: CI run / by hand | after, by hand | left |
|---|---|---|---|---|
| training | as low as it goes | 92-96 / 102.8 (load 5) | 38.8 (0.383) | a lane run's training about 35-37 CPU-s by the ratio; what is left is the one unit of rx_logic and the testbench (about 18 CPU-s by hand), Verilator's runtime library, compiled in every build (about 16), and the case (1-2) |
| logic | 240 | 293 / 228.4 (load 3-5) | 172.9 (0.757) | about 222 in CI by the ratio: within, but not at two thirds (160); what is left is the Icarus reset test (six runs of the same 6 us, 134 of 487 CPU-s in the loaded run), the one synthesis and the Verilator build and cases |
| ladder | 90 | 122-140 / 177.8 (load 6-8) | unchanged (the 250 ns run, 162.9 (0.886), not kept) | over by 32-50 CPU-s in CI; the four decks' 28 comparators and rx_bias are the bench (V4, P4), and the CAL window and lead-in set the figures |
| trim | 180 | 192-228 / 173.5 (load 3-5) | unchanged | over by up to 48 CPU-s with the cores shared, within alone but not at two thirds (120); 92 % of the sweep is the devices' evaluation at 16 872 time points, every step the largest step, and the printed delays (0.1 fs) move with any change of step, tolerance, lead-in or code timing |
| flash | 120 | 183-217 / 302.5 (load 6-7), 197.5 at ss and 200.4 at ff (load 5-6) | unchanged | over by 63-97 CPU-s in CI; one deck of the whole slice, 91 % the devices' evaluation, its trips printed to 10 uV, which even the solver's rounding moved (KLU above) |

What is left over budget needs a change of a deck that moves its figures (the trim sweep's one period a
code, the flash's clocks and search values as breakpoint-free sources, looser tolerances): each a design
change with its own comparison and note, not taken here.

    python3 bench/train.py --workdir DIR          # a fresh DIR each run: trims 21 21 21 22
    python3 bench/logic.py                        # checks = 252, failures = 0
    python3 bench/blocks/ladder.py --cal-only --corner tt      # and --corner ss
    python3 bench/flash.py --corner ff            # KLU tried by hand in its deck
    python3 bench/eyescan.py --selftest           # its build is bench/logic.py's: output equal
    /usr/bin/time -v python3 bench/NAME.py ...    # whole-process CPU, old tree and new in turn
    patch -p1 < bench/faults/prbs7_seed_zero.patch && python3 bench/logic.py   # in a copy: failures = 4
    ngspice -b DECK.sp with `rusage all` before its wrdata line               # the counts above
