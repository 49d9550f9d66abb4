# Residue bench: the first deck read each decision while the comparators were still deciding

**Seen.** The first run of the residue bench (`python3 bench/residue.py --corner tt --seeds 1`, seed 1,
2026-12-20) ended with every figure far off: residue 38.7 mV at comparator 4 (the offset bench puts the
trimmed spread at position 4 at a few mV), trips at +-118 mV of held difference for comparators 1 and 7
against +-180 mV, and the seven thresholds out of order in their spacing.

**Cause.** The bench took its timing from the offset bench, whose comparator is clocked straight from an
ideal CK: each decision copied into its hold 165-205 ps after the cycle's PH0 rise, the next input and codes
set at 215 ps. In the slice the clock goes through two ckbufs and phgen: CKC rises ~175 ps after PH0's
mid-rise at tt (INT ~110-172 ps, the reset ~297-360 ps; read from the run's own CKC waveform). The hold
window therefore covered CKC's rise and the latch's resolution: it held the last cycle's decision or one
in flight, and the search and the bisections ran on the wrong decisions.

**Fix (bench/residue.py).** The hold copies the decision 280-305 ps after PH0's mid-rise (CKC's rise plus
~105-130 ps at tt, before the next rise at ~425 ps), and inputs and codes change at 315 ps, after the
decision and before the next window (~360 ps at tt). The bench reads CKC's rise in every cycle and fails
the run when it lies outside 135-220 ps after PH0, where this timing holds (figure ckc_delay_ps).
