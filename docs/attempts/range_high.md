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

At the specification's corners of 2026-12-21 (R with temperature, review R20) the landed ring
reaches 2.9336 GHz at ff_hot (clean-clone sign-off run of 2026-12-22 03:17). The attempts
below are on the branch scring (the ring's bias a switched-capacitor reference clocked by
refo, docs/notes/ring-sc-reference.md); none is in this landing, because the transistor loop
at tt did not lock on it (attempt 5).

3. 2026-12-22, I = Csc * 0.3 vreg * fref with Csc 1.75 pF; the vco bench by hand
   (`SIGNOFF_CORNER=<c> python3 benches/vco.py build/vco/<c>`, worktree of commit 2212b8d,
   15:28 to 15:40, load ~6 on 8 cores): fmax 3.9905 tt, 4.0649 ss_hot, 4.1475 ss_cold,
   3.7201 ff_cold, 3.8021 ff_hot; fmin 2.2370, 2.2076, 2.1212, 2.1720, 2.3657; least overlap
   49.30, 18.42 (ss_hot, bands 29/30), 32.39, 67.76, 60.01 %. The rows met but band_overlap at
   ss_hot; the issue's 3 % margins not at ff_cold (3.708 GHz) and ff_hot (2.328 GHz).
4. 2026-12-22, bands 10 % larger, Csc 1.8 pF, Rt 23.5 -> 18 kohm (commit a98fba1;
   build/vco_d/<c>, 15:41 to 16:08, load ~8): fmax 4.0981, 4.1450, 4.2497, 3.8408, 3.9065;
   fmin 2.1893, 2.1458, 2.0626, 2.1367, 2.3322; overlap 54.68, 26.23, 38.83, 71.12, 64.41 %;
   f(0, 0.30 V) + f(1, 0.30 V) = 4.827 GHz at ff_hot, over the 4.8 GHz that keeps 2.4 GHz off
   band 0 in the band search.
5. 2026-12-22, band unit 5.75 fF (commit 9afbb3a; build/vco/<c>, 16:11 to 16:35, load ~12):
   fmax 4.0941 tt, 4.1413 ss_hot, 4.2455 ss_cold, 3.8369 ff_cold, 3.9043 ff_hot; fmin 2.1454,
   2.0999, 2.0163, 2.0972, 2.2919; overlap 52.67, 22.76, 36.23, 69.89, 62.63 %: every range
   row and the 3 % margins met at every corner. `make loop` on it (tt, 16:11 to 17:05): not
   locked (lock flag low, TIE MAD 0.19 ps, +6.5 ppm), the ring starting +0.0891 % from the vco
   deck's frequency; the model at ss_hot: relock 39.0 us (noise through the pushing, R6).
6. 2026-12-22, attempt 5's ring with the periodic start state of the switched-capacitor
   reference (docs/notes/ring-sc-start.md) and its averaged equivalent made from the devices
   (signoff's netlist keeps no comment lines); the transistor loop locks on it at tt (`make
   loop`, 20:54 to 21:27). vco bench in a sign-off run of the branch (`signoff run -j 8
   signoff/pll.toml` in its worktree, commit 2b86ca7's benches, started 21:49; load ~14 on 8
   cores): fmax 4.0838 tt, 4.1256 ss_hot, 4.2304 ss_cold, 3.8283 ff_cold, 3.9045 ff_hot; fmin
   2.1396, 2.0906, 2.0080, 2.0935, 2.2932; least overlap 52.85, 23.52, 36.53, 69.91, 62.62 %;
   3.05 GHz in band 19, 20, 20, 22, 18. range_low, range_high and band_overlap met at every
   corner with the issue's 3 % margins (2.328 and 3.708 GHz); landed.
