# badsinc: a 16 Gb/s NRZ receiver lane on ASAP7

badsinc is a 16 Gb/s NRZ receiver IP for accelerator chips that link across a board or a short twinax cable:
a quarter-rate, ADC-based, integrating front end on the ASAP7 predictive FinFET kit at 0.7 V +- 5 %, 0 to
100 C. A 100 ohm termination and one source-degenerated CTLE feed four time-interleaved slices; each slice
is a resettable integrator (a dynamic amplifier with common-mode restoration and switchable degeneration),
a 3-bit flash of seven trimmed StrongARM comparators on a resistor ladder, and a trimmed clock buffer pair
with a phase decoder. It follows the integrating front end of "A Jitter-Robust 40Gb/s ADC-Based Multicarrier
Receiver Front End in 22nm FinFET" (the receiver front-end and timing sections). It is a pre-layout design
on predictive models. The SystemVerilog logic (rtl/: deserialiser, one-tap DFE, PRBS7 checker, offset
calibration, eye scan, sequencer, APB registers) calibrates, centres and checks the lane; a NumPy
statistical model (model/) predicts its eye. Not built yet: the logic's OpenROAD flow, the eye map against
the model, the offset and trim benches and the datasheet (see the pending list, `signoff/pending`).

```
 bench TX - pad - coupled RLGC ladder - 100 nF -+            aggressors A, B ride the same ladder
 (800 mVppd, 50 ohm/side, 150 fF)               |
          RXP/RXN - rx_term - ctle -+- slice 0: integ - 7 x sacmp on ladder - D0_1..7, CKR0
   IREF - rx_bias (VCMT VBN VCMH VRT VRB VBCK)  +- slice 1 ...       PHk, PHk+1 - 2 x ckbuf - phgen
          (CAL collapses the ladders on VCMH)   +- slice 2 ...       PH0 - buffer - CKW (untrimmed)
                                                +- slice 3 ...
   D, CKR0..3, CKW --> rx_logic: rx_deser x 4 (1:8 on CKRk / 8) - clk_w = CKW / 8 - rx_dfe - prbs7_chk
                       eye_scan, offset_cal, rx_seq (time-outs on PCLK), rx_regs (APB3)
                       --> EQ G LS CAL TRIMk IOSk OSkj to the front end; 32 codes and bits at 500 MHz
```

## Results

Run **CI-daec494**: `bash .ci/run` on a clean clone of commit daec494 on 2026-12-20, with an empty HOME
(`signoff run signoff/lane.toml`: every bench at tt, ss, ff and the lane at ss with every wire load doubled;
every cell in transistors); it ended `SIGNOFF OPEN` in 1671 s of wall time on 8 cores. *schematic* =
transistor netlists before layout (nothing analog is drawn on this kit); *model* = the NumPy statistical
model; *bench model* = the channel and transmitter; *logic* = the RTL in simulation. The bench that printed
each figure is named (`lane.`, `model.`, `flash.`, `ladder.`, `logic.`, `channel.`).

