# sacmp: the NAND SR latch made the comparator remember its last decision

**Seen.** With the first netlist, seeded noise sources on the inputs left every comparator's output fixed
for 20 cycles at +-1.5 mV, some at 1 and some at 0. A bisection of the trip point with the previous decision
forced by a -50 mV or +50 mV cycle (the method of `bench/blocks/sacmp.py`, figure `sacmp.hysteresis_mv`)
gave trip points of -4.3 and +4.7 mV (tail nfin 2) and -6.5 and +7.9 mV (tail nfin 6): 9-14 mV of hysteresis.

**Cause.** Each NAND had the XA-driven NMOS on top of its two-stack. When the latch held OUTP low, the
middle node sat at 0 and XA's NMOS had a full channel; when it held OUTP high, the middle node floated up
and the channel was thin. XA's (and XB's) load thus depended on the stored bit, and the side that had won
last time was the lighter one.

**Fix.** The XA/XB-driven NMOS now sits at the bottom of each stack, source on VSS: its channel is the same
whatever the latch holds. The same bisection gave 0.12 mV (tail 2) and 0.1-0.6 mV (tail 6); the bench now
prints `sacmp.hysteresis_mv = 0.11` at tt and 0.44 at ss.
