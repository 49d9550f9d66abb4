# eyemap: slices 1-3 as the loads they present

**Seen.** The eye map needs one transistor deck a scanned code of slice 0, each covering all 127 PRBS7
positions at slice 0 (design review P3): 132 of slice 0's cycles, 37.8 ns of simulated time against the lane
deck's 13 ns. With the whole lane in each deck (four slices, 2,540 devices) five codes a corner would cost
about 5 x 2.9 lane decks, some 120 CPU-minutes a corner.

**Cause.** A slice is 617 devices (seven comparators 315, two clock buffers 228, the integrator 48, phgen 26),
and slice 0's decisions need only what slices 1-3 do to the shared nets: the CTLE's outputs (their
integrators' inputs, in window and in hold), the PH nets (their clock buffers' input gates), the ladders'
ends and VCMH.

**Fix.** In the eye-map deck (bench/eyemap.py, subckt `rx_afe_em`, written into each run folder) slices 1-3
keep their transistor integrators, with INT and RSTB from ideal sources timed as phgen makes them at the
slice's code (the model's clock-path table at the corner: PH source to INT rise at that code, and the
window's width from its aperture run; RSTB low from B's fall to A's next rise), and their ladders; each
flash's input gates are 4.2 fF on each held node, and each of the six clock buffers is its two input switch
devices (36 and 28 fins) on its PH net, channel tied to the rail. Termination, bias, CTLE, slice 0 and CKW's
buffer are rx_afe's own. The deck has 906 devices.

Check, 2026-12-21 (tt, all cells in transistors, the same stimulus, trims 20, 20, 18, 20 in both):
`python3 bench/lane.py --corner tt --decks 0 --trims 20,20,18,20 --tag emref_` (the whole lane's deck 0),
then `python3 bench/eyemap.py --corner tt --codes 20 --loads 20,18,20 --jobs 1 --compare-lane
build/bench/lane/tt/emref_deck0` (the eye-map deck at code 20; its held values compared at every CKC rise
of slice 0 that both runs have, after the lane's lead-in; the first run of this comparison read its data
file by hand after the deck wrote it under the lane's file name, since mended):

| samples compared | largest difference | rms | pattern |
|---|---|---|---|
| 34 (4.5-12.8 ns) | 1.33 mV | 0.94 mV | the eye-map deck's held values 0.6-0.7 % larger in magnitude, no sign of timing error (CKC rises within 0.01 ps) |

Within the 2 mV that the eye-map issue allows, so slices 1-3 stay reduced to these loads. The eye-map deck
took about 6 minutes on one thread beside other runs against 8 minutes for the lane's deck 0 (its
`cpu_s_per_bit` 3.43 over 140 bits, about 480 CPU-s).

Not done: the same check at ss and ff, and a comparison over more than the lane deck's 34 samples.
