# Channel: garbled .ac tables and transients gave figures, and an inverted Sdd21 no inverted pulse

**Seen.** The tests of the channel bench's figures (tests/test_channel_figures.py, 2026-12-21) on
bench/channel.py as committed in d981e02, with hand-made 12-port tables: a NaN in one table at 8 GHz gave
`il_8g_db = nan` and `fext_b_8g_db = nan`; twelve tables that all stop at 30 GHz were read without a word
and the pulse check zero-padded above 30 GHz; a missing table stopped with FileNotFoundError and a short
line with NumPy's ValueError (neither the bench's own error); the frequencies were taken from the last
table alone. A NaN in pulse.txt gave `pulse_err_pct = nan`, and a transient cut at 3 ns compared only
its first 3 ns. `predicted_pulse` of -Sdd21 was not the negated pulse of Sdd21: it differed by 0.78 % of
the peak for a one-pole channel of gain 0.4.

**Cause.** `read_s` checked the column count of the first line only, and nothing checked values, the
grid's length or the files' agreement; main took `t, vd` from pulse.txt as they came. The DC bin of the
predicted spectrum was `|Sdd21(DF)|`, positive whatever the sign of the channel.

**Fix.** `read_s` fails (BenchError) on a missing table, a line of other than 25 columns, a value that is
not a number, a grid other than k * DF up to F_MAX, or tables on different grids. `loss_fext` holds the
8 GHz figures that main held and fails on a figure that is not a number; `pulse_error` holds the pulse
check and fails on a transient that is not two finite columns rising from 0 to T_STOP; `launch_mvppd`
fails when vhi is not above vlo. The DC bin keeps `|Sdd21(DF)|` with the sign of the phase taken linearly
back to 0 Hz (-0.019 rad for the board channel, so +). No printed figure moves: the analysis of run
CI-32073ff's saved channel runs (its ac/ tables, pulse.txt and launch.log at tt; no ngspice) gives the
five figures of its command.log digit for digit, and S, the predicted pulse and pulse_err_pct are equal
to the last bit before and after. The model's own channel tables of that run (model/{tt,ss,ff}/channel)
pass the new `read_s`.

**Command.** `.venv/bin/python -m pytest -q tests/test_channel_figures.py` (28 tests, about 6 s).
