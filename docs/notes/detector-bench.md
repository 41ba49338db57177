# detector bench: cost and what it found on its first runs

`benches/detector.py` (new, review R12/R13): 371 transistors in the characteristic deck
(vreg, ring, pmux, phload, presc, outbuf, sspd, cmp, sscp, lpf), 8 ns of ring start then 33
reference periods (140 ns), trap with a 4 ps largest step; the offsets decks are sspd + cmp +
sscp (114 transistors, 21 ns) three times and cmp alone (coarse and fine staircases).

Measured 2026-12-20 on a shared machine (11 simulations on 8 cores): tt 15.1 CPU minutes
(21.7 wall; 3.6 of them in a comparator staircase of 117 points that is now 39), ss_hot 11.1
CPU minutes (16.2 wall). A 14 ns piece of the characteristic deck cost 93 s for 4700 time
points, ~20 ms a point, about twice the vco bench's rate per device under the same load.
Over the 8 minutes a corner of the brief while the machine is this busy; the largest part is
the ring at 82 steps a cycle over 140 ns. Not yet measured on a quiet core.

Failures met while writing it:
- ngspice's wrdata with `wr_singlescale` writes one time column, not pairs: the parser read
  the wrong columns (fixed, `_wr` checks the column count).
- The ring and regulator in the working tree (being changed by the regulator helper) did not
  parse (undefined parameter dcfins, 15:26): the designer's runs use a snapshot of blocks/
  (`--blocks`, as loop.py) with ring.sp and vreg.sp from commit 49bce5d.
- With the samples walking up the period in order, the pump's charge moved vtune by ~13 mV
  over the run and the ring's frequency with it, so the samples bunched (tt: a 1.5 rad gap).
  The samples half a period apart now come in turn, so their charges cancel on the filter.
- ss_cold: the vco bench's find_band stops with "Transient op failed, timestep too small"
  in the ring and regulator as committed (review R16); the detector bench then exits non-zero
  with that reason. Not a fault of the detector blocks.
