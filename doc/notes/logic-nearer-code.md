# logic: the nearer code

**Why.** A search that keeps each bit by a majority sees only a sign and ends on the largest code whose count
of 16 decisions still reads 9 or more high, so it keeps up to a whole local step of the trim (design review
Q2). Architecture, section 3 ("The nearer code"): offset_cal ends with one more step that keeps, of the
search's code c and c + 1, the one whose count of 16 decisions lies nearer 8.

**What was built** (rtl/offset_cal.sv, commits a84d886 and abafd30, branch nearer-code).

- No measurement is added. In an MSB-first search c is the trial code of the last step whose bit was kept
  and c + 1 that of the last step whose bit was cleared, so both counts were taken during the search. Each
  comparator keeps the decisions low at its last kept step (`lo_q`, 0..7, 3 bits) and the decisions high at
  its last cleared step (`hi_q`, 0..8, 4 bits). With n0 >= 9 at c and n1 <= 8 at c + 1,
  |n1 - 8| < |n0 - 8| is n1 > 16 - n0: c + 1 is taken when its highs outnumber c's lows. Seven bits are the
  least the rule needs: the last step may be either kind, so every pair of a kept count (8 values) and a
  cleared count (9 values) can be the one compared, and each decides differently somewhere (72 cases).
- The choice is made one clk_w cycle after the last step (state NEAR, the enum's fourth value), from the
  two registers alone, so neither operand is multiplexed with the live count; the step c -> c + 1 toggles
  the bits of the carry. `done` comes one cycle later than before (OFFSET_CAL 116.4 -> 116.6 PCLK cycles
  in case train_tt).
- The two registers have no reset: they are loaded in IDLE and written only in the OS search, like the
  counts (rtl/README.md, "Clocks and resets"). The 196 flops are plain flops (no new reset flop at ASAP7).
- The OS width is a localparam in the parameter list (`OSW`, 6), so the ports' widths follow it and stay
  as they are today (168 bits); with OSW = 7 or 8 the module alone lints clean (`verilator --lint-only
  -Wall`, but the file name) and synthesises (4,735 and 4,910 generic cells). rx_logic, rx_regs and the
  port tables still carry 6 bits.
- IOSk's search is unchanged: the OS searches come after it, with its code applied, so each comparator's
  OS code takes up what IOS leaves, and the residue is the OS search's.

**The tie and the end codes.**

- *Tie* (n0 + n1 = 16, equal distances): c is kept. By the counts the trip lies midway and both codes leave
  the same expected residue; c is the search's own answer and needs no change, and the compare is a plain
  "greater than".
- *c = 63*: there is no c + 1; 63 stays. `hi_q` is loaded with 0 (as if code 64 had read none high), which no
  count of lows can be below, so the carry out of 63 never happens.
- *c = 0*: every bit was cleared, and 0 is never a trial code, so there is no count at c. Code 1 is taken only
  when it read exactly 8 high: nearer 8 than any count that would have kept a bit at code 0 (9 or more), so
  it is the nearer by the rule's own measure whatever code 0 would have read. Otherwise 0 stays, as the
  search had it. `lo_q` is loaded with 7 (as if code 0 had read 9 high). A seed that ends at 0 has its trip at
  or below the range's first step, which the range row keeps away and the offset bench prints (design
  review Q3); there the rule gives up at most the one step it gave up before.

**Cases** (bench/logic/tb_logic.sv; bench/logic/README.md has the model and the checks). The comparators get
OS steps of 0.5 to 2 nominal steps (uniform, seeded) and their own noise, no noise on the held value.

