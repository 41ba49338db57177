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
3. The sink's gate low-passed (blocks/ring.sp: Rgf 100 k, Cgf 100 pF x cscale after the
   mirror, bypassed while held; the tuning current on its own diode and sink), helper's runs
   of benches/model.py's ring-noise functions with the model's other parameters kept
   (2026-12-20, 22:00 to 23:08, docs/notes/model-ring-bias-noise.md): vsr noise 7.4e-20 ->
   6.4e-21 A^2/Hz at 1 MHz (tt); ring share 8.49 -> 2.48 ps tt, 13.42 -> 3.84 ps ss_hot;
   jitter in all 8.84 -> 3.50 ps tt, 18.13 -> 12.77 ps ss_hot (the regulator's own noise,
   12.2 ps through the pushing, is now the largest term at ss_hot).
Next: the regulator's output noise and its pushing at ss_hot (review R6); the cascode's bias
(~40 % of the ring's remaining vsr noise).
4. 2026-12-21. The loop's gain calibrated by the logic (the pump-gain code, review R12;
   docs/attempts/bandwidth_peaking.md attempt 5): at ss_hot the loop runs at 11.4 MHz instead
   of 5.2, and the regulator's noise, which enters through 1 - H, falls from 4.72 to 2.31 ps.
   Model bench by hand at each corner (`SIGNOFF_CORNER=<c> python3 benches/model.py --blocks
   <copy of this landing's blocks>`, build/lead/mA_<c>, 2026-12-21 09:38 to 10:08): tt 2.17 ps,
   ss_hot 2.78, ff_hot 2.20, ss_cold 1.95, ff_cold 1.97. Met at every corner.
