# integ: gain moves +-12 % with the input CM (open)

**Seen.** `python3 bench/blocks/integ.py`: `gain_vicm047 = 0.9118`, `gain_g10 = 0.8371`,
`gain_vicm053 = 0.7078` (G = 10, +-250 mV, input CM 0.47 / 0.50 / 0.53 V); the held CM stays at
0.467 / 0.462 / 0.450 V.

**Tried (scratch `build/integ_tune/tc.sh`).** A 24-fin pair (+-13 %), a stacked tail source (+-10 %, and the
loop ran out of range), and an ideal gate-switched tail with no series switch (+-14 %). So the tail's
headroom is not the main cause. Likely cause, not confirmed: the pair's own drain-source headroom, with its
sources at ~0.17 V and the low output ending near 0.35 V.

**Status.** Open; within the lane the CTLE sets one CM per corner, and the G code can take up the spread.
