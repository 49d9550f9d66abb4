# Logic: the eye scan centred every slice on the next bit's eye

**Seen.** `python3 bench/logic.py --standin` runs case train_tt with offsets of seed 1; run by hand with other
offset seeds (`build/logic/obj/tb_logic +case=train_tt +table=build/logic/slice_standin.tsv +offseed=9`),
the training reached READY with every recovered bit right, but the centres were 59, 58, 59, 60 against the
table's 31, 30, 31, 32, h1 0.48 LSB, and the bits came one UI late: each slice decided the next slice's
bit. With the far end starting 300-600 ns later the centres went to 3-5 and the bits one UI early.

**Cause.** The coarse sweep stopped at the first coarse code where the PRBS7 checker locked. A lock only
shows that the four slices together give some PRBS7: near the ends of the trim span a slice's window
leans into the next (or last) UI, and where that bit's cursor (h_m1, or h_1) outweighs the rest the slice
decides the neighbour's bit cleanly; a self-synchronising checker locks to the stream shifted by one UI as
readily as to the right one. Locked there, the free-running reference is one UI off, the slice's own eye
looks closed against it, and the scan centres on the neighbour's edge of the span (open only a few codes,
cut by the end of the span). Which code locked first depended on when the far end started sending. The
stand-in pulse shows neighbour eyes inside the span (codes 0-9 and 56-63 around a centre of 31); the
model's pulse at a corner whose centre sits near one end of the span can do the same.

**Fix (rtl/eye_scan.sv, rtl/prbs7_chk.sv).** After the first lock (which shows the far end sends), a
scoring pass visits coarse codes 0, 8, .. 56, restarts the checker at each (a new `restart` input, not
counted as a relock) and records whether it locks within 64 words; the trims go to the middle of the
longest run of locking codes (the own eye spans several coarse codes, a neighbour's edge at most one or
two), the checker is restarted there, and the per-slice sweep starts once it locks. New bench case
p2_start: the far end starts 0-1050 ns after DATA_OK in eight trainings; every one ends on the own eye
(centres within 4 codes of the table's, latency 0). With the scoring pass removed (mutant copy in
build/logic/mut/) the same case fails 20 checks (centres 59 or 4, latency +1 or -1 UI).
