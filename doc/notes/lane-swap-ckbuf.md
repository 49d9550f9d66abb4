# Lane: swapping in the transistor ckbuf moved the integration window off the data

**Seen.** With rx_term, rx_bias, ctle and ckbuf as transistors and the rest behavioural,
`python3 bench/lane.py --corner tt --behavioural integ,ladder,sacmp,phgen` stopped with
`deck 2: the PRBS7 checker never locked (R2)`. Slice 0's INT rose 170.5 ps after PH0's rise, modulo the
250 ps period, against 144.0 ps with the behavioural ckbuf: the window had moved about 27 ps later against
the data, with the data-to-clock offset (60 ps) chosen on the behavioural lane.

**Cause.** Not a fault of the cell. The first behavioural ckbuf followed the lane brief's first timing
(15 ps + 0.6 ps x code: 33.4 ps at code 32 in the lane's load) and the first behavioural phgen had ~9.4 ps
gates, while the transistor cells give 60.1 ps at code 32 (35.2 ps at 0, 90.8 ps at 63) and 23.0 ps / 20.1 ps
from A to INT's rise / from B to INT's fall:

```
python3 bench/lane.py --corner tt --clock-path                           # transistor ckbuf + phgen
python3 bench/lane.py --corner tt --clock-path --behavioural ckbuf,phgen # behavioural views
```

The window centre sat ~39 ps later than on the behavioural lane, past the offset range where the lane locks
(the first phase sweep failed at 36-40 ps, the same point; doc/notes/lane-phase.md).

**Fix.** The behavioural ckbuf now has the transistor cell's delay at tt (35.2 ps + 0.671 ps x code +
0.00334 ps x code^2) and the behavioural phgen adds fixed delays of 13.6 ps on A and 10.7 ps on B and a 15 ps
guard, so the two `--clock-path` runs above agree within 0.5 ps on the window edges and CKC's rise at codes
0, 32 and 63 (CKC's fall and CKR stay ~13-15 ps early in the behavioural view; they do not move the window).
The offset was then swept again on the behavioural lane (doc/notes/lane-phase.md), and the lane bench prints
`ph_to_int_ps` (PH0 pin to slice 0's INT rise) so a later change of the clock path shows in every run.

Measured in the same runs: the transistor window (INT high) is 59.6 ps wide at every code, 2.9 ps short
of the UI, with phgen's outputs loaded by INT 2.5 fF, RSTB 2 fF, CKC 6.1 fF, CKR 2.5 fF (wire included).
