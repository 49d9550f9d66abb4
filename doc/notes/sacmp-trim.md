# sacmp: how the offset trim reached +-100 mV with steps under 4 mV

All trip points below are bisections of v(INP)-v(INN) at tt with ideal inputs (the method of
`bench/blocks/sacmp.py`, function `trips`); the budget is a monotonic 6-bit trim, range >= +-100 mV, step
<= 4 mV, code 32 about zero.

**Switched capacitors on A and B (first netlist).** 63 units of 0.08 fF, each bit's bottom plate switched
to VSS (on A) or VDDA (on B): code 0 -86 mV, 31 -10.2, 32 +2.7, 63 +73 mV, a 12.8 mV step at 31 -> 32.
Cause: each bit's bottom-plate net carries 0.15 fF of wire, larger than bit 0's 0.08 fF, so a switched-off
LSB still loads its node and the bits are far from binary. Ideal capacitors (no switches) then showed the
limit: unbalancing A against B by 1.67:1 moves the trip 20-56 mV (tail, flavour), so +-100 mV needs 3:1 to
7:1 and the steps grow 1.3-2.4 times from the centre to the ends. Dropped.

**Resistor units to the tail node.** Code 32 tripped at -166 mV (code 0 -345, 63 +197): switched-off units
left their resistor's net charged during precharge and fed it back into B during the decision, and the
units pulled the tail node to 0.56 V while CK was low. Dropped.

**Fin units (gate at M, the taps' midpoint, each with a switch to the tail).** Two-fin stacks moved the trip
by 7 mV in all and not monotonically: with 4 fF on A/B and nfin 1 precharge, A and B started the evaluation
at 0.53-0.55 V (precharge nfin 4 then). One-fin units with 32 fixed units on A gave -119..+89 mV, steps
falling from 4.0 to 2.25 mV with the code (more unit current lifts the tail node and lowers the inputs'
current density), and each bit 2.03-2.05 times the next lower one (carry steps up to 5.57 mV) because one
0.15 fF net per bit delays the small bits. Counting one 0.15 fF net per unit (each unit cell has its own)
made the low steps all 4.00 mV.

**Split MSB.** T4..T0 put units on B, T5 low puts 32 units on A: code 32 has no unit on, total unit current
is at most 63 units, the range is symmetric (-121/+123 mV). The 31 -> 32 step was 0.29 mV: the T5B node
(an nfin 1 inverter) dipped while the tail node moved under the 32 switch gates, weakening bit 5. An nfin 4
inverter gave 2.34 mV and a 20 fF hold capacitor 2.99 mV.

**Linearity.** With 8-fin inputs the steps still ran from 5.1 mV (no unit on) to 2.8 mV; 12-fin inputs
(closer to weak inversion, where a fin's current over the pair's gm no longer depends on the current) brought
the largest step to 1.2 times the mean of the upper half. The unit is then sized by lifting M above the
taps' midpoint with a pull-up (Rpu, 6.6 Mohm: ~18 mV).

**Now.** `python3 bench/blocks/sacmp.py` (tt): trim -104.06 / +101.85 mV, steps 2.62-3.82 mV, monotonic;
`--corner ss --quick` -105.4 / +103.5 mV and `--corner ff --quick` -105.1 / +102.8 mV (range only). A higher
code moves the trip point up. The margins (1.9 mV of range, 0.18 mV of step) are thin.
