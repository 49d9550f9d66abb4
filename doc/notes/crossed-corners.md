# Crossed corners: each leaf block's bench at the crossings of the specification's ranges

Issue "Crossed corners" (with "Corners and the doubled wire loads", deliverable 4). The locked corners tie
slow transistors to low supply, 100 C and slow passives (ss) and fast transistors to high supply, 0 C and
fast passives (ff). The specification's ranges (0.7 V +- 5 %, 0 to 100 C, the kit's tt/ss/ff models,
resistors and capacitors +- 15 %) also allow the crossings below; each leaf block's block bench was run
once at each, outside CI, beside the nearest locked corner. The locked corners stay as they are.

**Run.** By hand on 2026-12-20, 09:20 to 10:33 UTC (the split runs of two notes until 10:38), one bench
at a time (each at most two ngspice runs), with the committed netlists (SHA-1 in the tables; none changed
during a run; the lead reruns a block whose netlist has changed since):

    .venv/bin/python bench/crossed.py                                  # four crossings, ref_ss, ref_ff
    .venv/bin/python bench/crossed.py --corners xss_cold_fast_rc       # the added crossing
    .venv/bin/python bench/crossed.py --corners ref_tt                 # each bench at tt: its CPU
    .venv/bin/python bench/crossed.py --table-only --table FILE        # the tables below

`bench/crossed.py --blocks integ,ckbuf [--corners ...]` reruns some blocks and keeps the others' results
(build/crossed/results.json). Each bench runs as it would by hand at a corner of its own name: for a block
NAME at a corner, `SIGNOFF_CORNER=<name> SIGNOFF_PROCESS=<p> SIGNOFF_VDD=<v> SIGNOFF_TEMP=<t>
SIGNOFF_RSCALE=<r> SIGNOFF_CSCALE=<c> SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/NAME.py`
(sacmp with `--quick`; every other bench with its defaults: ckbuf over all 64 codes, phgen at codes 0, 32
and 63, ladder with its CAL case), SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR unset; the bench's
common code then writes the corner's header from those values and reads spice/. The references run under
the names ref_ss, ref_ff and ref_tt with the locked table's values, so their run folders are their own; the
sacmp bench away from a corner named ss also bisects and times one comparator at the locked ss
(`sacmp.resolve_2mv_ss_ps`, 58.53 ps in every run).

**Crossings** (wl = 1 in each): 1 xss_cold (slow and cold), 2 xff_hot_lowv (fast and hot at low supply),
3 xss_fast_rc (slow transistors with fast passives), 4 xff_slow_rc (fast transistors with slow passives),
as the issue gives them, and one added, xss_cold_fast_rc (ss, 0 C, 0.665 V, rscale = cscale = 0.85):
sacmp's trim range fell inside +-100 mV both at xss_cold and at xss_fast_rc, so the corner that joins the
two was a clear risk (it gives 91.18 mV).

**How the tables judge.** "works": the bench exits 0 (every measure found, every run converged) and the
block's function holds: rx_term 100 ohm x rscale; rx_bias VCMT within 10 mV of 5/7 vdd, VCMH within 10 mV
of 0.45 V x vdd/0.7, each LSB within 10 % of its value x vdd/0.7 (the strings run off VDDA), the CTLE's
output CM within 10 mV of VCMT, the VBCK diode at 8-12 uA; ctle output CM within 20 mV of its input CM;
integ CM loop within 5 mV of its end value for the last two of 16 cycles, held CM 0.35-0.55 V, gain at
G 10 above 0.3, IOS trim monotonic; ladder taps within 1 mV; sacmp decides 2 mV within half a period;
ckbuf delay follows the code; phgen window within 15 ps of a UI and CKC after INT's fall. The budgets are
the architecture's (section 2; the window width from section 1) and, for the ladder's CAL case, the
project's sign-off rows cal_residual, cal_vcmh_shift, cal_m_shift and cal_settle. Each budget is judged at
every corner, as the pending list judges the block budgets, whatever corner the architecture states it at
(named beside it); the power budgets, stated at tt, are shown and marked where above, not judged. A miss is
**bold**.

