# badsinc logic (rtl/)

Synthesisable SystemVerilog, one module a file (architecture, section 5). The top is `rx_logic`.

| module | does |
|---|---|
| `rx_deser` | one slice: captures D[6:0] on CKRk's fall and loads a holding register of eight raw decisions once every eight decisions on its own CKRk / 8; nothing is counted in the 4 GHz domain |
| `rx_dfe` | one-tap DFE on the codes, 32 unrolled decisions a word; sign-sign LMS on h1 (with a small leak towards zero) and the data level |
| `prbs7_chk` | PRBS7 checker, 32 bits a word: unlocked, it predicts each bit from the received bits six and seven before it, and a bit is clean only if the prediction holds from a non-zero state (so all-zero and all-one streams never lock, R2); after 32 clean bits it seeds its generator, which then runs free (a wrong bit counts once, P2); more than 4 errors in any 32 consecutive bits (a window sliding over the last two words, counted as prefix and suffix trees) make a registered verdict that drops the lock a word later (not while the eye scan holds it); counts errors and relocks; `restart` drops the lock without counting a relock |
| `offset_cal` | with CAL high: IOSk of the four slices on the majority of their seven comparators, then the 28 OS codes, MSB first; each bit kept by the majority of 16 decisions (9 or more high keep the trial bit). Each OS search then ends on the nearer code (architecture, section 3; design review Q2), one clk_w cycle after its last step: of the search's code c and c + 1 it keeps the one whose count of 16 decisions lies nearer 8, which is c + 1 when the decisions high at c + 1 outnumber the decisions low at c. No step is added: c is the trial code of the last step whose bit was kept and c + 1 that of the last step whose bit was cleared, so each comparator keeps the count of each (3 and 4 bits). A tie keeps c (the two codes are equally near by the counts, and c needs no change); c = 63 stays (no c + 1); c = 0, which has no count (0 is never a trial code), moves to 1 only if code 1 read exactly 8 high, nearer 8 than any count that keeps a bit. IOSk's search is unchanged: the OS search after it takes up what IOS leaves. The OS width is the localparam `OSW` (6) |
| `eye_scan` | coarse common trim sweep until lock, a scoring pass that puts the trims in the middle of the longest run of locking coarse codes (so no slice decides its neighbour's bit), then each slice alone over codes 0..63: histogram of its codes split by the reference bit, eye map (lowest 1-code, highest 0-code), centre on the widest open span |
| `rx_seq` | BIAS_WAIT -> OFFSET_CAL -> EYE_SCAN -> DFE_ADAPT -> CHECK -> READY, ERROR with a cause; time-outs on PCLK |
| `rx_regs` | APB3 register block on PCLK, no wait states; configuration kept on PCLK and taken into clk_w through two flops a bit; status from clk_w by a toggle handshake (PCLK asks, clk_w copies into a shadow and answers, PCLK copies the shadow) |
| `rx_logic` | top: the reset's release from CKW into each slice, clk_w = CKW / 8, the count of comparators high and the receive polarity on the holding registers' read, the word pipeline, the blocks |

## Clocks and resets

- **CKR0..3**: the slices' trimmed retiming clocks, 4 GHz. **CKW**: PH0 buffered, untrimmed, 4 GHz.
  **clk_w** = CKW / 8 = 500 MHz, made in `rx_logic` and given out as a port. **PCLK**: APB3 and the
  sequencer's time-outs (the bench runs it at 100 MHz; the configuration crossing wants PCLK <= 300 MHz).
- Each holding register (raw decisions only) is read by clk_w as a multicycle path, and the count of
  comparators high (bubble-tolerant, code 0..7, after the receive polarity) is made on that read, into
  `codes0`: the 4 GHz domain holds no count (the seven-input count did not fit 250 ps at the slow corner).
  The bench measures the read at least 1001.5 ps after the last slice loads and 755.5 ps before slice 0
  loads again (the lane's clock phases at tt), at trims 32, 0 and 63 and a reset released in each of the four UIs (`python3 bench/logic.py`,
  case s2_order). The flow must time `u_desK/hold_raw` -> `codes0`, `raw0` as a multicycle path of one
  clk_w period and check it against these windows.
- `rst_n` (asynchronous, low) resets the data path. It clears rising-edge flops only (the platform's one
  reset flop): the flops of the CKR domains are plain falling-edge flops, so the clock tree builder finds no
  inverted branch to balance (note "Flow: the clock trees of the CKR domains after CTS"). Its release is
  synchronised on CKW's rise (`rst_ckw`, two flops; `rel_w`) and passed from CKW into each CKR domain by one
  hop (`u_desK/rel`), on the CKW edge that leaves it the most time: CKR2 and CKR3 take `rel_w2` and `rel_w`
  (CKW's rise; two flops so that each hop has its own) 158.7 and 221.2 ps later, CKR0 takes `rel_wf` (CKW's fall) 160.7 ps later and CKR1 `rel_wf2` (the next
  fall) 223.2 ps later (the lane's clocks at tt; note "logic: the clock phases of the lane"). `rel_w` is a
  plain flop after the two reset flops, and `rel_wf` is held inverted so that no inverter sits in CKW's half
  period. The dividers are preset 1, 2, 0, 0 for slices
  0..3, so slice k reaches each state (k x 62.5 ps) after slice 0 whatever UI the reset is released in
  (second review, S2), and CKW's divider, released by `rel_w` from preset 6, puts clk_w's rise in the
  middle of the holding registers' common window (note "Flow: the release from CKW into each CKR domain").
  At every release the trims are at their reset value, 32.
  `PRESETn` resets the registers; the sequencer's PCLK side is reset by either.
- Every output is known from reset on: `codes0` (the word), the DFE's decisions, the blocks' state and the
  clk_w synchronisers are reset by the clk_w reset, which falls with `rst_n` and ends only after every
  slice has loaded its holding register
  (the capture, shift and holding flops of the 4 GHz domains have no reset and are known once the clocks
  have run: their decisions are never unknown); `word` and `bits` read 0 until the first word is through
  (case `reset`: every output at every clk_w and PCLK edge in Icarus). Flops that carry data only to a
  block that takes it once started have no reset: `raw0`, `codes1`, `codes2`, the DFE's registered signs,
  the checker's window suffixes (cleared while unlocked), the calibration's counts (cleared before each
  step), the nearer code's two counts a comparator (`lo_q`, `hi_q`, loaded in IDLE) and the eye map's entries (read only below the count of entries written). The register
  block's outputs (`eq`, `g`, `ls`, `prdata`) are reset by `PRESETn`.

## Ports of rx_logic

| port | dir | width | meaning |
|---|---|---|---|
| rst_n | in | 1 | data-path reset, asynchronous, low |
| ckr | in | 4 | CKR0..3 |
| ckw | in | 1 | CKW |
| d | in | 28 | Dkj at bit 7k + j - 1 (comparator j = 1..7 of slice k; comparator 4 is the bit) |
| eq, g, ls | out | 2 each | EQ[1:0], G[1:0], LS[1:0] from CTRL |
| cal | out | 1 | CAL |
| trim | out | 24 | TRIMk at [6k+5:6k] |
| ios | out | 20 | IOSk at [5k+4:5k] |
| os | out | 168 | OSkj at [42k + 6(j-1) +: 6] |
| clk_w | out | 1 | word clock, 500 MHz |
| word | out | 96 | the 32 codes, UI order, code i at [3i+2:3i], after the receive polarity (7 - code with RXPOL set) |
| bits | out | 32 | the recovered bits (DFE decisions), bit 0 first, one clk_w cycle after `word` |
| errs | out | 32 | the checker's error bits, one cycle after `bits` |
| locked, ready, data_ok | out | 1 each | checker locked; sequencer in READY; the far end may send |
| pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | APB3 |
| prdata[31:0], pready, pslverr | out | | APB3 (no wait states) |

Trim directions the logic assumes: raising IOSk or OSkj lowers the comparator's input (its decision goes
towards 0), as the cells are built: each IOS step above 16 moves the integrator's held difference down, and a
higher OS code moves the comparator's trip point up; raising TRIMk delays slice k's window.

## Register map (APB3, byte addresses, 32-bit registers)

An access to an address not in the table, or not a multiple of 4, answers PSLVERR and changes nothing.
Bits not named read 0 and a write to them changes nothing; a write to a read-only (RO) register changes
nothing. Status fields come from clk_w and are at most a few PCLK cycles old; while clk_w is stopped they
keep their last values, except STATUS's state, error and cause, which show a time-out at once.

| addr | name | access | fields (reset) |
|---|---|---|---|
| 0x00 | ID | RO | [31:0] 0xBAD50100 |
| 0x04 | CTRL | RW | [0] START (0): run the training; low returns to IDLE. [1] FE_QUIET (0): the far end is at zero differential; set by software before the calibration, cleared by the logic once DATA_OK rises (one confirmation a calibration). [3:2] EQ (3), [5:4] G (2), [7:6] LS (2). [8] RXPOL (0): receive polarity; set, every decision is inverted (code c read as 7 - c) before the DFE and the checker, and so before the eye scan's histograms and `word`; the offset calibration's raw decisions are never inverted. Set it when the far end's pair is swapped (training then ends in ERROR, cause 3) |
| 0x08 | STATUS | RO | [2:0] state: 0 IDLE, 1 BIAS_WAIT, 2 OFFSET_CAL, 3 EYE_SCAN, 4 DFE_ADAPT, 5 CHECK, 6 READY, 7 ERROR. [3] ERROR. [7:4] cause (below). [8] CAL. [9] DATA_OK: the far end may send. [10] LOCKED. [11] READY. [13:12] slice whose eye had no open code |
| 0x0C | SETTLE | RW | [15:0] wait after each CAL edge before a decision is used, clk_w cycles (256 = 512 ns) |
| 0x10 | TO_BIAS | RW | [23:0] time-out of BIAS_WAIT (and of IDLE with START high), PCLK cycles (400: 4 us at 100 MHz; the far end must confirm FE_QUIET within it) |
| 0x14 | TO_OCAL | RW | [23:0] time-out of OFFSET_CAL, PCLK cycles (1000: 10 us; raise it with SETTLE, which the state waits twice) |
| 0x18 | TO_EYE | RW | [23:0] time-out of EYE_SCAN, PCLK cycles (12000: 120 us) |
| 0x1C | TO_DFE | RW | [23:0] time-out of DFE_ADAPT, PCLK cycles (4000: 40 us) |
| 0x20 | TO_CHECK | RW | [23:0] time-out of CHECK, PCLK cycles (500: 5 us) |
| 0x24 | ERRCNT | RO | [31:0] PRBS7 errors counted while locked, saturating; cleared on entering CHECK |
| 0x28 | RELOCKS | RO | [15:0] times the checker lost lock and seeded again |
| 0x2C | DFE | RO | [11:0] h1, [27:16] data level; signed, LSB/64 |
| 0x30 | TRIM | RO | TRIMk at [8k+5:8k] |
| 0x34 | IOS | RO | IOSk at [8k+4:8k] |
| 0x38 | SEL | RW | [1:0] slice (0), [6:4] comparator 1..7 (1), [13:8] trim code (0): the read-back select of EYE and OS |
| 0x3C | EYE | RO | eye map at SEL's slice and trim code: [2:0] lowest 1-code, [6:4] highest 0-code, [8] open, [9] valid (16 words with a valid reference and both bits seen); all 0 where not valid |
| 0x40 | OS | RO | [5:0] OS code of SEL's slice and comparator |
| 0x44 | CENTRE | RO | the eye scan's centre code of slice k at [8k+5:8k] |
| 0x48 | SCAN | RO | [0] offset calibration busy, [1] eye scan busy, [3:2] slice being scanned, [9:4] its trim code |

Causes (STATUS[7:4]): 1-5 time-out in BIAS_WAIT, OFFSET_CAL, EYE_SCAN, DFE_ADAPT, CHECK; 6 a slice's eye
had no open trim code; 7 errors or loss of lock in CHECK; 8 START high but the sequencer never left IDLE
(no word clock) within TO_BIAS.

## Bring-up (what software and the far end do)

1. Write the time-outs and SETTLE if the defaults do not suit (the defaults report a failed bring-up
   within 179 us at PCLK = 100 MHz; at a faster PCLK they shrink in proportion); set START (CTRL = 0xAD
   for the defaults, 0x1AD with RXPOL).
2. When STATUS shows BIAS_WAIT, put the far end at zero differential and set FE_QUIET (CTRL = 0xAF) within
   TO_BIAS. The
   offset calibration does not start before: the CAL switch leaves 62 % of a live signal across the CTLE
   inputs (second review, S1).
3. When STATUS[9] DATA_OK rises, the far end sends PRBS7. The eye scan sweeps until the checker locks.
4. STATUS shows READY, or ERROR with its cause. START low returns to IDLE; a new START repeats from
   BIAS_WAIT and asks for FE_QUIET again.

## Training times (bench, tt)

From the reset's release to READY in 19.6 us of simulated time at clk_w = 500 MHz, the far end answering
within 0.5 us (`python3 bench/logic.py`, table from the model at tt, case train_tt, figure train_time_us):
BIAS_WAIT 128 ns; OFFSET_CAL about 1.2 us (two 512 ns waits and 11 search steps of 6 words); EYE_SCAN about
13 us (coarse search until lock, a scoring pass over 8 coarse codes, then 4 slices x 64 codes x 21 words);
DFE_ADAPT 4.1 us (2048 words); CHECK 0.5 us (256 words). In PCLK cycles at 100 MHz (the same case,
figures `train_bias_pclk` .. `train_check_pclk`), beside the time-out defaults, which are at most ten and
at least two times these: BIAS_WAIT 50 (400), OFFSET_CAL 116.4 (1000), EYE_SCAN 1327.8 (12000), DFE_ADAPT
409.8 (4000), CHECK 51.4 (500).

## The DFE (rx_dfe)

A code c (0..7) says the held value lies between thresholds (c-4) and (c-3) LSB; its estimate is
y = (c - 3.5) LSB, kept as Y = (2c - 7) * 32 in units of LSB/64. With s = 2*bit - 1 the decision is
d[i] = (Y[i] - h1 * s[i-1]) > 0, unrolled over the word: both outcomes of each position are compared at
once and the chain only selects, so the 32 decisions are 32 multiplexers deep. Sign-sign LMS on the error
e[i] = Y[i] - a*s[i] - h1*s[i-1]: h1 += mu * sum_i sign(e[i]) * s[i-1] and a += mu * sum_i sign(e[i]) * s[i],
once a word, mu = 2^-MU_SHIFT LSB/64, while `adapt` is high; h1 and a are signed, in LSB/64. The codes are
one LSB wide, so where the held values split evenly between two codes the sign of the error balances over
a whole LSB and h1 would rest anywhere in it (note "Logic: the DFE's h1 rested anywhere in a one-LSB dead zone"); h1
therefore leaks towards zero by LEAK accumulator units a word (half an LSB in 512 words, 1 us). The
adaptation works on the registered word and decisions, one clk_w cycle after the decisions; the 32 signs
are registered and their sums (a tree of adds) update the accumulators one more cycle later, so the
decision chain, the signs and the sums are three separate clk_w paths (note "Flow: three setup misses left
after the F1 repairs").

## The eye scan (eye_scan)

Training starts from a closed eye (design review P2). First all four trims move together over coarse codes
(32, 40, .. 56, 0, .. 24, and round again) until the PRBS7 checker locks, which shows the far end sends.
A lock proves only that each slice decides some bit: near the ends of the trim span a slice can decide its
neighbour's bit (the next or the last UI) cleanly enough to lock. So one scoring pass follows: at each
coarse code 0, 8, .. 56 the checker is restarted and given LOCK_WAIT words to lock; the trims go to the
middle of the longest run of locking codes (the own eye is wider than a neighbour's edge in the span), and
the checker is restarted there; if it locks, the sweep starts, else the coarse search starts again. No word
is collected before lock. Then the checker's generator runs free and keeps its lock (`hold`), and each
slice in turn is swept alone over codes 0..63, one code a clk_w cycle (R6), the others staying where they
are. At each code the words in flight are discarded (DISCARD words: the bench finds 3 enough, 2 not), then
16 words are collected (128 decisions of the slice, every PRBS7 position; second review, S4) into a
histogram of the slice's codes split by the checker's reference bit, kept as what the map uses of it:
whether each code came with each reference bit. The eye map keeps, per trim code, the lowest code seen
with reference 1 and the highest with reference 0; the code is open when both were seen, all 16 words had a
valid reference, and the lowest 1-code is above the highest 0-code. A code without a valid reference counts
as closed. The slice is then set to the middle of its widest open span; a slice with no open code fails the
scan. The map's 256 entries are written in the order of their index (slice, then trim code) and held in a
shift register of plain flops with a count of the entries written since the start, which reads every entry
not yet written as 0 (note "logic: the size of the logic").

## The offset calibration (offset_cal)

With CAL high every comparator sees zero signal plus the offsets of the CTLE, its integrator and itself.
First each slice's integrator trim IOSk (5 bits) is searched, MSB first, on the majority of its seven
comparators (four or more high); then each comparator's OS code (6 bits), MSB first, on its own output. All
four slices (and all 28 comparators) are searched at once. A step sets the trial bit, discards the words in
flight (DISCARD words), then takes 16 decisions (two words, eight decisions a slice each) and keeps the bit
by their majority (design review R10): nine or more decisions high mean the comparator still reads above
zero at the trial code, so the bit is kept; otherwise it is cleared. The sequencer starts the search only
after the settling wait that follows CAL's rising edge (P4).

## The sequencer (rx_seq)

IDLE -> BIAS_WAIT -> OFFSET_CAL -> EYE_SCAN -> DFE_ADAPT -> CHECK -> READY; any failure -> ERROR.
BIAS_WAIT waits BIAS_WORDS clk_w cycles for the bias, then for FE_QUIET (second review, S1). OFFSET_CAL
raises CAL, waits SETTLE after CAL's rising edge before the first decision is used (P4), runs offset_cal,
lowers CAL and waits SETTLE again; then DATA_OK rises and the far end may send. EYE_SCAN runs eye_scan;
DFE_ADAPT adapts the DFE for DFE_WORDS words (and keeps adapting after); CHECK clears the error count and
needs CHECK_WORDS words locked and error-free. Each of the five working states has its own time-out (design
review R6), counted on PCLK from the state's entry as PCLK sees it, so a stopped clk_w never stops them; a
time-out is shown at once on the PCLK side (`to_err`, `to_cause`) and sent into clk_w, where the state
machine stops in ERROR. ERROR and READY hold until START falls; START low returns to IDLE. The causes are
those of STATUS (the register map).

## What the flow must time (for flow/flow.tcl)

- Clocks: `ckr[0..3]` and `ckw`, 250 ps each, as the lane makes them at trim 32 (`python3 bench/lane.py
  --clock-path`; note "logic: the clock phases of the lane"): `ckr[k]` rises (k+1) UI + 143.6 ps after
  PH0's rise at tt (184.1 at ss, 119.2 at ff) and falls 105.5 ps later (98.3, 109.9), and moves with TRIMk
  by 0.88 ps a code (56 ps over the codes at tt); `ckw` rises 27.9 ps after PH0 (38.7, 21.1); the logic uses the falling edge of `ckr[k]` and the rising edge of `ckw`.
  clk_w is generated in rx_logic: flop `wdiv[2]` = CKW / 8 (2 ns). `pclk` is asynchronous to all of them.
- CKRk domains: only `u_desK/rel` (its one load `u_desK/rel_q`, from which the divider works), `u_desK/rel_q`, `u_desK/ld`, `u_desK/p1..p3` (the load's eight copies), `u_desK/jc` (the divider), `u_desK/dq`, `u_desK/sr_raw` and
  `u_desK/hold_raw`; no count (case ckr_cone: no CKRk register depends through logic on more than one
  decision).
- Holding registers: `u_des*/hold_raw` (launched on `ckr[k]` falls) -> the clk_w flops `codes0*` (through
  the count of comparators high and the RXPOL inversion) and `raw0*`: a multicycle path of one clk_w
  period (setup 1, hold 0 in clk_w cycles), timed against the window the bench measures (read >= 1001.5 ps
  after the last load, >= 755.5 ps before the next; `read_after_load_min_ps`, `read_before_load_min_ps` of
  case s2_order). `u_des*/hold_code*` no longer exists.
- The reset's release: `rst_ckw` (CKW rise, asynchronous reset from `rst_n`, a false path) -> `rel_w`
  (CKW's rise; and `rel_w2`, the same) -> `rel_wfn` (CKW's fall, half a period), and `rel_w` -> `rel_wd`
  (the next rise) -> `rel_wf2n` (its fall, half a period); the four hops `rel_w2` -> `u_des2/rel`, `rel_w` -> `u_des3/rel` (CKW's rise to CKR2's and
  CKR3's fall, 158.7 and 221.2 ps in the bench's clocks), `rel_wf` -> `u_des0/rel` (CKW's fall to CKR0's fall,
  160.7 ps) and `rel_wf2` -> `u_des1/rel` (223.2 ps); `release_hop_min_ps` is the shortest; the trims are 32 at
  every release, so the trim span does not bear on these hops; `rel_w` -> `wdiv` inside CKW.
- The checker's window: `u_chk/err_bits` -> `u_chk/suf_q`, `u_chk/too_many_q` in one clk_w period;
  `u_chk/locked` and `u_chk/relocks` act on `u_chk/too_many_q` (`u_chk/err_prev` no longer exists).
- Two-flop synchronisers, false paths into their first flop: clk_w <- PCLK (`u_seq/start_s`, `quiet_s`,
  `to_s`, `settle_s1`; `sel_*_s1`; `rxpol_s1`; `u_regs/req_s`), PCLK <- clk_w (`u_seq/st_s1`,
  `u_regs/ack_s`). The shadow `u_regs/shadow` -> `u_regs/st_p` and `u_seq/to_cause` -> `u_seq/cause` are
  held stable by their handshakes (false paths).
