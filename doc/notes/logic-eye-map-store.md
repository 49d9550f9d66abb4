# logic: the eye map's store and the EYE register's field order

**Seen.** Counting the logic's cells by module before the flow (Yosys `synth` of each module alone, generic
cells, commit ab91573): rx_logic 29,555, of which eye_scan 12,687 and rx_dfe 5,716. eye_scan kept its map
as 256 entries of eight flops with an asynchronous reset, all cleared again at each start: 2,048 of the
platform's reset flops (which come only at x1) and a clear and write decode in front of each. Reading
the code beside the register map: `map_data` was `{valid, open, lo1, hi0}` and rx_regs puts
`map_data[2:0]` in EYE[2:0], so EYE[2:0] read the highest 0-code where the register map says the lowest
1-code (and [6:4] the other way round). No case reads EYE.

**Cause.** The map's flops carried what the map does not need (a reset on the codes, an `open` bit that
follows from the codes); the field order of `map_data` was written against the other order of the map.

**Fix.** Per slice and trim code a valid bit with reset (the vector cleared at each start, as before) and
the two codes in plain flops written once a scan; `open` is made on the read; an entry not valid reads 0.
`map_data` is `{valid, open, hi0, lo1}`, so EYE is as the register map says. eye_scan 12,687 -> 9,977
generic cells. rx_dfe: a code takes one of eight levels, so the decisions' two comparisons and the LMS
error's sign are made once a word for the eight levels (and the four sign pairs) and each position picks
its own: 5,716 -> 4,234. rx_logic 29,555 -> 25,054 (the same Yosys script on the changed RTL).

**Case.** The logic bench's `train_tt` now reads EYE over APB at each slice's centre after training and
wants it valid and open with EYE[2:0] above EYE[6:4] (`train_eye_map_s0`..`s3`). `python3 bench/logic.py
--cases train_tt` on a scratch copy with eye_scan of commit ab91573: 4 of 22 checks fail (EYE 0x352 at
slice 0, code 24: [2:0] = 2, [6:4] = 5); on the new RTL all 22 pass.
