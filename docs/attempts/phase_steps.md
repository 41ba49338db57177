# phase_steps: attempts

Row: phase_steps <= 1.5 ps, the worst step error of the ring's eight phases through the phase
mux over 10 mismatch seeds, at every corner (phases.step_err_ps, benches/phases.py).

1. The Vgs/R ring (2026-12-21, 2026-12-22): met at every corner (the clean-clone runs of
   2026-12-22 03:17 and 17:26), 6.0 to 7.3 minutes a variant.
2. The switched-capacitor ring as landed (clean-clone run of 2026-12-22 23:21, commit c4c66df):
   no figure at any corner, every variant at its 15-minute guard (ss_cold's own print 14.99
   minutes with 0.804 ps; ff_cold by hand 0.472 ps in 22.1 minutes). Each seed ran the
   periodic-state deck of its own ring (docs/notes/phases-seed-start.md).
3. One periodic state a corner, the seeds' failed operating points cut short
   (`signoff sim signoff/pll.toml phases`, build/simP6, 2026-12-23 03:45, commit 319133d's
   benches): 0.653 ps tt, 1.003 ss_hot, 0.788 ss_cold, 0.497 ff_cold in 8.6 to 11.5 minutes;
   ff_hot exits at seed 6: its averaged operating point is not found (the mismatched
   regulator's xvreg.n1: Newton, source stepping and the transient op fail, also with 3 and
   1 Gohm shunts and at band 16, 0.30 V: build/gx, build/scx), and the fallback, the vco
   deck's held ring without mismatch, starts its reference from another seed's state: its
   ring runs at ~5.4 GHz and the bench stops. Unmet at ff_hot.

Analysis. The row's figure is not near its limit where measured (worst 1.003 ps at ss_hot);
what stops it is the seeds' start state at the hot corners, where the averaged reference with
the mismatched regulator has no DC solution that ngspice finds. Tried by hand on seed 6's
deck at ff_hot (build/gx, 2026-12-23 04:20): the ring and its loads on an ideal vreg of 0.534 V
fail too (at p0); the phases held at 0 V by sources converge in 0.75 s but pull vreg to
0.27 V through the ring's pull-ups. Next: the phases held by sources at the nominal held
ring's levels, or the seed's a, c, o from its ring alone with its phases held (as the
periodic deck's last try) on an ideal vreg at a level from the regulator alone.
