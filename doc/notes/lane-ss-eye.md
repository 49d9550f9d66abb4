# Lane: the eye closes to 26 mV at ss, and the doubled-wire ss lane never locks (open)

**Seen.** Run CI-549ca3e (`bash .ci/run` on a clean clone of commit 549ca3e; the sign-off's lane bench,
all cells in transistors, four decks a corner):

| corner | errors | bits | eye_height_mv (pooled) | least deck | ph_to_int_ps | lsb_mv | code_hist_0..7 |
|---|---|---|---|---|---|---|---|
| tt | 0 | 564 | 124.3 | 136.5 | 77.5 | 59.4 | 127 92 59 0 0 74 93 119 |
| ss | 0 | 562 | 26.0 | 36.4 | 95.5 | 56.1 | 132 6 111 29 40 97 7 140 |
| ff | 0 | 564 | 89.3 | 100.3 | 66.0 | 62.6 | 3 134 133 8 8 149 121 8 |
| ss, wl 2 | - | - | - | - | - | - | deck 0: the PRBS7 checker never locked (R2) |

The row eye_height (>= 50 mV at ss) is unmet and eye_height_2x gives no figure.

**Cause (first cut; not yet separated by a run).** Three effects add at ss: the integrator's gain at G = 10
falls to 0.568 (`python3 bench/blocks/integ.py --corner ss`: a long run lands near 2.3 LSB, not 3.5);
the clock path from the PH pins to INT is 18 ps slower than at tt, while the data-to-clock offset
(PHASE_PS) was chosen on the behavioural lane at tt (R3), so the window sits later on the pulse; and the
transistor flash's outer thresholds are compressed (note "Lane: with the transistor sacmp the flash
thresholds are compressed"). With every wire load doubled the clock path slows further and deck 0 loses lock.

**Fix (next issue).** Hold the integrator's gain over corners (its tail or degeneration from a bias that
tracks the corner), take the data-to-clock offset from the model's PH-referred aperture at each corner (R3),
and settle the CK load contract between phgen and sacmp. Attempt 1 of the row is this first cut.

## Attempt 2 (design review V2): trim codes from the model

The lane bench now builds the model at its corner first and sets each slice's trim code to the model's
centre (the eye scan's rule), with the board's data-to-clock offset PHASE_PS = 36 ps at every corner.
Hand runs on 2026-12-20 (`python3 bench/lane.py --corner C [--wl 2] --tag lead_`, `lead2_` for ss with wl 2
after the fix of note "model: centre assignment"):

| corner | trim codes s0..s3 | errors | bits | eye_height_mv (pooled) | least deck | model's eye, same bits | gap |
|---|---|---|---|---|---|---|---|
| tt | 23 22 21 22 | 0 | 564 | 114.4 | 126.6 | 112.3 | 1.8 % |
| ss | 16 15 14 16 | 0 | 564 | 81.6 | 92.0 | 79.8 | 2.2 % |
| ff | 25 25 24 25 | 0 | 564 | 71.3 | 81.2 | 73.6 | 3.2 % |
| ss, wl 2 | 53 55 54 54 | 0 | 560 | 33.0 | 38.0 | 50.5 | 53 % |

Row eye_height (>= 50 mV at ss) is met by the codes alone: the window at code 32 sat about 18 ps late on the
pulse at ss. With every wire load doubled the clock path from PH0 to INT is 131.8 ps at ss (79.9 ps at
wl 1), so the trim span's best eye is the next bit's, near code 54 of 63, with little room before the end of
the span, and the eye is 33 mV: eye_height_2x stays unmet (attempt 2, pending). The model overstates it
there (its aperture is measured at code 32 and shifted by the clock path's delay; at code 54 the slowed
edges widen the window differently). Next, with the slow eye's issue: the integrator's gain over corners
(0.568 at ss), its aperture at the codes far from 32, and the clock path's delay at wl 2.
