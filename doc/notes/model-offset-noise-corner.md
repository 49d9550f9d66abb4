# Model: comparator 4's offset and the comparator's noise at the corner

**Seen.** The model took the offset left after trim as half the largest sacmp trim step (1.9 mV) and the
comparator's noise as 1.82 mV, both tt constants, at every corner (design review P7). The offset bench with
every one of its 200 seeds at comparator 4's position gives ten times that offset at every corner, and the
eye, whose width is taken at the worse sign of the offset, closes at ss and ff.

Hand runs, 2026-12-21, on commit 856fbdb's cells (the working tree also held other workers' uncommitted edits
to bench/lane.py and the logic bench), other runs sharing the machine; commands below:

| corner | comparator 4's worst after trim | sigma after | worst seed, code | CPU-s | sacmp noise, kT at 25 C / corner's |
|---|---|---|---|---|---|
| tt | 22.75 mV | 3.26 mV | 136, 31 (-22.75) | 468.0 | 1.745 / 1.745 mV |
| ss | 22.75 | 3.27 | 136 and 41, 31 (-22.75) | 344.6 | 1.933 / 2.054 |
| ff | 23.75 | 3.47 | 136, 31 (-23.75) | 320.2 | 1.900 / 1.820 |
| ss, wl 2 | 21.75 | 3.23 | 41, 31 (-21.75) | 365.6 | 1.659 / 1.856 |

The worst seeds all end at OS code 31, the binary trim's middle carry (note "offset: what is left after the
trim", cause 1). The model bench before (1.9 mV, 1.82 mV) and after (the table's offset and the noise at the
corner's temperature):

| corner | eye width (UI) | eye height (mV) | noise total (mV rms) | centre codes s0..s3 | CPU-s |
|---|---|---|---|---|---|
| tt | 0.512 -> **0.312** | 66.2 -> 66.7 | 2.09 -> 2.02 | 19 18 18 19 -> same | 385.5 |
| ss | 0.448 -> **0** | 36.7 -> 0 | 2.06 -> 2.27 | 49 48 49 49 -> 49 49 49 49 | 364.6 |
| ff | 0.256 -> **0** | 13.6 -> 0 | 2.28 -> 2.28 | 24 23 22 23 -> same | 424.7 |

Before: run CI-f2f324f (same circuits: gain 0.817 / 0.599 / 0.666 and main cursor 145.6 / 119.0 / 94.3 mV in
both). After: `.venv/bin/python bench/model.py --corner C --tag mc` by hand. The bench prints the height as
0 where the width is 0. Row model_eye_width (at least 0.2 UI) now fails at ss and ff; the stretch row
(0.3 UI) is met only at tt.

**Cause.** With the binary trim comparator 4 keeps up to 22-24 mV after trim at every corner. The eye without
offset is 66.7 / 36.7 / 13.6 mV high (tt / ss / ff; the ss and ff heights are run CI-f2f324f's), so an
offset above about half that closes the eye: 18 mV at ss, 7 mV at ff (offset and noise were not changed
apart, so their shares of the loss are not separated). The sacmp block bench also takes kT at 298.15 K
whatever the corner (bench/blocks/sacmp.py, KT), so its figure at ss (100 C) was too low and at ff (0 C)
too high. The model's former 1.82 mV came from an earlier cell (note "sacmp: input-referred noise above its
1.5 mV budget"); on the committed cell the estimate at tt is 1.745 mV, the figure of the pending row
budget_sacmp_noise.

**Fix (in the model).** model/__init__.py keeps a table OFFSET_NOISE by (corner, wl), each entry naming the run
that made it. The model takes its corner's entry. A wire-load factor the table lacks takes wl 1's, and the
printed noise line says so. A corner the table lacks stops the build with BenchError before any block run.
bench/model.py prints offset_residue_mv and noise_sacmp_mv, and its "# noise sources" line names each run.
The circuit is not changed here. What closes the eye at ss and ff is the comparator's trimmed offset at
position 4 (the sign-and-magnitude draft gave 10.75 mV worst at tt: note "offset: what is left after the
trim", attempt 2) and the ff eye's height (design review P7). Not run: the model at ss wl 2; the offset bench
at tt or ff with wl 2; the whole sacmp block bench at any corner (only its noise estimate, below).

**Planted fault.** bench/faults/integ_nb1n_3fin.patch puts the integrator's NB1N back to 3 fins (note "integ:
the aperture ran wider than INT"). Hand run at tt on a scratch copy, 2026-12-21: aperture 54.0 -> 64.0 ps at
half height, starting 9 ps earlier. Gain 0.817 -> 0.707, main cursor 145.6 -> 119.5 mV, eye width
0.312 -> 0 UI, 421.0 CPU-s. The run's copy differed from the patch only in the patch's comment lines. Not
run with the patch at ss or ff, where the row fails without it.

**Command.** (C is tt, ss or ff; W is 1, or 2 at ss)

    python3 bench/offset.py --corner C [--wl 2] --position 4 --seeds 1-200 --jobs 3 --dir build/model_corner/offset_C
    # the sacmp noise alone: sacmp.py's trip at code 32 and its noise(), kT at 298.15 K, then at the corner's
    SIGNOFF_DIR=$PWD/build/model_corner/noiseT_C_wlW .venv/bin/python -c "
    import sys; sys.path[:0] = ['bench', 'bench/blocks']
    import sacmp, common as cm
    c = cm.corner(sys.argv[1], float(sys.argv[2]))
    for k in ('kt298', 'kt'):
        sacmp.KT = 1.380649e-23 * (298.15 if k == 'kt298' else c['temp'] + 273.15)
        r3 = 1.5e3 * sacmp.LSB
        base = [(32, -50, 0, 0, 0, 0), (32, 50, 0, 0, 0, 0), (32, -50, 0, 0, 0, 1), (32, -50, -r3, r3, 0, 1),
                (32, -50, r3, -r3, 0, 1), (32, -50, -r3, r3, 1, 0), (32, -50, r3, -r3, 1, 0)]
        t32 = sacmp.trips(c, 'trip', base, -0.3, 0.3)[0]
        sg, gm, pp, pn, n = sacmp.noise(c, cm.rundir('sacmp', c, 'noise_' + k), t32)
        print(f'{k}: temp_k = {sacmp.KT / 1.380649e-23:.2f} t32_mv = {t32 * 1e3:.3f} gm_us = {gm * 1e6:.1f} '
              f'p_plus = {pp:.3f} p_minus = {pn:.3f} n = {n} noise_sigma_mv = {sg:.3f}', flush=True)
    " C W     # 477-559 CPU-s, both passes
    .venv/bin/python bench/model.py --corner C --tag mc
    BADSINC_DRAFTS=build/fault_integ/root/spice .venv/bin/python bench/model.py --corner tt --tag fault_integ
    # build/fault_integ/root/spice/integ.sp: spice/integ.sp with the patch applied (patch -p1 -d build/fault_integ/root)
