# jitter: attempts

Row: integrated jitter <= 5 ps rms, 10 kHz to 100 MHz, at the worst corner (model.jitter_ps,
model/budget.py from the ring's impulse sensitivity by kicks and .noise at the cycle's bias
points, and the other sources).

1. Model bench, blocks of the working tree at 16:00 (`python3 benches/model.py`, tt and
   ss_hot, 2026-12-20): 8.88 ps tt (ring 8.5, vreg 2.4, pump 0.38), 18.1 ps ss_hot (ring
   13.4, vreg 12.2). Plot: docs/plots/phase_noise.png (tt).
2. Model bench on the final blocks (stage reruns in build/modelfast/r5_<c>, 2026-12-20):
   10.2 ps tt (ring 9.8, vreg 3.0), 21.7 ps ss_hot (ring 15.5, vreg 15.1).
Analysis: the ring's sink current is a Vgs/R reference mirrored 40x; its noise sets the ring
at about -75 dBc/Hz at 1 MHz, against the 0.6 ps ring budget (docs/notes/model-ring-bias-noise.md).
At ss_hot the regulator's noise reaches the ring through 2.5 to 3 GHz/V of pushing (review R6).
Next: low-pass the sink's gate node (the note's proposal) and bring pushing back under
1.5 GHz/V at ss_hot.
