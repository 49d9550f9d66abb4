# Flash bench: a NaN in the waveforms went through unseen

**Seen.** The tests of the flash bench's bisection (tests/test_flash_trips.py, 2026-12-21) on the bench as
committed in d981e02: a NaN in the held pair's column of flash.txt gave trips with no error; `analyse`
given one column too few stopped with IndexError (the bench's own column check sat in `main` only); taps
read in the wrong order gave a negative LSB that the figures used.

**Cause.** Every comparison with NaN is false, so no check of `analyse` sees it, and a NaN held difference
falls out of `max(zeros)` or `min(ones)` depending on its place in the list.

**Fix.** `analyse` fails (BenchError) on a wrong column count or a value that is not a number; `load` reads
flash.txt and fails on a missing file or an unparsed line; `tap_lsb` takes the LSB from the outer taps and
fails when it is not a positive number; `figures` holds the printed arithmetic that `main` held. No printed
figure moves: `main` run on run CI-32073ff's saved log and flash.txt at tt, ss and ff (ngspice replaced by
the saved files) prints the 15 figures of each command.log digit for digit.

**Command.** `.venv/bin/python -m pytest -q tests/test_flash_trips.py` (17 tests, under a second).
