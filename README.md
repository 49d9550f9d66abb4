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
statistical model (model/) predicts its eye; the logic goes through the ASAP7 OpenROAD flow from one Tcl script
(flow/flow.tcl, the sign-off's bench `flow`), routed with no violation and no negative slack at the slow and
fast library corners with a 5 % derate. The lane's trim codes are the real logic's: rx_logic trained in
Verilator on the model's slice table at the corner (bench/train.py); the eye map (bench `eyemap`) replays
slice 0's transistor decisions at the model's centre and edge codes into rtl/eye_scan and sets its map
beside the model's eye. The datasheet is doc/datasheet.md (its tables written by doc/datasheet.py from a
sign-off run's report, each figure tagged model or schematic); the design review's findings stand with their
severities, fixes and covering runs in doc/design_review.rst; tests/ holds the short tests of the benches'
measurements (those not tested yet are listed in the pending list), which `make test` runs before the sign-off. What is not met or not built yet
stands in the pending list, `signoff/pending`.

```
 bench TX - pad - coupled RLGC ladder - 100 nF -+            aggressors A, B ride the same ladder
 (800 mVppd, 50 ohm/side, 150 fF)               |
          RXP/RXN - rx_term - ctle -+- slice 0: integ - 7 x sacmp on ladder - D0_1..7, CKR0
   IREF - rx_bias (VCMT VBN VCMH VRT VRB VBCK)  +- slice 1 ...       PHk, PHk+1 - 2 x ckbuf - phgen
          (CAL collapses the ladders on VCMH)   +- slice 2 ...       PH0 - buffer - CKW (untrimmed)
                                                +- slice 3 ...
   D, CKR0..3, CKW --> rx_logic: rx_deser x 4 (raw decisions, 1:8 on CKRk / 8) - clk_w = CKW / 8 - count - rx_dfe - prbs7_chk
                       eye_scan, offset_cal, rx_seq (time-outs on PCLK), rx_regs (APB3)
                       --> EQ G LS CAL TRIMk IOSk OSkj to the front end; 32 codes and bits at 500 MHz
```

## Results

Run **CI-4812888** (`bash .ci/run` on a clean clone of commit 4812888, 2026-12-23 17:42-18:49, empty HOME: 392 tests passed, 3977 s and 477.9 CPU-minutes against 45 minutes and 345) ended **SIGNOFF OPEN**, exit 0: 32 of 35 specification items and 4 of 5 planted faults passed, and every failing item (offset_trimmed, offset_trimmed_2x, flash_thresholds, and the offset fault, which cannot be judged while its row fails) stands in `signoff/pending`. Its commit changes one constraint after run CI-b3cf160 (clean clone of commit b3cf160, 3422 s and 406.7 CPU-minutes): the logic's SDC gives the decisions D a maximum input delay of 75 ps after CKRk's rise, from the lane's retime margin (flow/rx_logic.sdc, section "ports"). Run CI-4812888 printed every figure of run CI-b3cf160 unchanged but the flow's, its planted fault's (-20.8 ps against -20.9) and the CPU and wall times. Run **CI-691b7bb** (the same on a clean clone of commit 691b7bb, whose one commit after 4812888 changes the README, the datasheet and the pending list's text only: 392 tests passed, 3886 s and 462.4 CPU-minutes, SIGNOFF OPEN, exit 0) printed every figure equal to run CI-4812888's but CPU and wall times; the datasheet is generated from it. The table gives the design's figures from run CI-4812888 unless a row names another.

*schematic* = transistor netlists before layout (nothing analog is drawn on
this kit); *model* = the NumPy statistical model; *bench model* = the channel and transmitter; *logic* = the
RTL in simulation; *layout* = the logic through the OpenROAD flow. The bench that printed each figure is
named.

