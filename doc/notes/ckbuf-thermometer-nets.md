# ckbuf: thermometer lines shorted to the code pins

**Seen.** A first ckbuf deck (a scratch prototype of the same circuit, swept at tt over codes 0, 32, 63)
gave 51.8, 57.4 and 103.4 ps: code 32 added 5.6 ps where half of the 51.6 ps range was expected. The
operating point listed no nets t1..t5 inside the cell.

**Cause.** The decoded thermometer lines were named t1..t7. ngspice names are case-insensitive, so t1..t5
were the ports T1..T5: the decoder outputs fought the code pins and lines 1..5 followed the binary bits.

**Fix.** The lines are th1..th7 and their complements thb1..thb7 in spice/ckbuf.sp. Afterwards code 32
gave 77.6 ps (half-way), and `python3 bench/blocks/ckbuf.py --corner tt` now shows steps of 0.49 to
1.05 ps over all 64 codes, both edges.
