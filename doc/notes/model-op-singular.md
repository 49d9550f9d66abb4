# Model: a recovered singular matrix in the operating point failed the run

**Seen.** `python3 bench/model.py --corner tt` stopped with `run failed: 'singular matrix'` in the clock
path's code sweep (`check nodes cka and vddck#branch`), and with the 549ca3e netlists in the aperture run
(`check node n.xcka.ndn#t`), after the phgen and sacmp netlists of 05:13 were installed. In both logs the
next line is `Dynamic gmin stepping completed`: the operating point was found, but bench/common.py's
`run` fails any log that holds the words.

**Cause.** `.options noopiter` sends the operating point straight to gmin stepping, whose first steps can
meet a zero pivot at the buffers' inner nodes (doc/notes/ckbuf-op-singular.md).

**Fix.** Every model deck with the clock path sets `.nodeset` on the clock nets at their values at t = 0
(PH sources low: pa, cka, int, rstb, ckc, ckr all 0 V); the same deck's operating point then passes
without the warning (op-only runs of the failing deck, scratch build/model/optest).

    python3 bench/model.py --corner tt
