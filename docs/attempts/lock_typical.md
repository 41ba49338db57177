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
6. Issue 13 (2026-12-21 19:03, clean-clone sign-off run, commit ed06f5e): the held ring's .ic
   from its own operating point, the phase found in blanking, 320 ns: locked at tt (0.110 ps,
   -7.37 ppm), ss_cold (0.122 ps, +7.66 ppm) and ff_cold (0.067 ps, -2.59 ppm); ss_hot not
   (0.976 ps, -61.0 ppm); ff_hot has no band. Met at tt.
7. Issue 13, the loop bench from the model's locked state (codes of the model's power-on,
   vtune from the vco deck with its time-step error taken out), lock judged 49 periods after
   the pump starts, then two phase steps (`SIGNOFF_CORNER=<c> python3 benches/loop.py`,
   build/l13b/<c>, 2026-12-21 22:11 to 22:50): locked at tt (0.063 ps, -5.47 ppm, 2.71 mW)
   and ff_cold (0.107 ps, -8.16 ppm); not at ss_cold (+15.49 ppm) and ss_hot (-40.49 ppm,
   flag low). The start is right there (f_start_err_pct +0.0011 and +0.0601 %); after the pump
   starts the phase moves 3 ps (ss_cold) and 10 ps (ss_hot) from where the phase search left
   it while the offset loop walks the comparator's trim towards the pump's null, and the
   integrating node (106 ns) takes that up through the judged window. Analysis: the phase
   search aligns the ring to the comparator's threshold, the loop settles at the pump's null;
   a search against the pump's null, or the offset trimmed before the pump starts, is the
   lever (issue 14's wake and start work, review R24). lock_typical met at tt; lock unmet at
   ss_cold, ss_hot and ff_hot (signoff/pending).
8. Issue 13, 2026-12-22: the model's detector, pump and comparator benched at the loop's
   operating point (review R23: the comparator at the held common mode, 0.610 to 0.616 V, not
   0.575 V; the detector deck with the real regulator and the phases' own loads at pump code
   4; the pump's charge by code and vtune from DC decks at each sample's held levels;
   docs/notes/model-cmp-common-mode.md, model-det-loads.md), so that the model's offset code,
   from which the transistor loop starts, sits nearer the transistors' null: ss_hot 8 -> 12,
   ss_cold 15 -> 16. Loop bench by hand on those stages (`SIGNOFF_CORNER=<c> python
   benches/loop.py --rundir build/r23/loop_<c>`, branch r23det at 41b1a5f, 2026-12-22 01:55 to
   02:29): ss_hot -40.5 -> -24.8 ppm over the judged window, lock flag low -> high, TIE MAD
   0.395 ps, step_err_pct 9.30 -> 5.83; ss_cold +15.5 -> +11.1 ppm, flag high, 0.204 ps,
   step_err_pct 9.73 -> 6.44; locked = 0 at both. The transistors' trim still walks after the
   pump starts (ss_hot 12 -> 17 -> 14, ss_cold 16 -> 12 -> 14), the same shape from either
   start code: the phase search's alignment to the comparator's threshold against the pump's
   null (docs/notes/loop-phase-search-vs-null.md) remains, and the integrating node's tail
   (106 ns) carries it through the judged window. Third recorded attempt at lock for ss_cold
   and ss_hot (6, 7, 8): the row stays open with these figures until the start work of review
   R24 (a phase search against the pump's null, or the offset trimmed in blanking; the next
   issue's) or a judged window past the tail, which the bench's 40 minutes do not hold (each
   16 periods more cost ~3.7 minutes of transient at ss_cold).
9. Issue 22, 2026-12-22: the ring's current from a switched-capacitor reference, its
   transients started from the reference's periodic state (docs/notes/ring-sc-reference.md,
   docs/notes/ring-sc-start.md), in the sign-off run of the landing's benches in its worktree (`signoff run -j 8 signoff/pll.toml`, started 2026-12-22 22:11, load ~8 to 14 on 8 cores): tt locked (TIE MAD 0.074 ps, +2.88 ppm), ss_cold
   locked (0.119 ps, -9.05 ppm, step_err_pct 10.1, the start -0.0097 %), ff_cold locked
   (0.052 ps, +1.53 ppm); ss_hot not locked (1.962 ps, -123.0 ppm, lock flag low), started at
   vtune 0.40338 V in band 19, above the 0.22 to 0.38 V the band plan asks, with the start
   +0.0628 % and the sink's pushing 3.0 GHz/V there (review R6, docs/notes/ring-core-pushing.md);
   ff_hot was still running when the run was stopped for the clean-clone run.
