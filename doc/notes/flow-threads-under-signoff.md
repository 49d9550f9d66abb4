# Flow: one thread under the sign-off

**Seen.** Run CI-d61581e (`bash .ci/run` on a clean clone of commit d61581e, 2026-12-21 06:54): the flow
bench started 25.6 minutes in and every other bench had finished by 36 minutes, but the flow's OpenROAD
stages printed "Using 1 thread(s)": global routing's pin access took 621 s against 74 s in the hand run of
the same logic at eight threads, whose clock tree it matched to the digit (+1.492 ps, 575 hold buffers).
At one thread the detailed router would not have finished inside the bench's 70 minutes; the run was
stopped at 07:52 (in global routing) and started again on the repair.

**Cause.** flow.tcl took its thread count from `nproc` when NUM_CORES is not set; GNU `nproc` returns
OMP_NUM_THREADS when that is set, and the sign-off sets OMP_NUM_THREADS=1 (and OPENBLAS_NUM_THREADS=1) in
every run's environment. The hand runs set NUM_CORES=8 and never saw it.

**Fix.** The count is `nproc` with OMP_NUM_THREADS and OMP_THREAD_LIMIT removed from its environment
(`env -u ... nproc`: the processors this process may use, 8 here).