| figure | tt | ss | ff | ss, wl 2 | limit (row) | tag | bench |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, both aggressors on | 0 | 0 | 0 | 0 | 0 (lane_errors) | schematic | lane |
| bits checked (four decks) | 564 | 564 | 564 | 560 | >= 127 (lane_bits) | schematic | lane |
| each slice's trim code, from the model (s0..s3) | 23 22 21 22 | 16 15 14 16 | 25 25 24 25 | 53 55 54 54 | - (design review V2) | model | lane |
| eye height at slice 0, pooled over four decks (mV) | 114.4 | 81.6 | 71.3 | **33.0 (unmet)** | >= 50 at ss (eye_height, eye_height_2x) | schematic | lane |
| model's eye height over the same bits (mV) / gap | 112.3 / 1.8 % | 79.8 / 2.2 % | 73.6 / 3.2 % | 50.5 / 53 % | gap <= 20 % at tt, ss, ff (model_match) | model | lane |
| eye width at an estimated 1e-12, both aggressors at their worst lags (UI) | 0.496 | 0.328 | 0.360 | - | >= 0.2 (model_eye_width); stretch 0.3 | model | model |
| eye height at an estimated 1e-12 (mV) / total noise (mV rms) | 51.2 / 2.05 | 19.4 / 2.02 | 19.2 / 2.14 | - | - | model | model |
| PH0 pin to INT rise at codes 0 / 32 / 63 (ps) | 52.4 / 77.4 / 108.6 | 68.4 / 95.3 / 126.7 | 42.5 / 65.9 / 92.8 | 131.8 at code 54 (lane) | - (R3) | schematic | model |
| analog energy (pJ/bit) | 0.172 | 0.138 | 0.208 | 0.190 | <= 0.8 at tt (energy); stretch 0.5 | schematic | lane |
| codes 0 and 7 in the lane's decisions (%) | 3 | 34 | 0 | 2 | - (R9) | schematic | lane |
| worst flash threshold error, untrimmed (mV) | 8.7 | **32.9 (unmet)** | **25.0 (unmet)** | - | <= 15 (flash_thresholds, project's own) | schematic | flash |
| CAL residual on the biased ladders, worst LS code (mV) | 0.0000 | 0.0017 | 0.0000 | - | <= 1 (cal_residual, project's own) | schematic | ladder |
| VCMH / node M, CAL against use (mV) | 0.18 / 0.18 | 0.33 / 0.14 | 0.12 / 0.16 | - | <= 2 (cal_vcmh_shift, cal_m_shift) | schematic | ladder |
| settling after a CAL edge (ns) | 145.4 | 186.2 | 109.1 | - | <= 512, rx_seq's default wait (cal_settle) | schematic | ladder |
| INT fall to CKC rise, slice 0 (ps) | 34.9 | 45.2 | 29.0 | 53.1 | >= 15 (R4) | schematic | lane |
| lane CPU (s/bit, every corner's lane at once with the other benches) | 4.38 | 4.20 | 4.42 | 4.08 | - (V1) | - | lane |
| logic bench: failures / checks | 0 / 203 | | | | 0 (logic_failures); >= 200 (logic_checks) | logic | logic |
| eye scan's centre codes s0..s3 / the model table's | 24 24 24 26 / 25 24 25 26 | | | | - | logic | logic |
| Sdd21 loss at 8 GHz (dB); FEXT A / B (dB) | 14.27; -29.57 / -29.57 | | | | 14.0..14.5; -30..-29 | bench model | channel |
| ladder pulse against FFT of S21 (% of peak); launch (mVppd) | 0.029; 800 | | | | <= 2; 800..820 | bench model | channel |

The flash row at ss with wl 2 (not a sign-off variant) gave 6.5 mV by hand (`python3 bench/flash.py
--corner ss --wl 2`). The lane's cost side by side with commit c4a6178 (design review V1): 2.81 against
6.54 CPU-s a bit at tt, four decks of each tree at the same moment, 0.43 of the old cost, not the third asked
(docs/notes/lane-cost.md; pending). Nothing here is `SIGNOFF PASS`, the only verdict that is signed off;
what is unmet or unbuilt stands in `signoff/pending`, which CI prints after the verdict.

## Set up and run on a fresh machine

```
make lane     # set up (Python venv from requirements.txt) and run the whole lane in transistors at tt
make test     # set up and run the sign-off: signoff run signoff/lane.toml, then print signoff/pending
```

`make sim BENCH=model CORNER=ss` runs one bench at one corner; `make plots` remakes the committed plots;
`make clean` removes build/. CI (`.ci/run`) runs `make test` on a fresh clone and prints its wall and CPU
time. `make lane` runs the sign-off's lane bench at tt, which also runs its wl 2 variant (eight decks).

The project needs these tools on PATH: **`signoff`**, the project's sign-off command (its last line is the
verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in
`signoff/pending` with its reason), **ngspice** 45 with OSDI, **Verilator** 5 and **Yosys** (with
`read_slang` built in) with g++ for the logic bench, GNU make and Python 3.11; and the ASAP7 kit under
`$PDK_ROOT` (models in `$PDK_ROOT/asap7/models`). `.ci/run` checks each and installs the Python packages
(pinned in requirements.txt) into a venv.

## Layout of the repository

| path | what |
|---|---|
| `spice/{rx_term,rx_bias,ctle,integ,ladder,sacmp,ckbuf,phgen}.sp` | the leaf blocks in transistors, one a file, sizes explained beside the devices |
| `spice/slice.sp`, `spice/rx_afe.sp` (from `spice/rx_afe.py`) | hierarchy with the wire loads of the nets that join cells |
| `spice/behavioural/` | the fast behavioural view of each leaf block, same ports; never signed off |
| `rtl/` | the logic, one module a file; `rtl/README.md`: ports, clocks, resets, register map, bring-up |
| `model/` | the statistical model: `pulse.py` (channel, transmitter, pads), `blocks.py` (its ngspice runs), `stateye.py` (the eye's equations), `__init__.py` (build, centre codes, held values, figures), `export_logic.py` (the logic bench's slice table); `channel.py` generates `bench/channel.sp` |
| `bench/channel.py`, `bench/channel.sp`, `bench/tx.py` | channel and transmitter bench models and their bench |
| `bench/lane.py`, `bench/prbs.py`, `bench/lane_compare.py` | the lane bench (model first, four decks, PRBS7 with both aggressors, checker, eye, energy, model gap); a pairing of two lane runs' held values and codes |
| `bench/model.py` | the model bench: statistical eye, centre codes, noise terms |
| `bench/flash.py` | the flash bench: each comparator's trip bisected in the slice's own load |
| `bench/logic.py`, `bench/logic/` | the logic bench: lint, synthesis, Verilator testbench with a slice model from `slice_tt.tsv` (generated by `model/export_logic.py`) |
| `bench/blocks/` | block benches: `python3 bench/blocks/NAME.py --corner tt`; `ladder.py --cal-only` is also the sign-off's bench `ladder` |
| `signoff/lane.toml`, `signoff/lane.limits.toml` (locked), `signoff/pending` | sign-off configuration, the specification's check, what is open |
| `docs/review.md` | the review table: each design-review finding, the run that covers it, its state |
| `docs/notes/` | design failures met, each with its cause and fix |
| `docs/plots/` | channel loss and pulse check; the lane's eye at tt; the statistical eye and bathtub at tt; the flash's thresholds at tt; the training trace of the logic bench |
