# badsinc: a 16 Gb/s NRZ receiver lane on ASAP7

badsinc is a 16 Gb/s NRZ receiver IP for accelerator chips that link across a board or a short twinax cable:
a quarter-rate, ADC-based, integrating front end on the ASAP7 predictive FinFET kit at 0.7 V +- 5 %, 0 to
100 C. A 100 ohm termination and one source-degenerated CTLE feed four time-interleaved slices; each slice
is a resettable integrator (a dynamic amplifier with common-mode restoration and switchable degeneration),
a 3-bit flash of seven trimmed StrongARM comparators on a resistor ladder, and a trimmed clock buffer pair
with a phase decoder. It follows the integrating front end of "A Jitter-Robust 40Gb/s ADC-Based Multicarrier
Receiver Front End in 22nm FinFET" (the receiver front-end and timing sections). It is a pre-layout design
on predictive models. The SystemVerilog logic (calibration, DFE, PRBS checker, eye scan, sequencer), the
NumPy statistical model and the logic's OpenROAD flow are not built yet: see the pending list below.

```
 bench TX - pad - coupled RLGC ladder - 100 nF -+            aggressors A, B ride the same ladder
 (800 mVppd, 50 ohm/side, 150 fF)               |
          RXP/RXN - rx_term - ctle -+- slice 0: integ - 7 x sacmp on ladder - D0_1..7, CKR0
   IREF - rx_bias (VCMT VBN VCMH VRT VRB VBCK)  +- slice 1 ...       PHk, PHk+1 - 2 x ckbuf - phgen
                                    +- slice 2 ...                   PH0 - buffer - CKW (untrimmed)
                                    +- slice 3 ...  --> logic (not built yet): retime, 1:8, DFE, PRBS7, eye scan
```

## Results

Run **CI-549ca3e**: `bash .ci/run` on a clean clone of commit 549ca3e on 2026-12-19 (`signoff run
signoff/lane.toml`; the lane bench's four decks at each corner, every cell in transistors). Block figures come
from the block benches, run by hand at the corner of their column (command named; C is the corner). *schematic* = transistor netlists before layout
(nothing analog is drawn on this kit); *bench model* = the channel and transmitter. The NumPy model is not
built yet, so no figure here is tagged *model*.

| figure | tt | ss | ff | limit (row) | tag | run |
|---|---|---|---|---|---|---|
| PRBS7 errors, both aggressors on | 0 | 0 | 0 | 0 (lane_errors) | schematic | CI-549ca3e |
| bits checked (four decks) | 564 | 562 | 564 | >= 127 (lane_bits) | schematic | CI-549ca3e |
| eye height at slice 0, pooled over four decks (mV) | 124.3 | **26.0 (unmet)** | 89.3 | >= 50 at ss (eye_height) | schematic | CI-549ca3e |
| eye height, every wire load doubled (mV) | - | **no figure: deck 0 never locked** | - | >= 50 at ss (eye_height_2x) | schematic | CI-549ca3e |
| analog energy (pJ/bit) | 0.184 | 0.156 | 0.217 | <= 0.8 at tt (energy); stretch 0.5 | schematic | CI-549ca3e |
| distinct PRBS7 positions in the pooled eye | 127 | 127 | 127 | >= 127 (eye_positions, project's own) | schematic | CI-549ca3e |
| INT fall to CKC rise, slice 0 (ps) | 38.8 | 51.4 | 32.1 | >= 15 (R4) | schematic | CI-549ca3e |
| PH0 pin to slice 0's INT rise (ps) | 77.5 | 95.5 | 66.0 | - (R3) | schematic | CI-549ca3e |
| lane CPU (s/bit, 16 decks sharing 8 cores) | 11.0 | 10.3 | 11.7 | - | - | CI-549ca3e |
| Sdd21 loss at 8 GHz (dB) | 14.27 | | | 14.0..14.5 (channel_loss) | bench model | CI-549ca3e |
| FEXT A / B at 8 GHz (dB) | -29.57 / -29.57 | | | -30..-29 (channel_fext_a, _b) | bench model | CI-549ca3e |
| ladder pulse against FFT of S21 (% of peak) | 0.029 | | | <= 2 (channel_pulse) | bench model | CI-549ca3e |
| TX launch into 100 ohm (mVppd) | 800 | | | 800..820 (tx_launch) | bench model | CI-549ca3e |
| ckbuf trim range / largest step (ps) | 55.7 / 1.05 | 58.3 / 1.20 | 49.8 / 0.90 | range >= 30 at ff, step <= 3 at ss (rows pending: no trim bench yet) | schematic | `python3 bench/blocks/ckbuf.py --corner C` |
| sacmp trim range (mV) / step (mV) | -104..+102 / 2.6-3.8 | | | offset row pending: no offset bench yet | schematic | `python3 bench/blocks/sacmp.py` |
| CTLE peaking at 8 GHz, EQ 3 (dB) / power (mW) | 9.9 / 0.70 | 9.1 / - | 9.2 / - | >= 8 / <= 3.0 (budget) | schematic | `python3 bench/blocks/ctle.py --corner C` |

Rows not met or not built yet stand in `signoff/pending` with their reasons. The last line of the sign-off
in run CI-549ca3e was `SIGNOFF FAIL`: the two rows that run found unmet (eye_height at ss and
eye_height_2x) were not yet in the pending list. They are listed now, and every other failing item of that
run stands there too, so the same figures give `SIGNOFF OPEN`; the whole CI was not run again after that
change (one run takes 54 minutes of wall time on 8 cores: 3235 s in CI-549ca3e). Nothing here is
`SIGNOFF PASS`, the only verdict that is signed off.

## Set up and run on a fresh machine

```
make lane     # set up (Python venv from requirements.txt) and run the whole lane in transistors at tt
make test     # set up and run the sign-off: signoff run signoff/lane.toml, then print signoff/pending
```

`make sim BENCH=channel CORNER=tt` runs one bench at one corner; `make plots` remakes the committed plots;
`make clean` removes build/. CI (`.ci/run`) runs `make test` on a fresh clone and prints its wall and CPU time.

The project needs these tools on PATH: **`signoff`**, the project's sign-off command (its last line is the
verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in
`signoff/pending` with its reason), **ngspice** 45 with OSDI, GNU make and Python 3.11; and the ASAP7 kit
under `$PDK_ROOT` (models in `$PDK_ROOT/asap7/models`).

## Layout of the repository

| path | what |
|---|---|
| `spice/{rx_term,rx_bias,ctle,integ,ladder,sacmp,ckbuf,phgen}.sp` | the leaf blocks in transistors, one a file, sizes explained beside the devices |
| `spice/slice.sp`, `spice/rx_afe.sp` (from `spice/rx_afe.py`) | hierarchy with the wire loads of the nets that join cells |
| `spice/behavioural/` | the fast behavioural view of each leaf block, same ports; never signed off |
| `bench/channel.py`, `bench/channel.sp` (from `model/channel.py`), `bench/tx.py` | channel and transmitter bench models and their bench |
| `bench/lane.py`, `bench/prbs.py` | the lane bench: four decks, PRBS7 with both aggressors, checker, eye, energy |
| `bench/blocks/` | block benches, run by hand: `python3 bench/blocks/NAME.py --corner tt` |
| `signoff/lane.toml`, `signoff/lane.limits.toml` (locked), `signoff/pending` | sign-off configuration, the specification's check, what is open |
| `docs/review.md` | the review table: each design-review finding, the run that covers it, its state |
| `docs/notes/` | design failures met, each with its cause and fix |
| `docs/plots/` | channel loss and pulse check; the lane's eye at tt |