| figure | tt | ss | ff | ss, wl 2 | limit (row) | tag | bench |
|---|---|---|---|---|---|---|---|
| PRBS7 errors, both aggressors on | 0 | 0 | 0 | 0 | 0 (lane_errors) | schematic | lane |
| bits checked (four decks) | 566 | 566 | 566 | 566 | >= 127 (lane_bits) | schematic | lane |
| each slice's trim code: the logic's TRIM over APB after training on the model's table at the corner (s0..s3); the model's own rule | 21 21 21 22; 19 18 18 19 | 46 46 46 47; 49 48 49 49 | 27 26 26 27; 24 24 22 24 | 40 39 39 40; 42 41 42 43 | - (design review V2; architecture, section 6) | logic on model | lane |
| eye height at slice 0, pooled over four decks, on the logic's codes (mV) | 138.3 | 77.2 | 74.5 | 88.8 | >= 50 at ss (eye_height, eye_height_2x) | schematic | lane |
| model's eye height over the same bits (mV) / gap | 134.9 / 2.5 % | 78.6 / 1.8 % | 77.2 / 3.7 % | 97.2 / 9.5 % | gap <= 20 % at tt, ss, ff (model_match) | model | lane |
| eye width at an estimated 1e-12, both aggressors at their worst lags, comparator 4's offset after trim (the estimate below) and the comparator's noise from bench model's own runs at the corner (UI) | 0.504 | 0.384 | 0.248 | - | >= 0.2 (model_eye_width); stretch 0.3 (missed at ff) | model | model |
| eye height at an estimated 1e-12 (mV) / total noise (mV rms); the comparator's noise in it, its own pass at the corner's temperature (mV rms) | 70.1 / 1.97; 1.698 | 33.0 / 2.47; 2.274 | 17.7 / 2.01; 1.497 | - | - | model | model |
| comparator 4's offset after trim, the worst of 200 as bench model estimates it from seeds 1-26 at position 4, fixed before their results (normal fit with the 95 % bound of its sigma; the set's own worst after it); the hand check of all 200 at position 4 on the steered trim (2026-12-23, `bench/offset.py --corner C --position 4 --seeds 1-200`; note "Model: comparator 4's offset on seeds fixed before their results") (mV) | 3.61 (1.75); hand 1.75 | 4.66 (2.75); hand 2.75 | 4.02 (1.75); hand 1.75 | - | - (architecture, section 6; design review P7, P13) | schematic | model |
| eye map: misses; codes run; rtl/eye_scan's centre / the model's; CPU-s (note "eyemap: where the logic's eye map and the model's disagree") | 2; 4; 19 / 19; 1812 | 4; 4; 48 / 49; 1753 | 2; 4; 25 / 24; 1846 | - | 0 (eyemap_misses, stretch) | schematic and logic against model | eyemap |
| integrator gain at G = 10 (model's block run); main cursor (mV) | 0.846; 150.8 | 0.606; 120.2 | 0.691; 98.0 | - | - (R9) | schematic | model |
| worst comparator offset after trim, 200 seeds spread over the seven flash positions, calibrated at zero reference, the nearer of the search's code and the next (mV) | **35.75** | **34.75** | **36.25** | **33.25** (tt 33.25, ff 34.75) | <= 12 (offset_trimmed, offset_trimmed_2x) | schematic | offset |
| of it at flash position 4 (the row's 28-29 seeds there); the largest step from the search's code c to c + 1 over the run; seeds at code 0 or 63 (mV; mV; seeds) | 1.25; 5.50; 0 | 2.25; 7.00; 0 | 1.75; 4.50; 0 | 2.75; 8.00; 0 | position 4 <= 6 (the issue's aim); step <= twice the nominal ~3.3 (architecture section 3; pending sacmp_trim_no_gap) | schematic | offset |
| the trim's range in use without mismatch at the taps of positions 1 / 7: the offset at code 0 and at code 63, each read after four decisions at -50 mV (mV) | -111.3 / +112.1; -121.5 / +99.6 | -112.1 / +119.9; -125.4 / +105.1 | -110.6 / +109.8; -121.5 / +95.7 | -92.6 / +101.2; -99.6 / +92.6 | at least +-80 at ss wl 2 and the cold crossing (architecture section 3, design review Q3; xss_cold by hand: -104.3 / +109.8; -117.6 / +94.9) | schematic | offset |
| offset before trim: sigma / worst (mV) | 22.4 / 68 | 25.0 / 76 | 21.8 / 68 | 25.1 / 84 | - | schematic | offset |
| whole path's offset residue after calibration (CTLE, integrator with IOS, seven comparators), worst / at comparator 4, seeds 1-4 (mV) | 95.8 / 4.7 | not run | not run | not run | - (no row of its own; pending offset_residue) | schematic | residue, by hand (`python3 bench/residue.py --corner tt --seeds 1-4`, cells of commit 0f58c28) |
| clock-trim range, PH0 pin to INT rise, code 63 less code 0 (ps) | 55.6 | 59.4 | 47.2 | 63.2 (ff wl 2: 53.6) | >= 30 at ff (trim_range, trim_range_2x) | schematic | trim |
| largest / smallest trim step (ps) | 1.08 / 0.47 | 1.18 / 0.60 | 0.95 / 0.39 | 1.30 / 0.67 | <= 3 at ss (trim_step, trim_step_2x); >= 0 (trim_monotonic) | schematic | trim |
| integration window's (INT's) width error over the 64 codes (ps) | 0.88 | 0.89 | 0.70 | 0.83 | 62.5 +- 3 (architecture, section 1) | schematic | trim |
| tail off (INTI's fall) to CKC rise, codes 0 and 63 (ps) | 24.1 | 31.2 | 20.2 | 37.0 | >= 15 (R4) | schematic | trim |
| analog energy (pJ/bit) | 0.193 | 0.188 | 0.238 | 0.192 | <= 0.8 at tt (energy); stretch 0.5 | schematic | lane |
| of it on VDDA (rx_bias, CTLE, integrators, ladders, comparators) / on VDDCK (ckbufs, phgens, CKW) (pJ/bit) | 0.132 / 0.061 | 0.105 / 0.083 | 0.161 / 0.076 | 0.108 / 0.084 | - (pending: energy_split_by_block) | schematic | lane |
| worst flash threshold error, untrimmed (mV) | **17.15 (unmet)** | **72.52 (unmet)** | **49.84 (unmet)** | - | <= 15 (flash_thresholds, project's own) | schematic | flash |
| CAL residual on the biased ladders, worst LS code (mV) | 0.0000 | 0.0017 | 0.0000 | - | <= 1 (cal_residual, project's own) | schematic | ladder |
| VCMH / each comparator's reference midpoint, CAL against use (mV) | 0.45 / 0.59 | 0.50 / 0.50 | 0.50 / 0.63 | - | <= 2 (cal_vcmh_shift, cal_m_shift) | schematic | ladder |
| settling after a CAL edge (ns) | 107.3 | 138.6 | 79.7 | - | <= 512, rx_seq's default wait (cal_settle) | schematic | ladder |
| lane decks' CPU (s/bit, every corner's lane at once with the other benches, decks at a lower priority) | 2.73 | 2.69 | 2.92 | 2.57 | about 1.2 (architecture, section 7; V1) | - | lane |
| logic bench: failures / checks (the four slices' table) | 0 / 272 |  |  |  | 0 (logic_failures); >= 200 (logic_checks) | logic | logic |
| unknown outputs in the Icarus reset test, six runs, every clk_w and PCLK edge (run CI-d61581e; edge checks by hand, 2026-12-21, `python3 bench/logic.py`) | 0 (37,320 edge checks; 6 on the RTL before the repair) | | | | 0 (logic_reset_unknown) | logic | logic |
| clk_w's read of the holding registers after the last load / before the next; the shortest hop of the reset's release from CKW into a CKR domain (ps, the lane's clocks at tt) | 1001.5 / 755.5; 158.7 | | | | read >= 750 / 250, hop >= 150 (the logic bench's own checks) | logic | logic |
| the logic's flow, from the final database with a 5 % derate: worst setup slack at the slow / fast library corner (ps) | +12.0 / +50.5 |  |  |  | >= 0 (flow_setup_slack, flow_setup_slack_fast) | layout | flow |
| the logic's flow: worst hold slack at the fast / slow library corner (ps); the fast corner's hold after the clock tree, where the flow would stop below zero (design review Q1) | +6.6 / +39.2; +10.1 |  |  |  | >= 0 (flow_hold_slack, flow_hold_slack_slow) | layout | flow |
| the logic's flow: the detailed router's violations; cells; cell / core area (um2); CPU-s and minutes (eight threads beside the other benches) | 0; 31,688; 4,163 / 7,872; 6,912 and 1698.7 s (budget 4,500 and 25 minutes: pending budget_flow_cpu) |  |  |  |  | 0 (flow_drc) | layout | flow |
| the logic's flow: the decisions' paths alone (from the D ports, input delay 75 / 20 ps after CKRk's rise), worst setup slack at the slow / fast library corner; worst hold slack at the slow / fast (ps; by hand, 2026-12-23, OpenSTA's find_timing_paths on run CI-4812888's final database with the 5 % derate, each corner alone) | +69.3 / +50.5; +39.2 / +87.5 |  |  |  | >= 0 (inside flow_setup_slack and the other three rows) | layout | flow, by hand |
| the logic's flow: points of the routed netlist that differ from the synthesised one (the own check in place of LVS; note "Flow: the netlists' equivalence in place of LVS") | 0 of 18,733 |  |  |  | 0 (flow_equiv) | layout | flow |
| the logic's cells after synthesis (Yosys, generic, the logic bench; note "logic: the nearer code") | 21,351 |  |  |  | - | logic | logic |
| Sdd21 loss at 8 GHz (dB); FEXT A / B (dB) | 14.27; -29.57 / -29.57 |  |  |  | 14.0..14.5; -30..-29 | bench model | channel |
| ladder pulse against FFT of S21 (% of peak); launch (mVppd) | 0.029; 800 |  |  |  | <= 2; 800..820 | bench model | channel |

**With every wire load doubled** (the stand-in for layout; the offset row from run CI-b3cf160, the others from run
CI-f2f324f and the attribution runs named in note "wl 2: what the parasitics move"):

| figure | wl 1 | wl 2 | change | nets that carry it |
|---|---|---|---|---|
| worst offset after trim, tt / ss / ff (mV; run CI-b3cf160) | 35.75 / 34.75 / 36.25 | 33.25 / 33.25 / 34.75 | -2.5 / -1.5 / -1.5 | not separated: every sacmp wire load doubles at once; the worst of each is at an outer position (position 4: 1.25 / 2.25 / 1.75 against 2.25 / 2.75 / 1.75 mV); on the resistor-unit trim before it +5.5 / +16.0 / +3.0 (run CI-bf8ad35) |
| largest trim step at ss (ps) | 1.18 | 1.30 | +0.12 | ckbuf's unit capacitors' bottom-plate wires (+0.13 alone) and its starved and inner nodes (+0.08 alone) |
| trim range at ff (ps) | 47.2 | 53.6 | +6.4 | at ss: bottom plates alone +2.0, ckbuf's inner nodes alone +1.8 of +3.8 |
| eye height at ss (mV; runs CI-ba0c749 and CI-fa1d85c, the logic's trims) | 77.0 | 88.8 | +11.9 | the clock path and the training: the logic's trims 46 46 47 47 to 40 39 39 40, PH0 to INT 110.1 to 117.1 ps (the model over the same bits: 78.7 to 97.2 mV); with the model's codes in run CI-f2f324f 89.0 to 91.0 (centre codes 48-49 to 41-43, PH0 to INT 113.1 to 119.3 ps); the integrator's held nodes gain 0.5 fF of wire against ~31 fF (an estimate: ~2 % of gain) |

Nothing here is `SIGNOFF PASS`, the only verdict that is signed off; what is unmet or unbuilt stands in `signoff/pending`, which CI prints after the verdict. The history of the sign-off's runs and where their CPU goes are in the note "CI: where the CPU goes".

## Set up and run on a fresh machine

```
make lane     # set up (Python venv from requirements.txt) and run the whole lane in transistors at tt
make test     # set up, run the tests (tests/), then the sign-off: signoff run signoff/lane.toml; print signoff/pending
```

`make sim BENCH=model CORNER=ss` runs one bench at one corner; `make plots` remakes the committed plots;
`make clean` removes build/. CI (`.ci/run`) runs `make test` on a fresh clone and prints its wall and CPU
time. `make lane` runs the sign-off's lane bench at tt, which also runs its wl 2 variant (eight decks).

The project needs these tools on PATH: **`signoff`**, the project's sign-off command (its last line is the
verdict: only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item stands in
`signoff/pending` with its reason), **ngspice** 45 with OSDI, **Verilator** 5 and **Yosys** (with
`read_slang` built in) with g++ for the logic bench, **Icarus Verilog** 13 (`iverilog`, `vvp`) for its reset
test, **OpenVAF** (`openvaf`) for the offset bench's compiled loop, **OpenROAD** with OpenROAD-flow-scripts and its asap7 platform in `$FLOW_HOME` (default /opt/orfs/flow),
`tclsh` and GNU `time` for the flow bench, GNU make and Python 3.11; and the ASAP7 kit under `$PDK_ROOT`
(models in `$PDK_ROOT/asap7/models`). `.ci/run` checks each (it installs GNU `time` from Debian's packages
where it is missing) and installs the Python packages (pinned in requirements.txt) into a venv. `make flow`
runs the flow alone and draws doc/plots/logic_layout.png.

## Layout of the repository

| path | what |
|---|---|
| `spice/{rx_term,rx_bias,ctle,integ,ladder,sacmp,ckbuf,phgen}.sp` | the leaf blocks in transistors, one a file, sizes explained beside the devices |
| `spice/slice.sp`, `spice/rx_afe.sp` (from `spice/rx_afe.py`) | hierarchy with the wire loads of the nets that join cells |
| `spice/behavioural/` | the fast behavioural view of each leaf block, same ports; never signed off |
| `rtl/` | the logic, one module a file; `rtl/README.md`: ports, clocks, resets, register map, bring-up |
| `model/` | the statistical model: `pulse.py` (channel, transmitter, pads), `blocks.py` (its ngspice runs), `stateye.py` (the eye's equations), `__init__.py` (build, centre codes, held values, figures), `export_logic.py` (the four slices' table at any corner: the logic bench's at tt, the lane's training at its corner); `channel.py` generates `bench/channel.sp` |
| `bench/channel.py`, `bench/channel.sp`, `bench/tx.py` | channel and transmitter bench models and their bench |
| `bench/lane.py`, `bench/prbs.py`, `bench/lane_compare.py` | the lane bench (model first, four decks, PRBS7 with both aggressors, checker, eye, energy, model gap); a pairing of two lane runs' held values and codes |
| `bench/model.py` | the model bench: statistical eye, centre codes, noise terms |
| `bench/flash.py` | the flash bench: each comparator's trip bisected in the slice's own load |
| `bench/offset.py` | the offset bench: 200 comparators a corner with the stated mismatch, the logic's trim search one decision a step, trips before trim and, after CAL is released, at the search's code c and at c - 1 and c + 1 (the nearer of c and c + 1 kept, as offset_cal keeps it; each seed's steps printed); the deck's loop is one compiled Verilog-A module a comparator (OpenVAF); beside the seeds, the trim's range in use at the taps of positions 1, 4 and 7 |
| `bench/residue.py` | the residue bench, run by hand outside CI: slice 0 with its CTLE, mismatch on all three, the IOS and OS searches in CAL one decision a step, trips after CAL is released, one deck a seed |
| `bench/trim.py` | the trim bench: slice 0's clock path over the 64 trim codes (range, steps, window width) and the whole slice at codes 0 and 63 (the R4 guard) |
| `flow/` | the logic's OpenROAD flow on the ASAP7 platform (`tclsh flow/flow.tcl`, the sign-off's bench `flow`; flow/README.md): the driver, the design configuration, the SDC, the fast corner's hold after the clock tree (`flow/cts_timing.tcl`: the flow stops there when it is below zero), the figures of each library corner, the layout picture |
| `bench/faults/` | the planted faults of the sign-off (`[[fault]]`): patches applied to a copy, each opening with the words that it is a deliberate test bug |
| `bench/crossed.py` | the crossed corners, run by hand outside CI: each leaf block's bench at the crossings of the specification's ranges beside ss and ff, and their table (note "crossed corners") |
| `bench/logic.py`, `bench/logic/`, `bench/logic_reset.py` | the logic bench: lint, synthesis, netlist cases, the Verilator testbench with a slice model from `slice_tt.tsv` (generated by `model/export_logic.py`), and the Icarus reset test (`bench/logic/tb_reset.sv`); `bench/train.py` (the logic's training on a slice table: the lane's trims); `bench/eyescan.py` with `bench/logic/tb_eye_scan.sv` (rtl/eye_scan replayed on slice 0's recorded decisions) |
| `bench/eyemap.py` | the eye-map bench: slice 0 at the model's centre and edge codes, one transistor deck a code with slices 1-3 as their loads, replayed into rtl/eye_scan beside the model's eye; `make eyemap-full` runs all 64 codes at tt |
| `bench/blocks/` | block benches: `python3 bench/blocks/NAME.py --corner tt`; `ladder.py --cal-only` is also the sign-off's bench `ladder` |
| `signoff/lane.toml`, `signoff/lane.limits.toml` (locked), `signoff/pending` | sign-off configuration, the specification's check, what is open |
| `doc/design_review.rst` | the review table: each design-review finding with its severity, the fix, the test or run that covers it, and its state |
| `doc/datasheet.md`, `doc/datasheet.py` | the datasheet: pins, registers, bring-up, every specification figure at each corner tagged model or schematic; its tables generated by doc/datasheet.py from a sign-off run (`make datasheet RUN=CI-<commit>`) |
| `tests/` | the tests of the project's own measurements (pytest, seconds, no simulation; pending measurement_tests_rest lists those not tested yet): a known answer, the worst in both orders, a missing or garbled input that must fail; `tests/cases/` holds the inputs the project writes; `make unit` runs them alone |
| `doc/notes/` | design failures met, each with its cause and fix |
| `doc/plots/` | channel loss and pulse check; the lane's eye at tt; the statistical eye and bathtub at tt; the flash's thresholds at tt; the eye map at tt (the logic's beside the model's); the training trace of the logic bench; the trim's delay and step against code at ss and ff, wl 1 and 2 |
