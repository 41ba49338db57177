# supply bench: the regulator's answer to the ripple's turn-on biased the ring's figure

Found 2026-12-20 with `python3 benches/supply.py` (tt, blocks as committed, run
build/probes/sup_tt1, one 75 ns transient).

**Failure.** Fitting a 20 MHz sine over a quadratic to the ring's TIE over one ripple period,
the figure moved with the window: 2.43, 2.60, 2.80, 2.96 ps p-p for windows starting at 10,
15, 20, 25 ns; the PSRR 28.2 .. 26.6 dB. The mux, output buffer and reference paths moved
far less (pmux 0.85 ps from 15 ns on).

**Cause.** The ripple starts at t = 0 from the operating point, and the regulator (loop
crossover ~15 MHz) answers the turn-on with a decaying 20 MHz component of its own for the
first few tens of ns; the ring integrates vreg, so its TIE carries it. A quadratic does not
take out a decaying sine; a longer run (settled ripple) would cost another 50 ns of 314
transistors, against the 6-minute budget.

**Fix.** The ring's and vreg's fits also take out a 20 MHz sine times exp(-(t - 20 ns)/5 ns).
On the same run the ring then reads 2.93 .. 3.00 ps and the PSRR 26.2 .. 26.7 dB for windows
from 15 to 25 ns (2.74 ps from 10 ns); the bench's window is 20 .. 70 ns. The regulator's
own comment gives 25.9 dB at tt with the ring running. The short series of the other paths
(12 reference edges a period) do not carry two more terms and are fitted without it.
