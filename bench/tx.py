"""The far-end transmitter of the badsinc benches, as SPICE text (architecture, section 4).

Per side a PWL source behind 50 ohm with 150 fF of pad and ESD capacitance to ground at the pad. Each side
swings +-0.4 V open circuit around the common mode `cm`, so the open-circuit swing is 1.6 Vppd and a matched
100 ohm load sees 800 mVppd. Every transition is a linear ramp spanning EDGE = 25 ps from 0 to 100 %, centred
on the bit boundary, so its 10-90 % time is 20 ps. The transmitter sits at zero differential (both sides at
`cm`) through the operating point and the lead-in; bit i holds from t_start + i*ui to t_start + (i+1)*ui.

It is a bench model, not part of the IP: its resistors and capacitors do not follow rscale or cscale.

Two forms of the same waveform: a PWL source (`form="pwl"`), or a B source `V = pwl(time, ...)` through
the same corners (`form="bsrc"`). ngspice sets a breakpoint at every corner of a PWL source and restarts
the step at a tenth after each; the B source has none, so the step follows the truncation error alone.
The long decks of the lane use the B source (design review V1, doc/notes/lane-cost.md).
"""

R_SRC = 50.0        # ohm per side: matched to the channel's 50 ohm single-ended
C_PAD = 150e-15     # F per side: pad + ESD at the transmitter's pins
AMP = 0.4           # V per side, open circuit, around cm: 1.6 Vppd open, 800 mVppd into 100 ohm
EDGE = 25e-12       # s, linear ramp 0-100 % (10-90 % = 20 ps), centred on the bit boundary
CM = 0.35           # V, the default common mode of each side
HOLD_S = 1.0        # s: a B source's flat segment after its last corner, far beyond any deck's end


def _levels(bits):
    """Differential sign of each bit: +1 for 1, -1 for 0."""
    out = []
    for b in bits:
        if b not in (0, 1, True, False):
            raise ValueError(f"tx: bits must be 0 or 1, got {b!r}")
        out.append(1 if b else -1)
    return out


def _pwl(points):
    """A PWL value list, four points a continuation line."""
    items = [f"{t:.9g} {v:.6g}" for t, v in points]
    lines = []
    for i in range(0, len(items), 4):
        lines.append("+ " + " ".join(items[i:i + 4]))
    return "\n".join(lines)


def tx_points(bits, t_start, ui=62.5e-12, lead_in=1e-9):
    """(time, s) corners of the normalised waveform s in [-1, 1]: 0 before t_start, then the bits."""
    if t_start < lead_in:
        raise ValueError(f"tx: t_start {t_start:g} s is before the end of the lead-in {lead_in:g} s")
    if ui <= EDGE:
        raise ValueError(f"tx: ui {ui:g} s must exceed the {EDGE:g} s edge")
    pts = [(0.0, 0.0)]
    prev = 0
    for i, s in enumerate(_levels(bits)):
        if s != prev:
            tb = t_start + i * ui
            pts.append((tb - EDGE / 2, prev))
            pts.append((tb + EDGE / 2, s))
            prev = s
    return pts


def bsrc_pwl(name, node, points, scale=""):
    """A B source holding `node` on the waveform through `points` (time, value), without breakpoints:
    ngspice's pwl() extends its first and last segments in a straight line beyond the corners, so a flat
    segment to HOLD_S is added after the last corner (and the first corner must be flat to time 0; a single
    corner is a constant). scale: an optional factor written before pwl(), e.g. "{vdd} * "."""
    if not points or (len(points) > 1 and points[0][1] != points[1][1]):
        raise ValueError(f"tx: B source {name}: the waveform must start flat")
    points = list(points) + [(points[-1][0] + HOLD_S, points[-1][1])]
    items = [f"{t:.9g}, {v:.6g}" for t, v in points]
    lines = [f"B{name} {node} 0 V = {scale}pwl(time,"]
    for i in range(0, len(items), 4):
        last = i + 4 >= len(items)
        lines.append("+ " + ", ".join(items[i:i + 4]) + (")" if last else ","))
    return "\n".join(lines)


def tx_lines(name, outp, outn, bits, t_start, ui=62.5e-12, cm=CM, lead_in=1e-9, form="pwl"):
    """SPICE lines of one transmitter driving pads `outp`, `outn`; elements and inner nodes carry `name`.

    bits: list of 0/1; the first bit starts at t_start (>= lead_in); before it the differential is 0.
    form: "pwl" (a PWL source) or "bsrc" (a B source through the same corners, no breakpoints)."""
    pts = tx_points(bits, t_start, ui, lead_in)
    sp, sn = f"{name}_sp", f"{name}_sn"
    pos = [(t, cm + AMP * s) for t, s in pts]
    neg = [(t, cm - AMP * s) for t, s in pts]
    if form == "pwl":
        src = [f"V{name}p {sp} 0 PWL(", _pwl(pos) + " )", f"V{name}n {sn} 0 PWL(", _pwl(neg) + " )"]
    elif form == "bsrc":
        src = [bsrc_pwl(f"{name}p", sp, pos), bsrc_pwl(f"{name}n", sn, neg)]
    else:
        raise ValueError(f"tx: form must be 'pwl' or 'bsrc', got {form!r}")
    return "\n".join([
        f"* transmitter {name}: {len(bits)} bits from {t_start:.6g} s, ui {ui:.6g} s, cm {cm:g} V "
        f"(made by bench/tx.py{', B source' if form == 'bsrc' else ''})",
        *src,
        f"R{name}p {sp} {outp} {R_SRC:g}",
        f"R{name}n {sn} {outn} {R_SRC:g}",
        f"C{name}p {outp} 0 {C_PAD:g}",
        f"C{name}n {outn} 0 {C_PAD:g}",
        "",
    ])
