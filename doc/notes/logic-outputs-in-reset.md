# Logic: `word` was unknown in reset and after its release

**Seen.** An Icarus reset test of rx_logic (clocks running, reset with a falling edge; design review, third
round, F2) saw `word` unknown during reset and for 3 us after its release; the specification's test fails
on any unknown output.

**Cause.** The data path's registers had no reset: the capture flops `dq`, the shift registers and the
holding registers of `rx_deser`, and the clk_w registers behind `word` (`codes0..2`, `raw0`) and the
read-back selects (`sel_*`) started unknown and stayed so until real decisions had passed through them.

**Fix (rtl/rx_deser.sv, rtl/rx_logic.sv).** Every register behind an output has a reset value: `dq`,
`sr_raw` and `hold_raw` on `rst_n`; `codes0..2`, `raw0`, `rxpol_s1`/`rxpol` and the `sel_*` synchronisers
on the clk_w reset, which falls with `rst_n`. `word` and `bits` read 0 until the first word is through.

**Command.** The bench's simulator (Verilator) has two states and cannot see an unknown, and the reset
test of record is another bench's (bench/logic.py will run it). What was run here is a scratch Icarus
testbench outside the project (`iverilog -g2012`, `vvp`): both resets asserted by a falling edge at 1 ps
with every clock running and `d` driven, PRESETn released at 50 ns and `rst_n` at 53 ns, every output of
rx_logic sampled each nanosecond for 5 us. With the RTL of the last commit 52 samples in reset and 4 after
the release had an unknown bit; with the repaired RTL none.

**The test of record.** Case `reset` of the logic bench (bench/logic_reset.py, bench/logic/tb_reset.sv;
`python3 bench/logic_reset.py --rtl DIR`, the lane's clocks at tt, six runs): on the RTL of the last commit
(`--rtl` a copy of it) `reset_unknown = 6`, `word` unknown in every run from the first check at 100 ns through
the reset and for the first clk_w edges after the release (last unknown at 1002.8 ns, 2.8 ns after the
release; not the 3 us of the review's figure, whose bench is not known here); on the repaired RTL
`reset_unknown = 0` in 37,314 edge checks (`python3 bench/logic.py --cases reset,apb`, 2026-12-20).
