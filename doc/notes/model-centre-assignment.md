# Model: at ss with wl 2 the centre codes put three slices on the next bit, and the lane never locked

**Seen.** `python3 bench/lane.py --corner ss --wl 2 --tag lead_` (the model at the corner, then the four
decks): the model's centre codes were 53, 55, 54 and 10, and deck 0's checker never locked (R2). Slices 0-2
decided the bit one UI after the one slice 3 decided, so the stream was out of order: slice 3 alone made
all 22 errors against the sent pattern at the best latency.

**Cause.** The model judged each slice's trim codes against a reference bit that it chose slice by slice,
by rounding the window's position at code 32 to the nearest bit. At ss with wl 2 the window at code 32 sits
almost half a UI between two bits, and the clock sources' static skews (0, +1, 0, -1 ps) tipped the
rounding: slice 3 took the earlier bit, slices 0-2 the later one. The trim span (about 58 ps at ss) reaches
both bits' eyes, so each slice then centred on a different bit. The logic cannot do that: its eye scan
takes every slice's reference from one common lock of the four slices (design review P2).

**Fix (model/__init__.py, `centre_codes`).** One bit assignment for all four slices and every code, taken
from the skew-free window position, as one common lock gives it; of the two assignments that the trim span
reaches, the model keeps the one whose narrowest slice has the widest open run. `held_mv` now maps a bit to
the window whose held response peaks nearest it at the window's own trim code, not at code 32. The same
ss, wl 2 lane then took codes 53, 55, 54, 54 (`python3 bench/lane.py --corner ss --wl 2 --tag lead2_`).
