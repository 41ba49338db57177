# The loop's ring started 100 to 760 ppm fast: the vco deck's time step

**Failure.** Started at the vtune where the vco bench's deck puts the ring on 3.05 GHz, the
transistor loop's ring ran faster than that deck said: f_start_err_pct 0.012 to 0.076 % in the
clean-clone sign-off run of 2026-12-21 19:03, and from the model's locked state (first runs of
the new loop bench, build/l13/<corner>, 2026-12-21 21:35 to 22:07) +172 ppm at tt, +240
ss_cold, +101 ff_cold and +764 ss_hot against 3.05 GHz, edge counts between the ring's start
and the pump's. The filter's integrating node (R1 C1 = 106 ns) then took the offset up over
hundreds of nanoseconds: the frequency error over the 16-period window before the first phase
step was -18.9 ppm at ff_cold and -67.3 ppm at ss_hot (`locked` needs 10), and at ss_hot the
drift of the output's TIE before the step (0.19 ps a period) was most of the 10 ps step's
19.0 % gap to the model.

**Cause.** Not the circuit: the integration. The vco bench measures with a largest step of
4 ps and trapezoidal integration, whose error slows a ring as f0 - c h^2. Band 21 at
0.34647 V, tt (build/l13/vstep, 2026-12-21 22:03): 3.049951 GHz at 4 ps, 3.050206 at 3 ps,
3.050394 at 2 ps, so f0 = 3.050534 GHz; the loop deck, whose breakpoint windows take the
edges in 0.5 to 2 ps steps and its largest step is 3 ps, ran that ring at 3.050524. At ss_hot
(band 31, 0.36423 V) the same law gives +162 ppm of the 764: the rest is not explained yet.
Over the corners the step-free frequency lies 166 (ss_hot) to 328 ppm (ff_cold) above the
4 ps one (build/l13b, 2026-12-21 22:11 to 22:20).

**Fix.** The loop bench finds vtune by the secant at 4 ps (vco.vtune_at), then measures that
point at 3 and 2 ps and takes the step-free frequency f(2) + (f(2) - f(3)) * 4/5
(vco.freq_fine_ghz), and moves vtune by its distance from 3.05 GHz over the secant's slope.
f_start_err_pct is now printed against that step-free frequency: -0.0004 % tt, -0.0213
ff_cold, +0.0011 ss_cold, +0.0601 ss_hot in the clean-clone sign-off run of 2026-12-21 22:53
(ss_hot's 600 ppm remain unexplained). The vco bench's own rows (range, overlap) keep their
4 ps step: 0.02 to 0.03 % is far inside their margins; the tuning table's frequencies read
that much low.
