"""Bench `model`: the statistical eye at slice 0's held node at one corner (architecture, section 6).

Runs the model's block runs at the corner (model/blocks.py: the channel's .ac, the CTLE's .ac and .noise,
slice 0's clock path over the 64 trim codes, the aperture run of the clock path and integrator with the
slice's flash) with the comparator's own runs at the corner (comparator 4's offset after trim on seeds
1-26, a set fixed before its results, through the calibration as bench/offset.py runs it at position 4,
with an estimate of the worst of 200 seeds by bench/offset.py's worst_of: a normal fit with the 95 % upper
bound of its sigma, never below the set's own worst; the comparator's noise at the corner's temperature,
bench/blocks/sacmp.py), then the statistical eye with both aggressors, their lags swept over one UI.

    python3 bench/model.py --corner tt [--wl 2] [--phase-ps 36] [--plot] [--tag NAME]

Figures (`name = number`; signoff adds `model.`): eye_width_ui (estimated 1e-12, both aggressors at their
worst lags, 1.0 ps rms on each window edge, comparator 4's offset after trim at the corner at its worse
sign), eye_height_mv (at the eye's centre, same conditions), worst_lag_a_ui, worst_lag_b_ui,
centre_code_s0..s3 (the eye scan's rule at the lane's PHASE_PS), each noise term (mV rms at the held node)
and the total, offset_residue_mv (the offset the eye assumes: the estimate, its basis on the "# noise
sources" line), offset_c4_seeds, offset_c4_worst/sigma/mean_mv (the set's own figures),
offset_c4_grubbs_g and offset_c4_grubbs_crit (Grubbs' test at 5 % of the seed farthest from the set's
mean: a G above the level is a tail heavier than the normal fit's, which then understates the worst of 200),
offset_c4_reruns, ph_to_int_code0/32/63_ps
(PH pin to INT rise), pattern_eye_code32_mv and pattern_eye_centre_mv (the lane's pooled slice 0 eye
over its four decks, noiseless, at code 32 and at the centre codes), cpu_s (this bench: ngspice and
Python). Error rates are estimates only. Exits non-zero, printing one line on stderr, when a run fails.
`--plot` writes doc/plots/stateye_<corner>.png and doc/plots/bathtub_<corner>.png.
"""
import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))           # before bench/: `import model` is the package model/, not this file
import model  # noqa: E402  (first: bench/lane.py puts bench/ ahead again when imported)
from model import stateye  # noqa: E402
import common  # noqa: E402
import lane  # noqa: E402

UI = model.UI


def workdir(c, tag):
    """$SIGNOFF_DIR under signoff, else build/model/CORNER[_wlN][/TAG]."""
    env = os.environ.get("SIGNOFF_DIR")
    d = Path(env) if env else ROOT / "build" / "model" / (c["name"] + (f"_wl{c['wl']:g}" if c["wl"] != 1 else ""))
    if tag:
        d = d / tag
    d.mkdir(parents=True, exist_ok=True)
    return d


def lane_pattern_eye(m, phase_ps, codes):
    """The lane's pooled eye (design review S3): slice 0's noiseless held values over its four decks'
    patterns (bench/lane.py plan), lowest held 1 minus highest held 0, bits 40..175 of each deck (after
    the checker's lock, within the checked span)."""
    ones, zeros = [], []
    for d in range(4):
        p = lane.plan(d, phase_ps * 1e-12, codes)
        n_all = np.arange(40, 176)
        xp = m.x_peak(codes[0])                 # slice 0's window at its code decides these bits
        k_of = np.round((p["t_start"] + n_all * UI + xp - model.CK_FIRST) / UI).astype(int) % 4
        n0 = n_all[k_of == 0]
        h = m.held_mv(p["victim"], p["a"], p["b"], p["t_start"], codes, 0, list(n0))
        for v, n in zip(h, n0):
            (ones if p["victim"][n] else zeros).append(v)
    return min(ones) - max(zeros)


