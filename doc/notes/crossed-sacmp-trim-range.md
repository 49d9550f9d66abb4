# sacmp: trim range inside +-100 mV at ss when cold or with fast capacitors (listed, not mended here)

**Seen.** The crossed corners (note "crossed corners"), run by hand on 2026-12-20 with the committed
sacmp (SHA-1 58af4f405d), `bench/blocks/sacmp.py --quick` (codes 0, 16, 31, 32, 33, 48 and 63):

| corner | transistors, temp, vdd, rscale = cscale | trim_min_mv | trim_max_mv |
|---|---|---|---|
| ref_ss (locked ss) | ss, 100 C, 0.665 V, 1.15 | -105.3 | 103.4 |
| xss_fast_rc | ss, 100 C, 0.665 V, 0.85 | -101.3 | **99.66** |
| xss_cold | ss, 0 C, 0.665 V, 1.15 | **-96.44** | **94.45** |
| xss_cold_fast_rc | ss, 0 C, 0.665 V, 0.85 | **-92.99** | **91.18** |

against range >= +-100 mV (architecture, section 2). The ff-transistor crossings keep it (101.8 to 108.8
mV). The comparator still resolves 2 mV within 52-56 ps at these corners (60 ps budget at ss).

    SIGNOFF_CORNER=xss_cold_fast_rc SIGNOFF_PROCESS=ss SIGNOFF_VDD=0.665 SIGNOFF_TEMP=0 SIGNOFF_RSCALE=0.85 \
    SIGNOFF_CSCALE=0.85 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/sacmp.py --quick

**Cause (split by hand, same command with one scale moved, at ss, 0 C, 0.665 V).** The capacitors' spread
and the cold, not the resistors: rscale 0.85 with cscale 1.15 gives -96.56 / +94.54 mV (as xss_cold),
rscale 1.15 with cscale 0.85 gives -92.90 / +91.09 mV (as xss_cold_fast_rc); corner names
dg_ss_cold_r085_c115 and dg_ss_cold_r115_c085. The unit's size is set by node M's lift (a ratio of
resistors, so rscale leaves it) against the input devices' current; which capacitor of the cell (A and B's
2 fF, Cm, Ct5) carries the cscale dependence is not separated.

**Why listed.** sacmp is being changed by another helper, so it is not edited here. The range bounds what
the offset search can cancel: the pairs are sized for sigma <= 20 mV (architecture, section 2), so 91 mV
is 4.6 of those sigmas where 100 mV was 5; the offset bench over the mismatch run at this crossing (not
run) would show whether a seed runs out of range.