- `q2_nearer`: a seeded Gaussian of 1.8-2.3 mV rms a comparator, four calibrations with fresh offsets
  (112 comparators). Every final code equals the rule applied to the counts recounted from the model's own
  decisions, and both counts were found among the search's trial codes. In the run below: c + 1 taken 66
  times, c kept 46, 7 ties, no end code; the chosen code the truly nearer one (by the model's trips) in 101
  of 112; mean residue 2.63 -> 1.24 mV (1.15 if the truly nearer were always taken), worst 6.35 -> 5.62 mV.
  One comparator kept c at 5.62 mV with a 6.45 mV step: it read 16 high at c and 0 at c + 1 (-0.84 mV,
  sigma 1.96 mV: 16 lows have a probability of 0.15 %), so the vote itself misjudged. The check allows half the local step and
  two sigma: at the largest step and least noise of the model a code further out is kept with a probability
  below 2e-6 (binomial counts of 16 at both codes, reckoned by hand; at one sigma up to 0.03).
- `q2_tie`: the noise as 16 fixed quantiles of 2 mV, one a decision in turn, so each count is a function of
  the input. Pass 0: each trip placed midway between c and c + 1 (28 codes over 1..62, the carries 7/8,
  15/16, 31/32, 47/48 included): every search ends on c with counts 15/1 to 11/5 and keeps c. Pass 1: 63 kept
  above the range; c = 0 with 8, 6 and 0 highs at code 1 gives 1, 0, 0; trips 0.3 of the step from c + 1
  take c + 1, 0.3 from c keep c.
- `r10_vote` also checks every final code against the rule; its worst residue after calibration (equal steps,
  the table's held noise as the dither) went 4.06 -> 2.06 mV.

**Size** (generic cells, Yosys `read_slang rtl/*.sv --top M; synth -flatten -top M; stat`, 22 December 2026;
rx_logic as the logic bench's synthesis prints it, `synth_cells`).

| | main (commit aa519ac) | nearer code (commit abafd30) |
|---|---|---|
| offset_cal | 3,346 (359 flops) | 4,583 (555 flops) |
| rx_logic (`synth_cells`) | 20,184 | 21,351 |
| ASAP7, the flow's synthesis alone: cells | 29,313 | 30,405 |
| area of cells (um2) | 3,823.8 | 3,956.5 |
| DFFASRHQNx1 / DFFHQNx1 / DFFLQNx1 | 1,305 / 2,524 / 554 | 1,305 / 2,720 / 554 |
| BUFx2 / XNOR2x2 | 2,296 / 1,347 | 2,401 / 1,377 |

The ASAP7 runs: `BADSINC_FLOW_DIR=build/asap7_T NUM_CORES=1 tclsh flow/flow.tcl synth`, on a scratch copy
of commit aa519ac (`git archive`) and on the worktree at commit abafd30 (RTL as committed), one after the
other, 22:19-22:22 UTC (79.7 and 84.6 CPU-s). The forms tried for offset_cal alone before this one: the
choice in the last step's own cycle, the live count multiplexed into an adder, 4,940; a cycle later with an
adder on the registers and `os + up`, 4,821; the compare of highs against lows and the carry's bits toggled,
4,576, written with a variable local to the clocked block, which the synthesis's front end warned of
(asynchronous load value missing), so the carry moved into the combinational block (4,583). Not built: one
more step that measures the other code (4 bits a comparator, 84 flops fewer, but a count not taken by the
search, which the issue asks to avoid, and the same carry and compare).

**Seen: the testbench's build cost 93 CPU-s, against 36 on main.** Cause: Verilator unrolls a loop over
constant bounds, and the new bookkeeping (inside the vote judge's unrolled loop over the 28 comparators,
with a loop over 64 codes) and the cases' loops over comparators and codes were unrolled and inlined into the
cases' coroutine: its C++ file 16.3 MB against 3.7. Fix (commit abafd30): those loops run over `nq` and
`ncode`, variables set at the start of the run, and the per-comparator step is one function (`near_step`):
38.3 CPU-s, every figure of the three cases the same. Command: `logic.build` by hand on each tree, one
after the other (22:08-22:15 UTC).

**Runs.**

- Before, `.venv/bin/python bench/logic.py --jobs 1` on a scratch copy of commit aa519ac (21:45-21:47 UTC):
  failures 0, checks 252, reset_unknown 0 (37,320 edge checks), synth_cells 20,184, cpu_s 128.2.
- After, the same command at commit abafd30 (22:16-22:18 UTC): failures 0, checks 272 (cases q2_nearer and
  q2_tie with 10 and 7 checks, r10_vote one more), reset_unknown 0 (37,320), synth_cells 21,351, cpu_s 140.3;
  every other figure as before but level_lsb 2.4844 -> 2.2812 (the DFE's data level after another set of
  OS codes), train_ocal_pclk 116.4 -> 116.6 and train_eye_pclk 1315.6 -> 1315.4. `verilator --lint-only
  -Wall` over rtl/ clean, no latch.
- `.venv/bin/python bench/logic_reset.py --jobs 1` at commit abafd30 (22:18 UTC): reset_unknown 0, 37,320
  checks, 43.2 CPU-s.
- The final tree (commit 315baba, the same command, 22:26-22:28 and 22:30-22:31 UTC): every figure as at
  abafd30, cpu_s 106.5 and 96.1. The CPU side by side with main (its scratch copy run just before, 22:28-22:29,
  load 6-7): 88.6 against 96.1 CPU-s; the bench's budget is 4 CPU-minutes (architecture, section 7).

**Not done here.** The flow's layout and timing with the 196 flops (its CPU follows the nets: about 4 %
more cells after synthesis); the offset bench's nearer trip, which architecture section 3 gives to that bench;
the planted faults were not rerun (each patch still applies to this tree).
