# Model: a 2 ps time step raised the integrator's gain by 5 %

**Seen.** The aperture run (slice 0's clock path, integrator and flash at code 32, one short input pulse a
cycle stepped across the window) with a 2 ps largest step instead of 1 ps, tt: aperture gain 0.841
against 0.798, main cursor 147.3 against 139.3 mV, the lane's pooled eye in the model 128.0 against
120.5 mV (the lane's own figure, run CI-549ca3e: 124.3 mV). It saved 36 % of the run's CPU (137 against
214 s).

**Cause.** Not settled; the integrator's bench found 1 ps within 0.1 mV of 0.25 ps (bench/blocks/integ.py),
and the held pair's fast discharge in the window needs the finer step.

**Fix.** The aperture run keeps the lane's 1 ps step. Its cost is held by fewer cycles: 10 to settle the
CM loop, 5 ps pulses only from INT's rise less 24 ps to CKC's rise plus 12 ps, two long runs a sign.

    scratch runs build/model/t3_ap_sac1p and t3_ap_sac2p (model/blocks.py aperture, tt)

**Later (issue 23).** The 5 % came with PULSE clocks, whose breakpoints' restarts bunch the time points; with
the clocks as B sources the aperture run at 2 ps keeps the gain within 0.03 % of 1 ps at tt; it still runs
at 1 ps, because the slice table's cursors moved by up to 0.81 mV and the logic's trained codes with them
(note "Model: the build's CPU and its own offset and noise runs").
