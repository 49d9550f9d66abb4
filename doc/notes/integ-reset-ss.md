# integ: 4.7 % residue at ss

**Seen.** `python3 bench/blocks/integ.py --corner ss` with 12-fin precharge and equaliser PMOS:
`residue_pct = 4.746` (tt 0.5 %). A zero-input cycle after +250 mV still started at +6 mV.

**Cause.** At ss (0.665 V, 100 C) the precharge brought the CM only to ~0.61 V and the equaliser, whose
gate drive is the output level (0.35-0.6 V), let the held difference decay with ~20 ps in a ~50 ps reset
(scratch `build/integ_tune/t9.py`).

**Fix.** Precharge and equaliser at 20 fins each: `residue_pct = 0.305` at ss, 0.013 at tt; the RSTB load
rose from 1.9 to 3.3 fF at tt (`rstb_load_ff`).
