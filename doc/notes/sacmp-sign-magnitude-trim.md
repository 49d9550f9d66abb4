# sacmp: a sign-and-magnitude trim (attempt 2 on the offset row)

The binary trim (T5 switches 32 units onto A, T4..T0 up to 31 onto B) switches 63 one-fin units between
codes 31 and 32, where most seeds end, so under mismatch that carry spreads 10-20 mV (note "offset: what is
left after the trim", cause 1). The draft below keeps the logic's code order (the trip rises with the code
0..63, code 32 the search's start) and the pins; it lives in build/drafts_sacmp/sacmp.sp (BADSINC_DRAFTS),
not in spice/sacmp.sp: it did not make the offset row better (the table at the end).

**Code map.** Code c >= 32 puts c - 31 units on B (one unit always on with T5 high, bit k's 2^k units with
T5 and Tk high); code c <= 31 puts 31 - c units on A (bit k's 2^k units with T5 and Tk low). Code 31 has
no unit on, code 32 one; no unit switches between them, and bit 4's carry (16 units against 15) falls at
+-16 units, about +-55 mV. The trim code at zero offset is now 31 (code 32 is +1 unit, +3.8 mV at tt).

**First try: a side switch per side.** Units of each side on a shared node (SA, SB) with one 32-fin switch
to the tail node S (gate T5B or T5), unit switches on Tk (B) or the inverted Tk (A). Codes 0 / 31 / 32 / 63
tripped at -73 / +1.4 / +2.2 / +77 mV (tt, no mismatch): range down by a third (the side switch's drop in
series with every unit's own switch weakens the unit, whose source sits in weak inversion) and the 31 -> 32
step 0.8 mV instead of one unit (3.3 mV). Cause of the latter: with its side switch open the idle side's
units still charge their shared node from A or B, a floating net that loads one side only and flips side
between codes 31 and 32.

**Second try: two switches in series per unit** (magnitude switch, then side switch, nfin 2 each, so that
together they drop what one nfin-1 switch drops). Codes 31 and 32 tripped at +7.2 and -4.1 mV: a unit off
by its side switch leaves its two nets hanging on A or B, one off by its magnitude switch only one, so the
floating load again changes side between codes 31 and 32 (about 7 mV).

**Draft: one switch per unit, driven by static logic.** Every unit is one fin (gate M) with one nfin-1
switch to S, as in the binary trim, so every off unit loads its side the same way. A's bit k: switch gate
GAk = NOR(T5, Tk) (series pull-up nfin 4 for bit 4, 2 for bit 3, 1 below; pull-downs nfin 2 for bit 4);
B's bit k: GBk = Tk through a transmission gate closed with T5 high, held at VSS by an NMOS on T5B; hold
capacitors 0.6 fF x 2^(k-1) on GA and GB of bits 2-4 (T5B's reason: S moving under the switch gates); the
fixed unit's switch on T5; a dummy unit on A (switch gate on VSS) so that A and B carry 32 unit drains and
nets each; M lifted a little more (Rpu 6.6 -> 6.2 Mohm) because the range measured from code 32 no longer
holds the first (largest) step: with 6.6 Mohm the top of the range was +99.58 mV at tt. 90 device lines
(45 before). Lines of bit 4:

    Npa4 PA4 T5 VDDA VDDA pmos_lvt l=20n nfin=4
    Npb4 GA4 T4 PA4 VDDA pmos_lvt l=20n nfin=4
    Nna4 GA4 T5 VSS VSS nmos_lvt l=20n nfin=2
    Nnb4 GA4 T4 VSS VSS nmos_lvt l=20n nfin=2
    Ntn4 T4 T5 GB4 VSS nmos_lvt l=20n nfin=2
    Ntp4 T4 T5B GB4 VDDA pmos_lvt l=20n nfin=2
    Nbz4 GB4 T5B VSS VSS nmos_lvt l=20n nfin=2
    Cga4 GA4 VSS {cinv*8*cscale}
    Cgb4 GB4 VSS {cinv*8*cscale}
    Nua4 A M VA4 VSS nmos_lvt l=20n nfin=1 m=16
    Nsa4 VA4 GA4 S VSS nmos_lvt l=20n nfin=1 m=16
    Nub4 B M VB4 VSS nmos_lvt l=20n nfin=1 m=16
    Nsb4 VB4 GB4 S VSS nmos_lvt l=20n nfin=1 m=16

No mismatch, tt (`build/sacmp_s3/trim_gain.py --pos 4`, the block bench's bisection): codes 0 / 31 / 32 /
33 / 63 at -103.38 / -0.04 / +3.85 / +7.65 / +106.09 mV; 15 -> 16 and 47 -> 48 one unit each (3.3 mV with
6.6 Mohm).

**Seed draws moved.** The offset bench draws one normal a device line in line order: the core's 29 lines
(tail to the CAL tie) come first and are unchanged, so every seed keeps its pair, latch, precharge and
kick-capacitor draws; the trim's lines (16 -> 61) take new draws.

**Figures** (offset bench and block bench; tables in the note "offset: what is left after the trim").

Block bench at tt (`BADSINC_DRAFTS=build/drafts_sacmp python3 bench/blocks/sacmp.py --corner tt`, 1918
CPU-s with its noise run, the machine shared): trim -106.22 / +101.22 mV from code 32, steps 2.578-3.834 mV,
monotonic (the binary trim: -104.06 / +101.85, 2.62-3.82); resolve at 2 mV 42.60 ps (tt) and 58.62 ps (ss);
kick on a 10 fF node 5.383 mV (5.42 before); power 0.02873 mW; CK pin 1.651 fF (contract 1.65); INP
0.728 / 0.887 fF; noise 1.745 mV (the same); code 32 trips at +3.88 mV (one unit, by the code map), so
threshold_err_j1 -2.48 mV and cal_error 1.17 mV, both read at code 32, carry that unit's weaker effect at the
taps (cause 2 of the offset note), not a new error. Offset bench: the note "offset: what is left after the
trim", attempt 2.
