# model bench: 52 minutes a corner against review R4's 12

Seen 2026-12-20 (`python3 benches/model.py`, tt and ss_hot, build/model/full_<c>, machine load
11 to 13 on 8 cores): about 52 minutes a corner. The detector characteristic of
benches/detector.py took 18 (its own band search and Kvco runs 4, then a 140 ns transient of
371 transistors), benches/supply.py's pushing 11 (its own band and gain searches, then the
whole loop twice), the vco points 5.4, the ring noise 5.5, the DTC jitter 5. At tt the run
also stopped when benches/wake.py failed, although the designer's path fell back to an own deck.

Cause. The bench called other benches' whole functions, each repeating the operating-point
searches this bench had already made, and took more points than the model reads: the detector
characteristic's 32 samples came out bunched in a quarter of the cycle anyway (its real filter
lets vtune, and with it the ring's frequency, drift during the sweep: x from -0.07 to 0.25
cycle at tt), the vco table benched three vtunes on the neighbour bands that the band search
reads at 0.30 V only, and the DTC jitter ran 8 edges for a 0.02 ps share of 9 ps.

Fix (benches/model.py):
- detector: own deck at the operating point this bench found (ring, pmux, sspd, cmp, sscp,
  267 transistors; vreg an ideal source at its benched level), vtune held by a source so that
  the samples walk the whole cycle, 4 ps step, first edge at 8 ns (pmux bias settled);
- supply pushing: own decks at the operating point (vreg + ring with the sine, 105 ns at 4 ps,
  two periods of 20 MHz fitted; refbuf + DTC, pmux, outbuf delays at vdd -+ 5 mV). A 62 ns
  deck was tried and dropped: it moved the ring's pushing from 21 to 27 MHz/V at tt and from
  27 to 42 at ss_hot (the regulator's start tail taken for the sine);
- vco: the band nearest each target at three vtunes, its neighbours at 0.30 V (24 points,
  was 36); DTC full scale at 5 gains (was 9), the trim and the 128-code INL unchanged;
- ring ISF: 16 kicks a node (was 24), 4 cycles apart as before; DTC jitter: 4 edges (was 8);
- wake: benches/wake.py is benched last and, when it fails, the bench fails (relock has no
  source); no fallback to the own deck while benches/wake.py exists;
- relock unmet in some accumulator state (ss_hot) prints relock_us as the 40 us simulated after
  the wake, a lower bound, with a # line saying so.
Second failure, same day (`SIGNOFF_CORNER=tt python3 benches/model.py --rundir
build/modelfast/tt`): model/budget.py stopped with "the characteristic has no rising zero of
the charge". The own deck's samples covered only 0.45 cycle at tt (0.94 at ss_hot): the walk
was set from the vco table's 3.05 GHz, but in the deck (4 fF stand-ins, pmux on the phases)
the ring ran at 3.02 GHz, and with 6 VCO cycles between samples a 1 % error moves each sample
by 0.06 cycle. Also the first sample, with the pump just enabled, carried 2 to 4 times the
charge of its neighbours. Fix: the df/dvreg deck carries the detector deck's ring (pmux on
the phases, vreg ideal at vreg0) and gives the ring's frequency there; the detector deck
walks from it, 1.15/24 cycle a sample over 25 samples (a full cycle for up to 0.3 % of
residual error), and drops the first edge, as benches/detector.py does. Reruns of the two
stages on the same parameters (--resume, build/modelfast/r3_<c>) are in the report.

Every stage prints its device count, simulated time, step and minutes. The measured minutes of
the runs after the fix are in the bench's docstring: about 19 a corner at load 8 to 9, still
over R4's 12. Left to cut, each with a cost in accuracy not yet measured: benches/dtc.py
jitter() at 2 edges (2.2 min now, for a 0.015 ps share of 10 to 22 ps), the ring ISF at 12
kicks a node or 3 cycles apart (2.3 min, the largest jitter source: only with a comparison
run), the vco's coarse session at 5 bands (about 0.5 min), and benches/wake.py's own 2.5.