## Tables

| corner | transistors | temp (C) | vdd (V) | rscale = cscale | wl | what |
|---|---|---|---|---|---|---|
| xss_cold | ss | 0 | 0.665 | 1.15 | 1 | slow and cold |
| xss_fast_rc | ss | 100 | 0.665 | 0.85 | 1 | slow transistors, fast passives |
| xss_cold_fast_rc | ss | 0 | 0.665 | 0.85 | 1 | slow and cold, fast passives (added: sacmp's trim range) |
| ref_ss | ss | 100 | 0.665 | 1.15 | 1 | locked corner ss (reference) |
| xff_hot_lowv | ff | 100 | 0.665 | 0.85 | 1 | fast and hot at low supply |
| xff_slow_rc | ff | 0 | 0.735 | 1.15 | 1 | fast transistors, slow passives |
| ref_ff | ff | 0 | 0.735 | 0.85 | 1 | locked corner ff (reference) |

### rx_term

| figure | budget | xss_cold | xss_fast_rc | xss_cold_fast_rc | ref_ss | xff_hot_lowv | xff_slow_rc | ref_ff |
|---|---|---|---|---|---|---|---|---|
| works | bench exits 0; function checks | yes | yes | yes | yes | yes | yes | yes |
| rdiff_ohm (DC) | 2 x 50 ohm x rscale | 115 | 85 | 85 | 115 | 85 | 115 | 85 |
| rcm_ohm (DC) | 25 ohm x rscale | 28.75 | 21.25 | 21.25 | 28.75 | 21.25 | 28.75 | 21.25 |
| zdiff_8g_ohm | - (150 fF pad a side) | 101.7 | 81.55 | 81.55 | 101.7 | 81.55 | 101.7 | 81.55 |
| sdd11_8g_db | - | -12.12 | -15.09 | -15.09 | -12.12 | -15.09 | -12.12 | -15.09 |
| ngspice CPU (s) | - | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| run (UTC) | - | 09:29 | 09:46 | 10:23 | 10:04 | 09:38 | 09:55 | 10:12 |

Netlists read (SHA-1, first run of the row): rx_term ad3950f053. Command, corner xss_cold: `SIGNOFF_CORNER=xss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RSCALE=1.15 SIGNOFF_CSCALE=1.15 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/rx_term.py`

CPU at tt (ref_tt, 2026-12-20 10:39:46 UTC): 0 ngspice CPU-s, 0.3 s wall.

### rx_bias

| figure | budget | xss_cold | xss_fast_rc | xss_cold_fast_rc | ref_ss | xff_hot_lowv | xff_slow_rc | ref_ff |
|---|---|---|---|---|---|---|---|---|
| works | bench exits 0; function checks | yes | yes | yes | yes | yes | yes | yes |
| vcmt_v | 0.50 V at 0.7 V (5/7 vdd) | 0.475 | 0.475 | 0.475 | 0.475 | 0.475 | 0.525 | 0.525 |
| ls2.vcmh_v | about 0.45 V at 0.7 V | 0.427 | 0.425 | 0.426 | 0.426 | 0.427 | 0.473 | 0.473 |
| ls2.lsb_mv | 60 mV at 0.7 V (LS 10) | 56.83 | 55.71 | 56.11 | 56.52 | 56.83 | 63.78 | 63.3 |
| max over LS of abs(lsb_err_mv) | - (the strings track vdd) | 3.568 | 5.034 | 4.49 | 3.985 | 3.606 | 4.65 | 4.02 |
| ctle_outcm_v - vcmt_v (mV) | 0 (VBN servo) | 2.375 | 3.225 | 4.377 | -0.169 | -5.346 | -6.206 | -3.823 |
| vbck_diode_ua | 10 uA (ckbuf contract) | 9.319 | 9.665 | 9.319 | 9.665 | 10.69 | 10.79 | 10.79 |
| max over LS of abs(cal_vcmh_shift_mv) | <= 2 mV (design review P4) | 0.00408 | 0.115 | 0.00401 | 0.169 | 0.199 | 0.006 | 0.00554 |
| max over LS of cal_ends_off_vcmh_mv | - (V4: ladders on VCMH) | 3.84e-05 | 0.00668 | 3.7e-05 | 0.00738 | 0.00725 | 5.83e-05 | 5.7e-05 |
| settle.worst_dev_after_1ns_mv | - (R1) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| power_own_max_uw | <= 150 uW at tt | 67.03 | 84.66 | 84.62 | 67.3 | 87.28 | 82.99 | 105.2 |
| ngspice CPU (s) | - | 7 | 6.2 | 7.9 | 5.4 | 7.7 | 7.3 | 7 |
| run (UTC) | - | 09:29 | 09:46 | 10:23 | 10:04 | 09:38 | 09:55 | 10:12 |

Netlists read (SHA-1, first run of the row): ctle d43da5386d, rx_bias b260113af2, rx_term ad3950f053. Command, corner xss_cold: `SIGNOFF_CORNER=xss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RSCALE=1.15 SIGNOFF_CSCALE=1.15 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/rx_bias.py`

CPU at tt (ref_tt, 2026-12-20 09:20:20 UTC): 7.8 ngspice CPU-s, 8.2 s wall.

### ctle

| figure | budget | xss_cold | xss_fast_rc | xss_cold_fast_rc | ref_ss | xff_hot_lowv | xff_slow_rc | ref_ff |
|---|---|---|---|---|---|---|---|---|
| works | bench exits 0; function checks | yes | yes | yes | yes | yes | yes | yes |
| peaking_db (EQ 3, 8 GHz) | >= 8 dB | 9.736 | **6.049 (miss)** | **6.176 (miss)** | 9.129 | 8.136 | 12.26 | 9.246 |
| bw_ghz (least over EQ) | >= 12 GHz | 35.46 | 47.91 | 49.42 | 34.46 | 50.14 | 37.7 | 52.75 |
| gain_dc_db (EQ 3) | - | -2.643 | -2.496 | -1.642 | -3.283 | -3.688 | -3.74 | -3.661 |
| out_cm_v | - (= VCMT) | 0.477 | 0.478 | 0.479 | 0.475 | 0.47 | 0.519 | 0.521 |
| step.compression_db | - | -0.356 | -1.051 | -1.106 | -0.572 | -0.537 | -0.155 | 0.0447 |
| lin.max_dev_mv | - | 11.15 | 32.45 | 37.58 | 16.57 | 14.92 | 4.387 | 4.605 |
| cal_leak_pct | - | 64.93 | 74.53 | 71.47 | 68.38 | 64.16 | 50.02 | 57.52 |
| noise_out_mv_rms | - | 0.73 | 0.687 | 0.614 | 0.811 | 0.736 | 0.8 | 0.678 |
| power_mw | <= 3.0 mW at tt | 0.542 | 0.731 | 0.726 | 0.55 | 0.764 | 0.691 | 0.924 |
| ngspice CPU (s) | - | 11.6 | 12.9 | 18.4 | 10.4 | 12.9 | 13.2 | 11.7 |
| run (UTC) | - | 09:29 | 09:46 | 10:23 | 10:04 | 09:38 | 09:55 | 10:12 |

Netlists read (SHA-1, first run of the row): ctle d43da5386d, rx_bias b260113af2, rx_term ad3950f053. Command, corner xss_cold: `SIGNOFF_CORNER=xss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RSCALE=1.15 SIGNOFF_CSCALE=1.15 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/ctle.py`

CPU at tt (ref_tt, 2026-12-20 09:20:28 UTC): 13.2 ngspice CPU-s, 13.5 s wall.

### integ

Rerun on the integrator of commit 0f58c28 (local drivers, INTI's rise ~8 ps late; integ block bench reading 15 ps
after INTI's fall): `python3 bench/crossed.py --blocks integ`, 2026-12-20 17:01-17:14 UTC. The integrator works at every
crossing; droop + kickback misses its 5 mV only at the locked ff, as before.

| figure | budget | xss_cold | xss_fast_rc | xss_cold_fast_rc | ref_ss | xff_hot_lowv | xff_slow_rc | ref_ff |
|---|---|---|---|---|---|---|---|---|
| works | bench exits 0; function checks | yes | yes | yes | yes | yes | yes | yes |
| gain_g10 | - | 0.637 | 0.685 | 0.796 | 0.541 | 0.652 | 0.976 | 1.064 |
| long run at G 10 (LSB of 60 mV) | near 3.5 LSB | 2.653 | 2.854 | 3.317 | 2.252 | 2.717 | 4.067 | 4.433 |
| compression_at_240mv_db | linear (1 dB) to +-240 mV held | -0.098 | -0.653 | -0.278 | -0.825 | 0.365 | -0.128 | 0.073 |
| residue_pct | <= 2 % | 0.22 | 0.223 | 0.05 | 0.772 | 0.035 | 0.003 | 0.008 |
| droop_kick_mv | <= 5 mV | 3.87 | 3.63 | 4.15 | 3.61 | 3.72 | 4.94 | **5.95 (miss)** |
| held_cm_v | >= 0.40 V (at ss) | 0.488 | 0.461 | 0.46 | 0.487 | 0.445 | 0.462 | 0.434 |
| held_cm_zero_v | - (VCMH 0.45 V) | 0.498 | 0.462 | 0.461 | 0.494 | 0.441 | 0.462 | 0.435 |
| cm_settle_cycles | - | 14 | 12 | 12 | 14 | 6 | 13 | 7 |
| trim_min_mv / trim_max_mv | - | -37.94 / 35.58 | -32.3 / 30.29 | -31.3 / 29.35 | -38.46 / 36.07 | -48.24 / 45.23 | -45.14 / 42.33 | -40.43 / 37.91 |
| trim_monotonic | - | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| power_mw | <= 0.2 mW at tt | 0.0587 | 0.057 | 0.058 | 0.0575 | 0.0711 | 0.105 | 0.0998 |
| ngspice CPU (s) | - | 146.2 | 160.1 | 174.2 | 259.5 | 180.6 | 175.1 | 196.5 |
| run (UTC) | - | 17:01 | 17:04 | 17:07 | 17:09 | 17:03 | 17:06 | 17:11 |

Netlists read (SHA-1, first run of the row): integ c1516e864e. Command, corner xss_cold: `SIGNOFF_CORNER=xss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RSCALE=1.15 SIGNOFF_CSCALE=1.15 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/integ.py`

CPU at tt (ref_tt, 2026-12-20 09:20:42 UTC): 143.2 ngspice CPU-s, 88.6 s wall.

### ladder

| figure | budget | xss_cold | xss_fast_rc | xss_cold_fast_rc | ref_ss | xff_hot_lowv | xff_slow_rc | ref_ff |
|---|---|---|---|---|---|---|---|---|
| works | bench exits 0; function checks | yes | yes | yes | yes | yes | yes | yes |
| tap_error_max_uv | - | 8.28 | 6.12 | 6.12 | 8.28 | 6.12 | 8.28 | 6.12 |
| tap_kick_all_mv | - (taps decoupled) | 0.368 | 0.511 | 0.493 | 0.38 | 0.69 | 0.521 | 0.692 |
| cal_residual_max_mv | <= 1 mV (row cal_residual) | 0 | 0.0017 | 0 | 0.0017 | 0.0016 | 0 | 0 |
| cal_vcmh_shift_mv | <= 2 mV (row cal_vcmh_shift) | 0.235 | 0.178 | 0.174 | 0.329 | 0.234 | 0.203 | 0.123 |
| cal_m_shift_max_mv | <= 2 mV (row cal_m_shift) | 0.181 | 0.0742 | 0.129 | 0.141 | 0.0869 | 0.202 | 0.163 |
| cal_settle_ns | <= 512 ns (row cal_settle) | 185.7 | 107.2 | 106.5 | 186.2 | 105.3 | 193.2 | 109.1 |
| power_mw | <= 0.05 mW at tt | 0.00313 | 0.00424 | 0.00424 | 0.00313 | 0.00424 | 0.00313 | 0.00424 |
| ngspice CPU (s) | - | 197.7 | 171.9 | 202.9 | 168.6 | 181.3 | 168.7 | 169.5 |
| run (UTC) | - | 09:31 | 09:48 | 10:25 | 10:05 | 09:40 | 09:57 | 10:14 |

Netlists read (SHA-1, first run of the row): ladder 2a6ec53c0b, rx_bias b260113af2, sacmp 58af4f405d. Command, corner xss_cold: `SIGNOFF_CORNER=xss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RSCALE=1.15 SIGNOFF_CSCALE=1.15 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/ladder.py`

CPU at tt (ref_tt, 2026-12-20 09:22:10 UTC): 170.9 ngspice CPU-s, 108 s wall.

### sacmp

| figure | budget | xss_cold | xss_fast_rc | xss_cold_fast_rc | ref_ss | xff_hot_lowv | xff_slow_rc | ref_ff |
|---|---|---|---|---|---|---|---|---|
| works | bench exits 0; function checks | yes | yes | yes | yes | yes | yes | yes |
| sacmp.trip_code32_mv | - | 0.02 | 0.04 | 0.02 | 0.04 | 0 | 0 | 0 |
| sacmp.hysteresis_mv | - | 0.15 | 0.48 | 0.15 | 0.48 | 0.26 | 0.04 | 0.04 |
| sacmp.trim_min_mv | <= -100 mV (range) | **-96.44 (miss)** | -101.3 | **-92.99 (miss)** | -105.3 | -103.5 | -108.8 | -105 |
| sacmp.trim_max_mv | >= +100 mV (range) | **94.45 (miss)** | **99.66 (miss)** | **91.18 (miss)** | 103.4 | 101.8 | 106.3 | 102.7 |
| resolve at 2 mV, this corner (ps) | <= 60 ps (at ss) | 55.96 | 55.03 | 52.35 | 58.53 | 39.61 | 34.16 | 31.86 |
| sacmp.kick_node_mv | <= 5 mV | 4.492 | **5.028 (miss)** | 4.54 | 4.927 | **7.016 (miss)** | **6.7 (miss)** | **6.315 (miss)** |
| sacmp.cal_error_mv | - | 0.37 | 0.44 | 0.4 | 0.4 | 0.22 | 0.15 | 0.18 |
| max abs(threshold_err_j1, _j7) (mV) | - | 0.65 | 0.78 | 1.18 | 1.35 | 2.96 | 4.61 | 2.67 |
| sacmp.ck_cap_ff | - (CK-pin contract 1.65 fF) | 1.446 | 1.544 | 1.515 | 1.474 | 1.905 | 1.814 | 1.906 |
| sacmp.power_mw | <= 0.05 mW at tt | 0.0253 | 0.025 | 0.0232 | 0.0269 | 0.0285 | 0.0337 | 0.0311 |
| ngspice CPU (s) | - | 188.1 | 184.4 | 208.7 | 185.5 | 162.5 | 205.9 | 184.7 |
| run (UTC) | - | 09:33 | 09:50 | 10:27 | 10:07 | 09:42 | 09:58 | 10:16 |

Netlists read (SHA-1, first run of the row): sacmp 58af4f405d. Command, corner xss_cold: `SIGNOFF_CORNER=xss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RSCALE=1.15 SIGNOFF_CSCALE=1.15 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/sacmp.py --quick`

CPU at tt (ref_tt, 2026-12-20 09:23:58 UTC): 176.2 ngspice CPU-s, 116.8 s wall.

### ckbuf

| figure | budget | xss_cold | xss_fast_rc | xss_cold_fast_rc | ref_ss | xff_hot_lowv | xff_slow_rc | ref_ff |
|---|---|---|---|---|---|---|---|---|
| works | bench exits 0; function checks | yes | yes | yes | yes | yes | yes | yes |
| range_ps | >= 36 ps (at ff) | 60 | 51.07 | 51.2 | 58.27 | 46.97 | 62.24 | 49.76 |
| step_max_ps | <= 2.5 ps (at ss) | 1.149 | 0.941 | 0.956 | 1.199 | 0.837 | 1.156 | 0.898 |
| step_min_ps | > 0 (monotonic) | 0.568 | 0.571 | 0.527 | 0.612 | 0.495 | 0.495 | 0.45 |
| stage_ps | <= 35 ps (at ss, code 63, wl 2) | 23.78 | 21.56 | 20.49 | 24.84 | 20.89 | 27.85 | 22.63 |
| slew_ps | <= 50 ps (10-90 %) | 16.32 | 19.65 | 16.04 | 20.05 | 15.52 | 12.57 | 12.33 |
| rise_fall_ps | <= 1 ps | 0.15 | 0.54 | 0.387 | **1.337 (miss)** | 0.338 | 0.652 | 0.57 |
| delay_code0_ps | - | 40.41 | 44.42 | 40.39 | 44.43 | 35.59 | 30.43 | 30.37 |
| power_mw (code 32) | <= 0.15 mW at tt | 0.111 | 0.0987 | 0.0951 | 0.115 | 0.111 | 0.153 (above the tt budget) | 0.132 |
| power_code63_mw | <= 0.15 mW at tt | 0.177 (above the tt budget) | 0.153 (above the tt budget) | 0.151 (above the tt budget) | 0.177 (above the tt budget) | 0.169 (above the tt budget) | 0.243 (above the tt budget) | 0.205 (above the tt budget) |
| ngspice CPU (s) | - | 154.2 | 148 | 168.4 | 144 | 115.1 | 149.1 | 162.1 |
| run (UTC) | - | 09:35 | 09:52 | 10:29 | 10:09 | 09:44 | 10:01 | 10:18 |

Netlists read (SHA-1, first run of the row): ckbuf 69f3f5310e, phgen 8fe4f690e1. Command, corner xss_cold: `SIGNOFF_CORNER=xss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RSCALE=1.15 SIGNOFF_CSCALE=1.15 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/ckbuf.py`

CPU at tt (ref_tt, 2026-12-20 09:25:55 UTC): 147.4 ngspice CPU-s, 147.7 s wall.

### phgen

| figure | budget | xss_cold | xss_fast_rc | xss_cold_fast_rc | ref_ss | xff_hot_lowv | xff_slow_rc | ref_ff |
|---|---|---|---|---|---|---|---|---|
| works | bench exits 0; function checks | yes | yes | yes | yes | yes | yes | yes |
| width_err_ps | <= 3 ps (section 1: every corner and code) | 0.216 | 0.214 | 0.0682 | 0.214 | 0.599 | 0.767 | 0.731 |
| width_min_ps | - | 62.51 | 62.29 | 62.51 | 62.29 | 63.1 | 63.19 | 63.19 |
| edge_mismatch_ps | <= 1 ps | 0.0113 | 0.216 | 0.0088 | 0.216 | 0.595 | 0.689 | 0.688 |
| int_to_ckc_ps | >= 15 ps (at ff; R4) | 47 | 51.08 | 47 | 51.08 | 36.92 | 30.59 | 30.6 |
| ckc_rise_ps | - | 29.21 | 34.1 | 29.21 | 34.1 | 22.94 | 18.13 | 18.13 |
| ph_to_int_ps (code 32) | - | 89.46 | 92.3 | 85.77 | 95.8 | 74.59 | 73.02 | 67.65 |
| power_mw | <= 0.1 mW at tt | 0.0422 | 0.0434 | 0.0425 | 0.0437 | 0.0471 | 0.0572 | 0.0573 |
| ngspice CPU (s) | - | 56.9 | 46.7 | 53 | 33.9 | 49.1 | 42.1 | 55.3 |
| run (UTC) | - | 09:37 | 09:54 | 10:32 | 10:12 | 09:45 | 10:03 | 10:20 |

Netlists read (SHA-1, first run of the row): ckbuf 69f3f5310e, phgen 8fe4f690e1. Command, corner xss_cold: `SIGNOFF_CORNER=xss_cold SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RSCALE=1.15 SIGNOFF_CSCALE=1.15 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/phgen.py`

CPU at tt (ref_tt, 2026-12-20 09:28:23 UTC): 44.2 ngspice CPU-s, 44.6 s wall.

### CPU

| corner | ngspice CPU-s, eight benches | wall s |
|---|---|---|
| ref_tt | 703 | 528 |
| xss_cold | 749 | 564 |
| xss_fast_rc | 718 | 516 |
| xss_cold_fast_rc | 803 | 574 |
| ref_ss | 674 | 511 |
| xff_hot_lowv | 666 | 486 |
| xff_slow_rc | 731 | 538 |
| ref_ff | 711 | 538 |

### Blocks that stop working

- none

### Budgets missed at a crossing

- ctle at xss_fast_rc: peaking_db (EQ 3, 8 GHz) = 6.049 (miss) against >= 8 dB; ref_ss: 9.129
- ctle at xss_cold_fast_rc: peaking_db (EQ 3, 8 GHz) = 6.176 (miss) against >= 8 dB; ref_ss: 9.129
- sacmp at xss_cold: sacmp.trim_min_mv = -96.44 (miss) against <= -100 mV (range); ref_ss: -105.3
- sacmp at xss_cold_fast_rc: sacmp.trim_min_mv = -92.99 (miss) against <= -100 mV (range); ref_ss: -105.3
- sacmp at xss_cold: sacmp.trim_max_mv = 94.45 (miss) against >= +100 mV (range); ref_ss: 103.4
- sacmp at xss_fast_rc: sacmp.trim_max_mv = 99.66 (miss) against >= +100 mV (range); ref_ss: 103.4
- sacmp at xss_cold_fast_rc: sacmp.trim_max_mv = 91.18 (miss) against >= +100 mV (range); ref_ss: 103.4
- sacmp at xss_fast_rc: sacmp.kick_node_mv = 5.028 (miss) against <= 5 mV; ref_ss: 4.927
- sacmp at xff_hot_lowv: sacmp.kick_node_mv = 7.016 (miss) against <= 5 mV; ref_ff: 6.315 (miss)
- sacmp at xff_slow_rc: sacmp.kick_node_mv = 6.7 (miss) against <= 5 mV; ref_ff: 6.315 (miss)

## What failed, and why each is listed

No block stops working at any crossing: every bench converged, measured everything and kept its block's
function (tables above). Budgets missed at a crossing, all in blocks that other helpers are changing now
(integ, ctle, sacmp, ckbuf, phgen are not edited here), so each is listed, not mended:

1. **ctle, 8 GHz peaking at EQ 3**: 6.049 dB at xss_fast_rc and 6.176 dB at xss_cold_fast_rc against
   >= 8 dB (ss 9.129 dB). The resistors' spread with slow transistors: note "ctle: 8 GHz peaking 6.0 dB
   with slow transistors and fast passives". Command: `SIGNOFF_CORNER=xss_fast_rc SIGNOFF_PROCESS=ss
   SIGNOFF_VDD=0.665 SIGNOFF_TEMP=100 SIGNOFF_RSCALE=0.85 SIGNOFF_CSCALE=0.85 SIGNOFF_WL=1 SIGNOFF_SEED=1
   .venv/bin/python bench/blocks/ctle.py`.
2. **sacmp, trim range**: -96.44 / +94.45 mV at xss_cold, +99.66 mV at xss_fast_rc, -92.99 / +91.18 mV at
   xss_cold_fast_rc against >= +-100 mV (ss -105.3 / +103.4 mV). The capacitors' spread and the cold:
   note "sacmp: trim range inside +-100 mV at ss when cold or with fast capacitors". Command as above with
   the crossing's values and `bench/blocks/sacmp.py --quick`.
3. **sacmp, kickback on a 10 fF held node**: 7.016 mV at xff_hot_lowv, 6.700 mV at xff_slow_rc, 5.028 mV
   at xss_fast_rc against <= 5 mV (ff 6.315, ss 4.927, tt 5.417 mV: already a pending miss at tt and ff).
   Note "sacmp: kickback above 5 mV at the fast crossings".

Misses at the locked corners only, already in the pending list and not larger at any crossing: ckbuf
rise-fall 1.337 ps at ss (crossings 0.15-0.65 ps); integ droop + kickback 6.69 mV at ff (crossings 3.52-4.63
mV).

rx_term, rx_bias and ladder (the blocks this task may mend) work and meet their budgets at every crossing,
so none was changed: the lane's operating levels (VCMT, VCMH, VRT, VRB) are as committed.

## Seen at the crossings, no budget missed

- integ: the held CM at zero input sits 46 mV above the bench's VCMH (0.45 V) at xss_cold (0.4956 V),
  as at ss (0.4928 V): the integrator's CM against the ladder's centre is what the pending flash-threshold
  row names; cold ss is no worse than ss. The long run at G 10 lands at 2.6-3.3 LSB at xss_cold,
  xss_fast_rc, xss_cold_fast_rc and xff_hot_lowv (ss 2.37) and 3.92 LSB at xff_slow_rc (ff 4.09): inside
  the locked corners' spread.
- The clock path (ckbuf + phgen at code 32, PH pin to INT rise) takes 73.0-92.3 ps at the crossings,
  inside the locked corners' 67.6 (ff) to 95.8 ps (ss); the window width stays within 0.77 ps of a UI and
  CKC follows INT's fall by 30.6 ps or more.
- sacmp's CK pin draws 1.81-1.91 fF at the ff crossings and at ff (1.65 fF at tt, the contract phgen's CKC
  driver is sized for); the phgen bench loads CKC with the contract's 7 x 1.65 fF, so its figures at ff and
  at the ff crossings are for a CKC load 9-13 % lighter than the comparators draw there (`phgen.py
  --sacmp` loads it with seven comparators; not run here).
- ckbuf draws 0.153 mW at code 32 and 0.243 mW at code 63 at xff_slow_rc (tt budget 0.15 mW; the code 63
  figure is above it at every corner, pending at tt).
- rx_bias: the CTLE's output CM sits 6.2 mV below VCMT at xff_slow_rc (-3.8 mV at ff; +3.2 and +4.4 mV
  at xss_fast_rc and xss_cold_fast_rc); the LSB at LS 10 is 55.71 mV at xss_fast_rc against 56.52 mV at
  ss (both at 0.665 V: the strings track the supply; their tap and use switches are transistors, which
  rscale does not scale).

## Not run

The lane and the model at any crossing (the model bench runs three ngspice decks at once, above this task's
two; the lane's eye at xss_fast_rc is where the ctle's peaking miss would show); wl = 2 at the crossings;
sacmp's full bench (all 64 codes: trim steps and monotonicity; the noise run) at the crossings; integ's
`--sacmp` and phgen's `--sacmp` cases; the offset and trim benches.

## CPU

The eight block benches cost 703 ngspice CPU-s at tt (528 s wall, one bench at a time) and 666-803 CPU-s at
each crossing and reference (table "CPU" above); per bench at tt: rx_term 0.0, rx_bias 7.8, ctle 13.2,
integ 143.2, ladder 170.9, sacmp (`--quick`, with its ss resolve case) 176.2, ckbuf 147.4, phgen 44.2
CPU-s. The whole set here (tt, five crossings, ss, ff: eight corners) took about 5760 CPU-s. The four split
runs of the notes on the ctle and sacmp (by hand, not through crossed.py) took 25 s and 251 s of wall
time, CPU not recorded.
