# Model: stand-in clock loads put the window 6 ps late and the read 8 ps early

**Seen.** The same clock path (PH0 and PH1 behind 100 ohm, two ckbufs on code 32, phgen) at tt, PH0's
source mid-rise to INT's rise and INT's fall to CKC's rise:

| phgen's loads | INT rise (ps) | INT fall to CKC rise (ps) | integrator gain (aperture) |
|---|---|---|---|
| bench/lane.py clock_path's stand-ins (INT 2.5 fF, RSTB 2 fF, CKC 6.1 fF, CKR 2.5 fF) | 84.3 | 32.0 | - |
| a real integ on INT and RSTB, seven comparators as 7 x 1.0 fF a side and 5.6 fF on CKC | 78.4 | 30.9 | 0.764 |
| a real integ and the slice's real flash (ladder, seven sacmp on CKC) | 78.4 | 38.9 | 0.798 |

The lane (run CI-549ca3e, tt) measured PH0 pin to INT rise 77.5 ps and INT fall to CKC rise 38.8 ps; the
last row gives 77.45 ps and 38.86 ps.

**Cause.** The integrator's tail switches load INT less than 2.5 fF; seven sacmp CK pins load CKC more
than 5.6 fF. The read moment matters: the integrator keeps integrating for ~30 ps after INT's fall (the
aperture's tail); the run with capacitors for the comparators read 8 ps earlier and found 4 % less gain.

**Fix.** The model's aperture run carries the slice's real integrator, ladder and seven comparators, so
its window edges and its read (CKC's rise, where the lane reads the held pair) are the lane's. The
cheaper code sweep keeps the stand-ins and gives only each code's delay against code 32. bench/lane.py's
`--clock-path` figures carry the same stand-ins: its absolute delays read ~6 ps late for INT's rise.

    python3 bench/model.py --corner tt     # aperture run in build/model/tt/aperture
