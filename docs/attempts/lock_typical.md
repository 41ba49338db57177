# lock_typical: attempts

Row: the transistor loop locks at N = 12.2 at tt (loop.locked = 1: over the last 100
reference periods the output's TIE varies by at most 5 ps in mean absolute value about its
average and the frequency error is at most 10 ppm).

1. `python3 benches/loop.py` (tt, 2026-12-20, 0.7 us, Rdeg 5 k, band 19 / vtune 0.3494 V from
   the vco bench with 1 fF phase loads): locked = 0, TIE MAD 75.5 ps, +23 ppm, cycles slipping.
   Causes: the ring ran 45 MHz low in the loop (loads), and the loop gain was ~14x the plan.
2. Same with Rdeg 20 k: locked = 0, TIE MAD 85.6 ps (the same frequency offset).
3. Band 20 / vtune 0.3433 V from the vco bench with the real loads; Rdeg 110 k: locked = 0,
   TIE MAD 8.4 ps, -75 ppm (still acquiring at 0.7 us); Rdeg 50 k: locked = 0, TIE MAD 3.5 ps,
   -31 ppm, lock_us 0.36 (settled from 0.5 us on, but the window began at 0.3 us).
4. Rdeg 50 k, 0.9 us (window 0.5 to 0.9 us), loop bench in `signoff run` on a clean clone,
   tt, 2026-12-20: locked = 1, TIE MAD 0.108 ps, +0.89 ppm, lock_us 0.38, power 2.64 mW. Met.
5. This session's blocks (RC mux edge, cascoded pump, process-free regulator, replica dummy),
   the logic with LMS and offset loop active, breakpoint windows at the reference edge: the
   loop bench in the clean-clone sign-off run (2026-12-20, 18:01, commit 3699a36) at tt
   timed out: ngspice stopped after 5700 s with the 0.9 us transient unfinished (ss_hot the
   same; ss_cold and ff_cold found no operating point, docs/notes/loop-cold-operating-point.md).
   No figure. The row is pending again until the bench fits its time (pending loop-time).
