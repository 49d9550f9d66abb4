# Lane: with the transistor sacmp the flash thresholds are compressed (codes 0 and 7 dominate)

**Seen.** The lane stays error-free when the transistor sacmp goes in, but the code histogram changes:

| run (tt, all four decks) | code_hist_0..7 |
|---|---|
| `python3 bench/lane.py --corner tt --behavioural sacmp` (every other cell transistor) | 2 146 130 0 2 132 143 9 |
| `python3 bench/lane.py --corner tt --plot` (every cell transistor) | 127 92 59 0 0 74 93 119 |

Reading each comparator's decision of slice 0 against the held difference at CKC's rise (from the vectors
the second run saved, decks 0 and 1): comparator 1 (ideal -180 mV) trips between -161 and -154 mV in deck 0,
and in deck 1 a held -163 mV decided 1 while a held -152 mV decided 0; comparator 7 (ideal +180 mV) trips
between +136 and +176 mV in deck 0 and near +146 mV in deck 1; comparators 2 and 6 show the same 10-20 mV
disagreement about +-(90..115) mV. So the outer thresholds sit up to ~35 mV inside their ideal places and
are not a function of the held value alone. Comparator 4 (the bit) is right: errors 0, eye 124 mV.

In the same run CKC (slice 0) rises in 35.5 ps and falls in 51.6 ps (10-90 %), and the held pair moves by
+16 mV / +29 mV (OUTP / OUTN) while CKC rises (the comparators' kick on the integrator, which is
high-impedance in hold). One transistor sacmp's CK pin takes 1.1 fC for a 0.7 V swing (about 1.6 fF;
a ramp on CK with INP/INN at 0.50/0.40 V and REFP/REFN at 0.42/0.48 V); phgen sizes its CKC driver for
7 x 0.8 fF + 0.5 fF (~20 ps), so seven comparators load it about twice as much.

**Cause (not settled).** Three candidates that the cells' own benches do not exercise together: CKC's
slow edge in the slice (phgen's load assumption against sacmp's CK pin), the comparators' kick on the held
nodes (the sacmp bench drives its inputs from ideal sources; here they are the integrator's capacitive
outputs), and the large-signal gain of the reference pair at +-90 mV per side. A check with the
behavioural phgen (fast CKC edges) under the transistor lane,
`python3 bench/lane.py --corner tt --behavioural phgen --decks 0 --maxstep-ps 2 --tag xB_`, was stopped
unfinished after 35 CPU-minutes (the ideal-edged behavioural outputs slow the transistor deck), and
`--behavioural integ,phgen` with the transistor sacmp aborted at t = 3 fs (`Timestep too small`,
node vlo#branch), so it is not settled which dominates.

**Fix.** Not mine to make (phgen and sacmp belong to their helpers): the lane stays error-free, so nothing
blocks; the code histogram is the figure to watch (R9), and the phgen/sacmp load contract (CK pin
capacitance) wants one number both cells agree on.
