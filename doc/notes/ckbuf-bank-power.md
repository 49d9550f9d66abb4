# ckbuf: trim bank power and how the 63 unit cells are placed

**Seen.** A scratch prototype with a full 63-unit bank on each starved stage, each unit a 1 fF capacitor
with an NMOS switch at its bottom plate, drew 0.062 / 0.17 / 0.27 mW at codes 0 / 32 / 63 (tt, 4 GHz)
against the 0.15 mW budget.

**Cause.** Two faults. (1) Each stage carried all 63 units, so code 32 switched 64 fF of trim capacitance
(2 x 32 x 1 fF x 0.7 V^2 x 4 GHz = 0.125 mW before any other load). (2) A switched-off unit with a
bottom-plate switch still loads the stage through its capacitor in series with the bottom net (0.15 fF
of wire plus the switch drain): about 0.14 fF a unit, 8.8 fF a stage at code 0.

**Fix.** As architecture section 2 has it ("each step a unit cell >= 1 fF with its own switch"), a buffer
holds 63 unit cells: each group is split evenly over the two stages (th_k: 4 + 4, T2: 2 + 2, T1: 1 + 1, T0
on S1), so S1 holds 32 units and S2 31. Each unit's switch is now a transmission gate between the starved
node and the capacitor (capacitor to VSS), so an off cell leaves only the gate's drains on the node. With
half the capacitance per stage the starving current was halved (100 fins a starver, ~0.5 mA), which also
met the 35 ps mid-swing limit. The transmission gates alone (full banks still on both stages) took code-0
power from 0.062 to 0.036 mW. `python3 bench/blocks/ckbuf.py --corner tt` now gives 0.046 / 0.122 / 0.193
mW at codes 0 / 32 / 63: the budget holds at code 32, the lane's setting, and not at code 63 (63 fF of
trim alone is 0.12 mW).
