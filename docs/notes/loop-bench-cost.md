# What the loop bench costs (review R4)

The loop bench (`benches/loop.py`) simulates blocks/pll_core.sp with every block as
transistors: 399 devices (ring 81, pmux 60, sscp 52, presc 42, sspd 32, cmp 30, dtc 27,
phload 26, vreg 23, outbuf 12, refbuf 8, lpf 6), the logic through d_cosim and about 70
XSPICE bridges. Simulated time 0.7 us (pump enabled from about 80 ns, the last 100 reference
periods judged), largest step 3 ps (docs/notes/loop-timestep.md), trap, one thread.

Measured at tt, 2026-12-20, one core each, with other simulations on the machine:
- 373 devices (before the dummy loads), 0.7 us: 43.5 minutes (`python3 benches/loop.py`,
  run folder /tmp, not kept); the bench's own benching before it (find_band at most 14 short
  vreg+ring runs, find_gain a few DTC runs, verilating the logic) takes 2 to 3 minutes.
- It prints its own measured minutes on every run (`# measured minutes`).

That is over the 30 minutes a corner that review R4 budgets, by about half: the step is
capped at 3 ps by a convergence failure at the reference edge, not by accuracy. Open in
signoff/pending (`loop-time`): a receiver and DTC that converge at 6 to 8 ps would halve it.
