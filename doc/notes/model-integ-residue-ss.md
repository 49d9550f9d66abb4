# Model: the integrator keeps ~2.7 % of a held value at ss in the slice (open)

**Seen.** The model's aperture run (slice 0's clock path, integrator at G = 10, the ladder and seven
sacmp on the held pair; a zero-input cycle after a -0.25 V long run) reads a residue of 2.6 % and 2.9 % at
ss (two runs, the second with the phgen and sacmp netlists installed at 05:13) and 0.04 % at tt, as
`integ_residue_pct`. The integrator's block bench gives 0.305 % at ss (`residue_pct`, capacitors for the
comparators, note "integ: 4.7 % residue at ss").

**Cause.** Not settled: the slice's real comparators on the held pair (their kick and their precharge
current during the reset) or the CM loop's response to the long run; the block bench has neither.

**Status.** The model carries the measured residue as an extra term, r H(x - T_CK) (the same slice's
previous window). At ss it moves the model's pooled eye by a few mV. To be separated by the integrator's
owner with the block bench's `--sacmp` load.

    python3 bench/model.py --corner ss      # integ_residue_pct
