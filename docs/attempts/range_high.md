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
