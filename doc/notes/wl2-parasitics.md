# wl 2: what the doubled wire loads move (issue "Corners and the doubled wire loads", deliverable 5)

Every wire load doubled (param wl = 2) is this kit's stand-in for layout. Figures from run **CI-1dbff4a**
(`bash .ci/run` on a clean clone of commit 1dbff4a, 2026-12-20) unless a hand run is named.

| figure | wl 1 | wl 2 | change |
|---|---|---|---|
| worst offset after trim, tt / ss / ff (offset bench, mV) | 45.25 / 43.75 / 42.75 | 48.75 / 53.25 / 47.75 | +3.5 / +9.5 / +5.0 |
| offset before trim, sigma at ss (mV) | 22.0 | 22.7 | +0.7 |
| largest trim step at ss (trim bench, ps) | 1.143 | 1.287 | +0.144 |
| trim range at ff (trim bench, ps) | 47.22 | 53.55 | +6.33 |
| trim bench delay at code 0, ss (ps) | 67.77 | 77.92 | +10.15 |
| eye height at ss, pooled (lane, mV) | 72.9 | 80.6 | +7.7 |

**The trimmed clock buffers.** Two scratch copies of ckbuf (not kept: the Cw lines edited as named), each
run in the trim bench at ss with wl = 1 (`BADSINC_DRAFTS=<copy> python3 bench/trim.py --corner ss --tag
wlplates_` and `--tag wlnodes_`, 2026-12-20, the tree of commit 1dbff4a):

| ckbuf wires doubled | range at ss (ps) | largest step (ps) | delay at code 0 (ps) |
|---|---|---|---|
| none (CI-1dbff4a, ss) | 59.37 | 1.143 | 67.77 |
| the unit capacitors' bottom-plate wires only (19 lines, n x 0.15 fF) | 61.36 (+1.99) | 1.274 (+0.131) | 67.77 (0) |
| every other ckbuf wire (starved nodes s1, s2, the bias, inverter and decoder nets; 40 lines) | 61.15 (+1.78) | 1.225 (+0.082) | 71.64 (+3.87) |
| all wires of the bench (CI-1dbff4a, ss with wl 2) | 63.19 (+3.82) | 1.287 (+0.144) | 77.92 (+10.15) |

The range and the step are carried by the switched units: each unit is 1 fF x cscale with 0.15 fF x wl
of bottom-plate wire, so doubling the wire adds about 12 % of switched capacitance at ss (0.15 of 1.30 fF)
and the other ckbuf wires (the starved nodes among them) add about as much again (+1.78 ps). The fixed delay is carried by
the nets outside the units: ckbuf's starved and inner nodes +3.9 ps, the rest (+6.3 ps) by the nets outside
ckbuf (the PH pins' 6 fF of spanning wire, the 0.5 fF slice nets, INT's and CKC's wires). The two parts
add to the whole within 0.05 ps for the range.

**The integrators.** The eye at ss moves with the clock path: at wl 2 the model's centre codes move from
51-52 to 45-46 and PH0 to INT from 116.7 to 124.3 ps, and the model over the same bits moves as the lane
does (76.7 to 91.0 mV), so the change is where the window sits on the pulse, not the integrator's gain.
The integrator's held nodes carry 0.5 fF x wl of wire (slice) against ~31 fF (the model's node
capacitance at ss, `integ_node_cap_ff`): doubling it moves the gain by about 1.6 %, an estimate from the
capacitances, not a run. Its trim bottom plates: each IOS unit (0.3 fF x cscale) has 0.15 fF x wl of
bottom-plate wire, so an unselected unit loads its output through the series pair (0.10 fF at wl 1, 0.15
fF at wl 2) and the IOS step (the selected less the unselected load) falls by about a quarter at wl 2, an
estimate from the netlist, not a run; the offset search does not use IOS in the offset bench (one
comparator a seed), so no row shows it yet. The comparators' offset moves by +3.5 to +9.5 mV at wl 2; which
of sacmp's nets carries it was not separated.