def plot(m, c, lags, out_eye, out_tub):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    la, lb = lags
    xp = m.x_peak(32)
    x0 = xp + np.arange(-0.6 * UI, 0.6 * UI + 1e-15, 1e-12)
    v = np.linspace(-0.15, 0.15, 121)
    # BER against window position and threshold (width jitter by 5 points: a plot, not a figure)
    b = stateye.ber_jitter(lambda dw: m.hv(32, dw), m.hv(32, 0, "a"), m.hv(32, 0, "b"), x0, la, lb,
                           m.sigma, v, model.RJ, n_width=5)
    # the eye is plotted against the window's delay from PH0's source edge relative to the decided
    # bit's launch, in ps from the main cursor's peak
    vh = m.compress(v) * 1e3
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    lg = np.log10(np.clip(b.T, 1e-30, 1))
    cs = ax.contourf((x0 - xp) * 1e12, vh, lg, levels=[-30, -15, -12, -9, -6, -3, 0], cmap="viridis")
    ax.contour((x0 - xp) * 1e12, vh, lg, levels=[-12], colors="w", linewidths=1.2)
    fig.colorbar(cs, ax=ax, label="log10 error rate (estimate)")
    ax.set_xlabel("window position from the main cursor's peak (ps)")
    ax.set_ylabel("threshold on the held value at CKC rise (mV)")
    f = m.figures()
    ax.set_title(f"badsinc model, {c['name']}: error rate at lags A {la / UI:.2f}, B {lb / UI:.2f} UI; 1e-12 "
                 f"white: width {f['eye_width_ui']:.2f} UI (height {f['eye_height_mv']:.0f} mV at its worst lags)",
                 fontsize=8)
    fig.text(0.01, 0.01, f"made by python3 bench/model.py --corner {c['name']} --plot", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(out_eye)
    plt.close(fig)
    x, bt = m.eye_data["x0"], m.eye_data["ber"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.semilogy((x - xp) * 1e12, np.clip(bt, 1e-30, 1), color="tab:blue", label="both aggressors, worst lags")
    ax.axhline(1e-12, color="grey", ls="--", lw=0.8, label="1e-12")
    ax.set_ylim(1e-30, 1)
    ax.set_xlabel("window position from the main cursor's peak (ps)")
    ax.set_ylabel("error rate at the bit threshold (estimate)")
    ax.set_title(f"badsinc model, {c['name']}: bathtub, eye width {f['eye_width_ui']:.2f} UI at 1e-12 "
                 f"(noise {f['noise_total_mv']:.2f} mV rms, RJ 1.0 ps rms an edge)", fontsize=8)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.text(0.01, 0.01, f"made by python3 bench/model.py --corner {c['name']} --plot", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(out_tub)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--wl", type=float, default=None)
    ap.add_argument("--phase-ps", type=float, default=lane.PHASE_PS)
    ap.add_argument("--tag", default="")
    ap.add_argument("--plot", action="store_true")
    a = ap.parse_args()
    c = common.corner(a.corner, a.wl)
    wd = workdir(c, a.tag)
    try:
        m = model.build(c, wd, own=True)
        f = m.figures()
        codes = m.centre_codes(a.phase_ps)
        f.update({f"centre_code_s{k}": v for k, v in enumerate(codes)})
        f["pattern_eye_code32_mv"] = lane_pattern_eye(m, a.phase_ps, [32] * 4)
        f["pattern_eye_centre_mv"] = lane_pattern_eye(m, a.phase_ps, codes)
        f["phase_ps"] = a.phase_ps
    except (common.BenchError, ValueError) as e:
        common.die(str(e), 1)
    print("# error rates are estimates: Gaussian noise terms, linear channel and CTLE, measured aperture "
          "and compression, stated offset residue and jitter", flush=True)
    print(f"# noise sources (mV rms at the held node): ctle = the CTLE's .noise (pads behind 50 ohm, default "
          f"solver) through the aperture; integ = reset kT/C on {f['integ_node_cap_ff']:.1f} fF (tail current x "
          f"window / CM drop) + tail and pair thermal noise over the window (gamma 1, gm from the aperture run); "
          f"sacmp = the comparator's decision-based estimate at {c['name']} (a .noise at a static operating point "
          f"cannot follow the clocked decision) at the corner's temperature, {m.noise_sacmp_source}; offset residue = "
          f"comparator 4's worst offset after trim of 200 seeds, estimated (at its worse sign) from this bench's "
          f"run through the calibration as bench/offset.py runs it at position 4: {m.offset_source}", flush=True)
    if a.plot:
        out = ROOT / "doc" / "plots"
        plot(m, c, m.eye_data["lags"], out / f"stateye_{c['name']}.png", out / f"bathtub_{c['name']}.png")
    r0, r1 = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    f["cpu_s"] = r0.ru_utime + r0.ru_stime + r1.ru_utime + r1.ru_stime
    for k, v in f.items():
        common.figure(k, v)


if __name__ == "__main__":
    main()
