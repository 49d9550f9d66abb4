# ckbuf: rise-fall offset from unequal half loads

**Seen.** With the two halves built alike, a scratch decomposition of the edge delays at tt showed a
rise-fall difference of 3.1 ps at code 0 and 2.5 ps at code 63 (limit 1 ps). Most of it came from the
first half's output inverter: 12.9 ps falling against 15.2 ps rising into S2's switch gates, while the
second half's inverter drove only phgen's input.

**Cause.** Every CKO edge passes one rising and one falling transition of each half, so the halves'
own rise/fall asymmetries cancel only if both halves see the same load. o1 carries S2's 64 switch fins;
CKO carried ~1 fF.

**Fix.** CKO carries dummy gates equal to S2's switches (slvt, 28 + 36 fins, drains apart so no current
flows through them), and the restoring inverters are 8 fins each side. A 0.8 ps offset was left at tt
(fall slower at every code); NO2n, the second half's output NMOS, has 9 fins instead of 8.
`python3 bench/blocks/ckbuf.py --corner tt` now gives rise_fall_ps = 0.45 over all 64 codes (ss 1.34,
ff 0.57).
