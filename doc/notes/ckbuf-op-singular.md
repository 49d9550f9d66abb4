# ckbuf and phgen benches: operating point and time-step failures

**Seen.** With one transient per code (`alter` on the code sources), `python3 bench/blocks/ckbuf.py
--corner ff` stopped on `singular matrix: check node n.xck.ndn#di` (the dummy gates' drain) and, with
`.options noopiter rshunt=1e9`, still on `check nodes xck.t2b and vddck#branch` at a later code; `--corner
ss` stopped on `Dynamic gmin stepping failed` (source stepping then recovered). Each of the 64 operating
points was another chance. A single transient with PWL code sources then failed with `Timestep too small;
time = 1.76e-09 ... vt0#branch` at its stop time and, with 64 codes, at 4.02 ns (a clock breakpoint),
with a 0.5 ps maximum step; without a closing `quit` ngspice -b also exited 1 ("no simulations run").

**Cause.** Switched-off trim cells leave capacitor nodes with no DC path, and switches with source and
drain at one voltage give the first Newton step a zero pivot (doc/notes/ctle-op-singular.md). The time
steps: the end and the breakpoints fell on the 0.5 ps step grid, and the last step shrank to 1e-24 s.

**Fix.** Both benches set `.options noopiter rshunt=1e9` (1 Gohm to ground on every node, at most 0.7 nA)
and run one transient that steps the code (one operating point per run), with a 1 ps maximum step and a
stop time 0.25 ps off the grid, and end the control block with `quit`. A 0.47 ps maximum step gave the
same figures within 0.08 ps (tt, 64 codes). All the runs named in the other notes passed this way. The
lane decks hold the same cells and may need the same option.
