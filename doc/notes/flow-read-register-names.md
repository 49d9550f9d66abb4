# Flow: the holding registers' read lost its multicycle on the repaired RTL

**Seen.** Second run on the repaired RTL (2026-12-20, `signoff sim signoff/lane.toml flow` on a scratch
copy), CTS step: hold repair found 661 endpoints short, worst -441.6 ps at `word[75]`, inserted 3,380 hold
buffers (+5.3 % area) and stopped with RSZ-0064, the worst unchanged.

**Cause.** The repaired RTL makes `word` a plain copy of `codes0` (`assign word = codes0`), and synthesis
names those 96 flops after the output port, `word[*]`. The SDC had just been narrowed from
`{codes0* raw0* word*}` to `{codes0* raw0*}` after the new register list, so only `raw0` kept the
multicycle read; `codes0`'s read, now with the count of comparators high on it, was timed as a
single CKR-to-clk_w hop. The SDC's guard only asked for a non-empty list, which `raw0` alone gave.

**Fix (flow/rx_logic.sdc).** The reading registers are `{codes0* word* raw0*}` again, with a comment on
the renaming, and the guard asks for every one of them: at least 4 x 56 holding flops and 96 + 224
reading flops, or the SDC stops with an error.

**Command.** `signoff sim signoff/lane.toml flow` (the run was stopped at the end of CTS and made again).
