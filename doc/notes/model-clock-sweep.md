# Model: the trim-code sweep of the clock path, one period a code spoiled the steps

**Seen.** The model's table of PH0-to-INT delay over the 64 trim codes (model/blocks.py `clock_codes`),
first run with both buffers, phgen and a real integrator as INT's load, two clock periods a code and a
0.5 ps step, cost 337 s of wall time at tt: more than the model's whole 5 CPU-minute budget. With one
period a code (the code set 60 ps before PH0's rise, after PH1's rise had passed both buffers) the steps
read 0.25 / 1.78 ps at codes 39/40 and 47/48 and -0.32 / +2.30 ps at codes 55/56, and the table sat up to
32 ps off the two-period one (scratch runs under build/model/, tt).

**Cause.** A code set while a falling edge is still inside a buffer changes that edge and leaves the
thermometer cells switched in mid-swing; one period a code leaves no quiet time with two buffers in flight.

**Fix.** Two periods a code again (set 35 ps before PH0's rise, settled one period, read on the next), on
a cheaper deck: PH0's buffer and phgen alone (phgen's B held low), loaded as bench/lane.py's clock_path,
with a 2 ps largest step. PH1's buffer is the same cell on the same code with the same load, so INT's fall
moves with the code as its rise does: in the two-buffer run the two moves agree within 0.01 ps at every
code. The 2 ps step leaves the delays within 0.3 ps of the 1 ps run; the steps are 0.50-1.06 ps and all
positive at tt. Only the differences from code 32 are used: the window's place at code 32 comes from the
aperture run, whose clock path has the slice's real loads (note "Model: stand-in clock loads").

    python3 bench/model.py --corner tt      # clock_codes in build/model/tt/clock_codes
