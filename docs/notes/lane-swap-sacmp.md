# Lane: with the transistor sacmp the flash thresholds are compressed (codes 0 and 7 dominate)

**Seen.** The lane stays error-free when the transistor sacmp goes in, but the code histogram changes:

| run (tt, all four decks) | code_hist_0..7 |
|---|---|
| `python3 bench/lane.py --corner tt --behavioural sacmp` (every other cell transistor) | 2 146 130 0 2 132 143 9 |
| `python3 bench/lane.py --corner tt --plot` (every cell transistor) | 127 92 59 0 0 74 93 119 |

Reading each comparator's decision of slice 0 against the held difference at CKC's rise (from the vectors
the second run saved, decks 0 and 1), comparators 1 and 7 trip near -(135..160) mV and +(135..176) mV instead
of -/+180 mV, comparators 2 and 6 near -(92..116) and +(87..111) mV instead of -/+120 mV, and the two decks
disagree by 10-20 mV (a held value above a tripped one can decide 0). Comparator 4 (the bit) is right:
errors 0, eye 124 mV.

In the same run CKC (slice 0) rises in 35.5 ps and falls in 51.6 ps (10-90 %), and the held pair moves by
+16 mV / +29 mV (OUTP / OUTN) while CKC rises (the comparators' kick on the integrator, which is
high-impedance in hold). One transistor sacmp's CK pin takes 1.1 fC for a 0.7 V swing (about 1.6 fF;
a ramp on CK with INP/INN at 0.50/0.40 V and REFP/REFN at 0.42/0.48 V); phgen sizes its CKC driver for
7 x 0.8 fF + 0.5 fF (~20 ps), so seven comparators load it about twice as much.

**Cause (not settled).** Two interface effects that the cells' own benches do not see: CKC's slow edge
in the slice (phgen's load assumption against sacmp's CK pin) and the comparators' kick on the held nodes
(the sacmp bench drives its inputs from ideal sources). Which dominates was being checked with a run of the
transistor lane with the behavioural phgen (fast CKC edges):
`python3 bench/lane.py --corner tt --behavioural phgen --decks 0 --maxstep-ps 2 --tag xB_`.

**Fix.** Not mine to make (phgen and sacmp belong to their helpers): the lane stays error-free, so nothing
blocks; the histogram is the figure to watch (R9).
