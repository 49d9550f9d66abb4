# Offset: the logic's trim search ran sacmp's code the wrong way

**Seen.** The offset bench runs the search as the logic's offset calibration does. With the logic as it
stood in run CI-daec494's tree (a step sets its trial bit; a high decision clears it), every one of the
200 comparators ended at OS code 0 (98 seeds) or 63 (102 seeds), and 172 trimmed trips fell outside
+-64 mV of their thresholds (`python3 bench/offset.py --corner tt --decks 16`, 2026-12-20, the bench's
first settings with 5 ps steps; the bench stops with "trips at the edge of their window" and writes the
table).

**Cause.** The logic took raising OSkj (and IOSk) to raise the comparator's input, so a high decision at
the trial code meant "too far". sacmp does the opposite: T4..T0 put units on node B (the INN side) and a
higher code moves the trip point up, i.e. lowers the comparator's input. A comparator with a negative
offset (decision high at zero input) cleared bit 5, dropped to code 16, was still high, and ran to code 0;
one with a positive offset ran to 63. The integrator's IOS (by its header) has sacmp's direction too.

**Fix.** The logic turned: offset_cal now keeps a trial bit when the majority reads high and clears it
otherwise, for IOS and OS (logic change "offset_cal keeps a trial bit when the majority reads high, as the
cells trim"), and the bench's rule follows it (a low decision clears the bit). The other way, a sacmp with
T4..T0's units on node A and T5's on node B, was tried as a draft with the old rule: the search converged
to the same spread of figures, so the cells stay as they are. The search now converges at every corner
(codes 9-48 over tt, ss, ff and ss at wl 2, none at 0 or 63; note "offset after trim").

The logic bench with the turned rule and slice model: 203 checks, 0 failures (`python3 bench/logic.py`,
2026-12-20, commit 53872cb).
