# sacmp: kickback above 5 mV at the fast crossings (a known miss, larger there; listed)

**Seen.** The crossed corners (note "crossed corners"), run by hand on 2026-12-20 with the committed
sacmp (SHA-1 58af4f405d), `bench/blocks/sacmp.py --quick`: the kick on a 10 fF held input,
`sacmp.kick_node_mv`, is 7.016 at xff_hot_lowv (ff, 100 C, 0.665 V, 0.85), 6.700 at xff_slow_rc (ff, 0 C,
0.735 V, 1.15) and 5.028 at xss_fast_rc (ss, 100 C, 0.665 V, 0.85), against <= 5 mV (architecture,
section 2); 6.315 at the locked ff, 4.927 at the locked ss and 5.417 at tt in this task's runs. The
differential part stays small (`sacmp.kick_diff_mv` 0.40-0.71 mV at every corner run).

    SIGNOFF_CORNER=xff_hot_lowv SIGNOFF_PROCESS=ff SIGNOFF_VDD=0.665 SIGNOFF_TEMP=100 SIGNOFF_RSCALE=0.85 \
    SIGNOFF_CSCALE=0.85 SIGNOFF_WL=1 SIGNOFF_SEED=1 .venv/bin/python bench/blocks/sacmp.py --quick

**Cause.** The miss at tt and ff already stands in the pending list (sacmp kickback, 5.42 mV at tt and
6.32 mV at ff). The crossings make it larger with ff transistors at 100 C and low supply (xff_hot_lowv)
and with ff transistors and slow passives (xff_slow_rc); which of temperature, supply and the passives
carries it is not separated here.

**Why listed.** sacmp is being changed by another helper, so it is not edited here; the figures above are
for its pending row.
