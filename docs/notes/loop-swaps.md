# Swapping the blocks into the loop one at a time

All at tt, 2026-12-20, `python3 benches/loop.py --beh <the others> ...`, logic through d_cosim,
N = 12.2. "Stand-ins" are benches/beh/ (ideal blocks with the same ports).

| transistors | stand-ins | result | run |
|---|---|---|---|
| none | all | locked, lock 0.27 us, TIE MAD 0.16 ps | 1 us, 3 ps step, 1.0 min (docs/notes/loop-behavioural.md) |
| refbuf, dtc | the rest | locked, lock 0.12 us, TIE MAD 0.06 ps, 0.04 mW | 1 us, 3 ps step, 5.2 min (stand-in ring of 330 MHz/V then) |
| pmux | the rest | locked, lock 0.17 us, TIE MAD 0.09 ps, 0.19 mW | 1 us, 3 ps step, 9.6 min (stand-in ring of 330 MHz/V then) |
| presc, outbuf | the rest | no operating point (TSPC dynamic nodes; docs/notes/loop-operating-point.md) | - |
| sspd, cmp, sscp, lpf | the rest | "timestep too small" at 37 ns with the mixed deck | 0.8 us, 5 ps step |
| ring, vreg | the rest | not locked: the regulator of that hour took ~0.3 us to start and the ring ran late | 0.8 us, 5 ps step, 9.9 min |
| all | none | not locked: ring 45 MHz below target (phase loads), loop gain ~14x (Rdeg 5 k) | 0.7 us, 3 ps, 43.5 min |
| all, Rdeg 110 k | none | acquiring; window TIE MAD 8.4 ps, -75 ppm: not settled at 0.7 us | 0.7 us, 3 ps, 43.9 min |
| all, Rdeg 50 k | none | acquired (lock_us 0.36); window TIE MAD 3.5 ps but -31 ppm: the slow tail of the filter zero still in the window | 0.7 us, 3 ps, 43.1 min |

What the swaps taught: the ideal loop proved the accumulator's signs and the sampling-window
timing (review R1, R2); the DTC and the mux as transistors kept lock; the prescaler needs a
DC path for its operating point; the real ring's frequency depends on the phases' loads; and
the real detector is about ten times steeper than planned, which set the pump's gm. In the
Rdeg 50 k run the TIE settles to within 0.4 ps after 0.5 us, so the bench runs 0.9 us and
judges 0.5 to 0.9 us (benches/loop.py default).
