# phases and supply benches: over the R4 budget of 6 minutes a corner

Measured 2026-12-20 on the shared 8-core machine (load average 11 .. 13 from six helpers),
blocks as committed (HEAD 0fa0caf), one core a run, two of these runs at a time.

**Failure.** `SIGNOFF_CORNER=tt python3 benches/phases.py`: 13.6 minutes in its first form
(find_band 3.0, a 19.3 ns nominal run 2.2, ten seeds ~0.8 each) and 14.8 minutes in its final
0.66 ns-window form with one --validate seed; the final form (32.4 ns nominal run, 12.1 ns a
seed) 13.6 minutes at ff_hot and 14.9 at ss_hot with one --validate seed;
`python3 benches/supply.py`: 10.5 minutes at tt, 11.5 at ff_hot; against 6 minutes a corner
each (review R4).

**Cause.** A time step of the 244 ring-side transistors costs ~7 ms here (~7 us a device
evaluation, ~4 Newton iterations a step at 3.93 ps), so a simulated ns costs 2 .. 4 s, and
each operating point with the ring held ~5 s (gmin stepping). find_band alone runs 7 .. 9
single-point vco runs of 2.6 ns. The phases bench needs 32.4 ns nominal and 12.1 ns a seed
(settling every seed would take ~43 ns: phases-mux-bias-drift.md); the supply bench one 70 ns transient of 314
transistors, which is one ripple period after a 20 ns start.

**Fix (not made; options for the lead).** (1) Seeds started from the settled nominal state
(.ic on every node from the nominal run at its settled windows) would drop the 4 ns start and
the seed's own operating point: ~5 ns a seed. (2) sel edges placed just after a mux crossing
(the crossing times are known from the nominal run to a few ps) would shorten each window from
0.66 to ~0.42 ns. (3) find_band's result handed in by the caller (one vco run a corner) would
save 3 minutes in each of phases and supply, but signoff lets benches share no results. Until
then the two benches need `minutes` of ~15 a corner in signoff/pll.toml.
