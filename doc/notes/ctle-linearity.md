# ctle: the long run compressed by 0.85 dB

**Seen.** The first cut had slvt input devices (nfin 120), lvt tails (nfin 60), RL 400 ohm and Rs 1050 ohm.
`python3 bench/blocks/ctle.py --corner tt` printed `gain_dc_db = -3.58` but, for the +-380 mV input step at
EQ 3, `step.out_pos_mv = 228.1` and `step.compression_db = -0.85`: the long run landed at +-228 mV, not the
+-250 mV that the integrator is sized for (contract: a +-380 mV pad long run gives about +-250 mV).
A trial with more slvt fins (nfin 240, tails nfin 120, Rs unchanged) was worse: the same command printed
`step.compression_db = -1.62`.

**Cause.** An operating point of the step deck with +-380 mV held at the input showed the strong side's
device at 0.75 mA with its source at 0.335 V and its drain at 0.401 V: ~0.07 V across it, at the edge of
triode, so its Vgs rose ~0.1 V and took that much from the input. With a 0.50 V input CM and a 0.2 V load
drop this happens to any flavour: the source follows the gate up while the drain falls ~125 mV. What the
slvt pair lacked was the opposite error on the weak side: its sources rest at 0.235 V, so the weak side's
tail stayed near saturation (0.399 mA at 0.104 V) and the weak device kept 0.178 mA.

**Fix.** lvt input devices (nfin 180, ~2.8 uA/fin). Vgs ~0.30 V rests the sources at ~0.20 V; on the long
run the weak side's tail sits at 0.073 V and sinks 0.331 mA, the weak device carries 0.120 mA, and the
tails' imbalance (0.543 against 0.331 mA) adds to the differential current about as much as the strong side
loses. Rs went to 1220 ohm for -3.5 dB at DC; the rx_bias replica followed (input device nfin 3, tail
nfin 1, 1/60 scale). The same command now prints `gain_dc_db = -3.47`, `step.out_pos_mv = 254.0`,
`step.compression_db = -0.04`, `peaking_db = 9.87`, and `lin.max_dev_mv = 5.2` (the static transfer stays
within 5.2 mV of its small-signal line over +-380 mV; a `.dc` sweep of the slvt cut in the same deck gave
23.6 mV). The balance of two errors moves with the process: `--corner ss` prints a long run of +-244 mV
(-0.57 dB), `--corner ff` +-251 mV.
