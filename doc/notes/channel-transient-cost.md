# Channel: the first ladder was too slow for the lane's transient

**Seen.** The first bench/channel.sp had 40 sections, a ladder carrying 80 ps of the delay, 5 skin branches and
4 dielectric branches per conductor: about 17 unknowns per conductor and section, about 4000 in all. A 15 ns
transient of it, with all six lines driven by bench/tx.py (220 random bits each, seed 1, far ends in 50 ohm,
`.tran 1p 15n 0 1p`, one thread), took 30.8 s of analysis time in `ngspice -b` (17 052 time points). The
brief asks for well under 30 s: the lane runs four such decks side by side.

**Cause.** The cost goes with unknowns times time points. The time points are set by the 1 ps step that
the lane needs anyway, so only the unknowns could come down. The section count followed from the ladder's
own delay: about 95 ps at 25 GHz, cut into ~2.4 ps sections for accuracy to 25 GHz.

**Fix (model/channel.py).** The ladder now keeps 40 ps of lossless delay instead of 80 ps (TD_LADDER); the
skin inductance and the dielectric capacitance add their own delay, so the ladder is ~59 ps long at 25 GHz and
24 sections keep ~2.5 ps each. The skin fit uses 4 branches and the dielectric fit 3 (corners ~7-8x apart);
the loss and coupling values were then tuned again to the 8 GHz targets. Sdd21 of 24 sections stays within
0.05 dB of a 200-section ladder at 8 GHz and 0.7 dB at 25 GHz (NumPy mirror in model/channel.py).

**Result.** The same 15 ns transient on the new netlist: 12.0 s of analysis time (17 052 time points) with
the default solver; with `.options klu` an equivalent deck took 9.1 s. The deck is made and run by:

```
.venv/bin/python - <<'EOF'
import random, subprocess, sys
from pathlib import Path
sys.path.insert(0, "bench"); import tx
random.seed(1); bits = lambda: [random.randint(0, 1) for _ in range(220)]
d = Path("build/bench/channel/cost"); d.mkdir(parents=True, exist_ok=True)
deck = ("* channel cost\n.include ../../../../bench/channel.sp\n"
        + tx.tx_lines("ta", "nap", "nan", bits(), 1.03125e-9) + tx.tx_lines("tv", "nvp", "nvn", bits(), 1e-9)
        + tx.tx_lines("tb", "nbp", "nbn", bits(), 1.015625e-9)
        + "Xch nap nan nvp nvn nbp nbn fap fan fvp fvn fbp fbn channel\n"
        + "".join(f"R{n} {n} 0 50\n" for n in "fap fan fvp fvn fbp fbn".split())
        + ".tran 1p 15n 0 1p\n.control\nset num_threads=1\nrun\nrusage all\n.endc\n.end\n")
(d / "cost.sp").write_text(deck)
out = subprocess.run(["ngspice", "-b", "cost.sp"], cwd=d, capture_output=True, text=True).stdout
print([l for l in out.splitlines() if "Total analysis time" in l or "Transient timepoints" in l])
EOF
```
