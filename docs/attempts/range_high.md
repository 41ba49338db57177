# range_high: attempts

Row: the fastest band at its highest control reaches at least 3.6 GHz at every corner
(vco.fmax_ghz, ring and regulator with the phases' loads; stretch range_high_2x at wirex = 2).

1. Clean-clone sign-off run of the vco bench, 2026-12-20: ff_cold 3.543 GHz (tt 3.818,
   ss_hot 3.934, ss_cold 3.695, ff_hot 3.751). Cause: vreg 0.477 V at ff_cold against 0.536 V
   at tt, the reference flat over temperature only at slow process (review R15,
   docs/notes/vreg-process-reference.md).
2. Reference rebuilt from a subthreshold beta multiplier and a threshold-free Vgs stack
   (vreg 0.537 V +-8.5 mV over the corners with a 2.7 mA load); standby dummy a replica of the
   ring's sink; hold on ph0 (operating point at the cold corners). `SIGNOFF_CORNER=<c>
   python3 benches/vco.py build/regulator/vco/<c>`, 2026-12-20:
   tt fmax 3.8114 GHz (fmin 2.1275, least overlap 51.81 %, 14.1 min);
   ss_hot 3.8543 (2.0493, 43.64 %, 11.9 min); ss_cold 3.6941 (1.8800, 28.64 %, 14.0 min);
   ff_cold 3.6033 (2.1379, 58.72 %, 23.3 min); ff_hot 3.7475 (2.2862, 69.71 %, 13.2 min);
   machine shared, load ~11 on 8 cores. Met at every corner; ff_cold has 3.3 MHz of margin.
   tt and ff_cold ran before the vco bench's warm-up point (docs/notes/vco-first-point.md).
   Open: the margin at ff_cold is thin; the regulator's design value could rise ~8 mV
   (Rfa 36 k gave 0.539 .. 0.556 V in the operating-point sweep), not yet benched.
   The rows at wirex = 2 were not run.
3. 2026-12-22, the ring's bias a switched-capacitor reference clocked by refo (I = Csc * 0.3
   vreg * fref, 1.75 pF; review R20, docs/notes/ring-sc-reference.md) at the specification's
   corners of 2026-12-21. Five points a corner first (`vco.run_points`, /tmp/sc/r_<c>_c), then
   the vco bench by hand (`SIGNOFF_CORNER=<c> python3 benches/vco.py build/vco/<c>` in the
   worktree of commit 2212b8d, 15:28 to 15:40, load ~6 on 8 cores): fmax 3.9905 tt, 4.0649
   ss_hot, 4.1475 ss_cold, 3.7201 ff_cold, 3.8021 ff_hot; fmin 2.2370, 2.2076, 2.1212, 2.1720,
   2.3657; least overlap 49.30, 18.42 (ss_hot, bands 29/30), 32.39, 67.76, 60.01 %. Met at
   every corner (the Vgs/R reference's ff_hot reached 2.9336 GHz); the issue's 3 % (3.708 GHz)
   held with 0.3 % at ff_cold, and ss_hot's overlap missed 20 %.
4. 2026-12-22, bands 10 % larger, Csc 1.8 pF, Rt 23.5 -> 18 kohm (commit a98fba1; `vco.py`
   by hand, build/vco_d/<c>, 15:41 to 16:08, load ~8): fmax 4.0981 tt, 4.1450 ss_hot, 4.2497
   ss_cold, 3.8408 ff_cold, 3.9065 ff_hot; fmin 2.1893, 2.1458, 2.0626, 2.1367, 2.3322;
   overlap 54.68, 26.23, 38.83, 71.12, 64.41 %. f(0, 0.30) + f(1, 0.30) = 4.827 GHz at ff_hot,
   over the 4.8 GHz that keeps 2.4 GHz off band 0 in the band search (model range assertion).
5. 2026-12-22, band unit 5.5 -> 5.75 fF (commit 9afbb3a; `vco.py` by hand,
   build/vco/<c> in a worktree of that commit, 16:11 to 16:35, load ~12): see
   docs/notes/ring-sc-reference.md for the table.
