# integ with seven sacmp on its outputs: 16 mV change of the held difference in hold (open)

**Seen.** `python3 bench/blocks/integ.py --sacmp` (seven spice/sacmp.sp cells on ideal taps, LSB 60 mV,
CK rising 15 ps after INT's completed fall): `droop_kick_sacmp_mv = 16.26`, against 4.42 mV with the
stand-in load of 7 x 1.0 fF. The held difference shrinks by 7-9 % (16 mV of +-180 mV, 1.6 mV of +-23 mV)
between ~13 and ~23 ps after CK rises, and the CM falls ~45 mV over the hold (0.48 -> 0.44 V; the loop
then holds the read-time CM ~20 mV higher than with the stand-in).

**Cause (from the waveforms).** When CK rises the comparators' input devices (7 x 8 fins per output) turn on
and take their channel charge from the held nodes; the side at the higher voltage gives more, so the held
difference falls in proportion to itself. The fixed stand-in capacitors do not model this.

**Not fixed here.** The integrator could only dilute it with more capacitance (power grows in proportion);
smaller comparator input devices or an isolating stage belong to the comparator. Raised with the lead.
