# Benches: a singular matrix inside a completed gmin stepping failed the flash bench under the sign-off

**Seen.** In the first clean-clone CI run of this tree (`bash .ci/run` on commit 4f45d0e, 2026-12-20) the
flash bench exited 1 at tt: `flash.sp: run failed: 'singular matrix'`. Its log: `Note: Starting dynamic
gmin stepping`, `Warning: singular matrix: check node n.xs.xckb.ndn#t`, `Note: Dynamic gmin stepping
completed`, then the whole transient. The same bench by hand (`python3 bench/flash.py --corner tt`) had run
clean: under the sign-off the cells come from one netlist in another order, and the matrix met the
warning on the way. The model's clock runs had met the same warning at cka (note "model: operating point
singular") and the lane decks at the OSDI devices' `#t` nodes under KLU (note "lane cost: KLU operating
point").

**Cause.** bench/common.py's `run` failed any log that held "singular matrix". ngspice prints it for a
step of gmin or source stepping whose matrix has a near-zero pivot (the BSIM-CMG instances' thermal node
`#t`, which has no conductance of its own), then takes a smaller step; "stepping completed" means the
operating point converged. Only a singular matrix that no completed stepping follows is a failure.

**Fix (bench/common.py).** A "singular matrix" followed in the log by "gmin stepping completed" or "source
stepping completed" is not taken as a failure; every other abort line, and a singular matrix with no
completed stepping after it, still fails the run. The failed log of that CI run passes the new rule with no
abort left; `signoff sim signoff/lane.toml flash --corner tt` then gave 8.71 mV (the hand run's figure).
