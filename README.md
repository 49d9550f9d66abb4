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

RESULTS_TABLE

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
