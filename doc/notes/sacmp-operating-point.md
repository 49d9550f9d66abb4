# sacmp: operating points that failed

**Seen.** (1) With the trim's unit stacks, every deck stopped on `gmin stepping failed` (common.run reads it
as an abort; the transient operating point recovered). Dropping the units did not help; giving the tail node
and each unit net a 100 Mohm path to VSS did. (2) In `python3 bench/blocks/ladder.py` (seven comparators on
a ladder), the deck stopped on `singular matrix: check node n.x4.nncal#di`: comparator 4 reads one tap on
both REFP and REFN, so the single CAL transmission gate had its drain and source on one node. Two gates in
series with a middle net then stopped on `gmin stepping failed` until that net got its own 100 Mohm leak,
and `python3 bench/blocks/sacmp.py --corner ff --quick` (resolve deck, REFP and REFN on one net) stopped on
`singular matrix: check nodes n.x0.npcp#t and vdd#branch`: the two gates were then in parallel. (3) A
compensating MOS capacitor with drain and source both on CK stopped the dynamic deck on `singular matrix`.

**Cause.** Nets reached only through devices that are off at the operating point (CK low) have no DC path;
a device with drain and source on one node gives a zero pivot.

**Fix.** 100 Mohm from the tail node, each unit net and the CAL middle net to VSS (at most a few nA, no
effect within a cycle); the CAL tie as two gates in series; the compensating capacitors' source on a
separate net (CKD, 10 ohm from CK). One NMOS and one PMOS in series instead of the two gates ran the ff deck
but left 7.5 mV of CAL error (`sacmp.cal_error_mv`, taps through 1 Mohm), and the tt resolve deck then
stopped on `singular matrix: check node x0.calb`: both benches now set `.options noopiter rshunt=1e9`
(as the ckbuf and phgen benches do; at most 0.7 nA a node), with which the resolve and dynamic decks ran at
tt, ss and ff with REFP and REFN on one net. A lane deck holding comparator 4 on one tap may need the same.
