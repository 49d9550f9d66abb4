# Model: the integrator's CM loop takes ~30 cycles to settle with the slice's flash

**Seen.** In the model's aperture run at tt (slice 0's clock path, integrator at G = 10 and IOS = 16, the
ladder and seven sacmp on the held pair, zero input from the operating point), the held CM read at CKC's
rise was 0.444 V after 2 cycles, 0.461 V after 10, 0.479 V after 20, 0.487 V after 30 and 0.488 V from
cycle ~35 on: each cycle closes about a tenth of the error. A first aperture run with 10 settling cycles
measured its pulses while the CM still climbed ~2 mV a cycle and gave an aperture gain of 0.847, against
0.798 when the pulses came after 16 cycles.

**Cause.** The loop's memory (CTB, 30 fF) is charged only during the hold, by a small mirror; the
comparators' kick as CKC rises lifts the CM the detector sees. The integrator bench's `cm_settle_cycles`
(13 at tt) uses the CM of its own 16th cycle as the settled value, with capacitors for the comparators.

**Fix (model).** The aperture run settles 24 cycles (CM within ~5 mV of settled) before its first pulse
and takes a line through the zero-input cycles before and after the pulses off the held offset. The lane
decks start checking slice 0 near cycle 18 of their run, so their first samples see a CM still ~10 mV
low; the model's figures are for the settled loop. Whether the integrator's loop should be faster is for
the integrator's owner (the lane's eye includes these early samples).

    python3 bench/model.py --corner tt      # build/model/tt/aperture/ap.txt (hp, hn at CKC's rise)
