# The transistor loop had about 14 times the planned loop gain

Seen: the whole transistor loop at tt (`python3 benches/loop.py`, 2026-12-20, 0.7 us, 43.5
minutes) did not lock: vtune swung +-20 mV and the output slipped cycles. Two causes.

1. The ring ran 45 MHz below the vco bench's band table: the bench loaded each phase with a
   1 fF stand-in, while in the loop each phase carries the phase mux's input inverter, the
   prescaler's or the output buffer's input or their dummy copies, about 4 fF more on a node
   of about 230 fF (1.5 %). 45 MHz is far beyond the sub-sampling detector's pull-in (the
   frequency helper, which would pull it, is not built yet). Fix: the vco bench now loads the
   phases with the real blocks (docs/notes/vco-phase-loads.md); band 20, vtune 0.3433 V at tt.

2. The loop gain. The plan took a sine-like mux output of about 0.4 V/rad; the phase mux
   built here ends in inverters, so mp/mn cross with rail-to-rail edges of about 20 ps, and the
   held difference moves about 3.6 V per radian of VCO phase within +-10 ps of the crossing.
   With the pump's 25 fC/V per pulse (gm about 250 uS, 100 ps pulse) and the ring's
   522 MHz/V, the phase correction per reference period is
       G = Kvco * R * gm * A * t_pulse = 2*pi*522 MHz/V * 10 k * 250 uS * 3.6 V/rad * 100 ps
         ~ 2.9,
   a crossover near 120 MHz, against about 0.2 (8 MHz) planned and 2 (the sampled loop's
   stability edge). Fix: the pump's degeneration resistor sets gm; 2/(Rdeg + 2/gm1) with
   gm1's share about 3.3 kohm gives gm ~ 18 uS at Rdeg = 110 kohm, G ~ 0.2.
   A loop with Rdeg = 50 kohm (G ~ 0.45) was run beside it as a bracket.

The detector's linear range is then only the +-10 ps around the crossing; beyond it the
sample saturates and the loop slews. A slower, sine-like mux output would give the planned
0.4 V/rad with a linear range of a quarter cycle: a choice for the next issue.
