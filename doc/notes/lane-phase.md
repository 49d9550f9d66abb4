# Lane: the victim's data-to-clock offset (R3)

The lane bench has one timing parameter of its own: `PHASE_PS` in bench/lane.py, the victim transmitter's
start against the clocks. PH0's first mid-rise is at 0.1 ns; the victim's first bit starts at
1 ns (the lead-in) + PHASE_PS; the aggressors start 0.50 UI (A) and 0.25 UI (B) after the victim. Shifting
the start by one UI only hands each bit to the next slice, so the offset matters modulo one UI (62.5 ps).

**Sweep** (behavioural lane at tt, all four decks, `eye_height_mv` pooled at slice 0 as the bench prints it;
channel: bench/channel.sp with the 24-section ladder and 500 ps bulk lines):

```
python3 bench/lane.py --corner tt --behavioural all --sweep-phase 0:56:8     # stopped after 16 (see below)
python3 bench/lane.py --corner tt --behavioural all --sweep-phase 36:60:4
```

| PHASE_PS | errors | eye_height_mv | bits checked |
|---|---|---|---|
| 0 | 0 | 70.2 | 564 |
| 8 | 0 | 52.6 | 564 |
| 16 | 3 | 15.5 | 564 |
| 24..32 | not run | | |
| 36 | deck 0's checker never locked | | |
| 40 | 6 | 10.7 | 540 |
| 44 | 0 | 41.8 | 566 |
| 48 | 0 | 60.2 | 566 |
| 52 | 0 | 74.2 | 566 |
| 56 | 0 | 82.5 | 566 |
| 60 | 0 | 86.0 | 564 |

The first sweep stopped at 24 ps because a deck whose checker never locked then ended the whole command;
the sweep now reports such a phase as failed and goes on. The eye was widest near 60 ps (0 ps, the same
point one UI on, gave 70 mV), and PHASE_PS was first set to 60 (TX-to-decision latency 781 ps).

**Second sweep, after the clock path was matched to the transistor cells.** The transistor ckbuf and phgen
put the window ~39 ps later than the first behavioural views did (doc/notes/lane-swap-ckbuf.md). With the
behavioural ckbuf and phgen fitted to them, the same sweep around the expected optimum (60 + 39 - 62.5 ps):

```
python3 bench/lane.py --corner tt --behavioural all --sweep-phase 28:44:4
```

| PHASE_PS | errors | eye_height_mv | bits checked |
|---|---|---|---|
| 28 | 0 | 62.1 | 565 |
| 32 | 0 | 71.1 | 565 |
| 36 | 0 | 73.8 | 570 |
| 40 | 0 | 71.5 | 566 |
| 44 | 0 | 62.5 | 564 |

**PHASE_PS = 36.** The eye is lower than in the first sweep because the transistor window is 59.6 ps wide,
not 62.5 ps (less integrated signal).

The optimum follows the channel's delay: at PHASE_PS = 0, deck 0 alone
(`python3 bench/lane.py --corner tt --behavioural all --decks 0`) measured a latency of 841 ps on the first
channel netlist (40 sections, 80 ps in the ladder) and 779 ps on the present one. Run the sweep again after any change of
bench/channel.sp's delay, or of the clock path's delay (ckbuf + phgen) at code 32.

**Check on the transistor lane.** At PHASE_PS = 36 the behavioural lane
(`python3 bench/lane.py --corner tt --behavioural all`) prints `ph_to_int_ps = 83.3` and eye 73.8 mV; the
all-transistor lane (`python3 bench/lane.py --corner tt --plot`) prints `ph_to_int_ps = 77.5`, errors 0,
eye 124.3 mV. The transistor window sits 5.8 ps earlier than the behavioural one (the behavioural phgen
was fitted with 2.5 fF on INT, and PH0's real loads differ); on the behavioural sweep a 4 ps move from the
optimum costs 2-3 mV, so the offset was not swept again on transistors.
