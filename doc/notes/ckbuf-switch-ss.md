# ckbuf: PMOS switch limiting the starved rise at ss

**Seen.** The split-bank prototype with 24-fin lvt switches, at ss (0.665 V, 100 C) codes 0 / 32 / 63:
rise-fall mismatch 7.3 ps at code 63, the PMOS-starved rise of S1 34 ps against 13.5 ps for its fall, and
S1 starting each fall from 0.59 V instead of the rail (the previous rise had not finished).

**Cause.** The series PMOS switch, not the mirrored starver, set the rising current at ss: with its
source at the starver's drain it has ~0.55 V of gate drive, and 24 lvt fins pass less than the 0.5 mA
that the starver would carry, falling off further as the output rises. The delay then followed the
PMOS corner instead of the mirrored current.

**Fix.** Switches of slvt devices, 36 fins (PMOS) and 28 fins (NMOS). A DC check at ss with the output at
mid-swing and 0.1 V on the starver gives 0.58 mA and 0.62 mA, above the starving current. Now
`python3 bench/blocks/ckbuf.py --corner ss` gives rise-fall 1.34 ps and stage_ps 24.8 ps (all codes);
the ss/ff range ratio is 58.3 / 49.8 = 1.17.
