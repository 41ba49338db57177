# model bench: the detector deck stopped at ss_cold and ff_cold

Seen 2026-12-21 03:20 (`SIGNOFF_CORNER=<c> python3 benches/model.py --blocks <snapshot of the
committed blocks> --rundir build/s10/model_<c>`, ss_cold and ff_cold): the "det" stage stopped
with "Transient op failed, timestep too small". tt, ss_hot and ff_hot ran through.

Causes, two, one after the other:
1. The operating point. The deck starts with the ring held (ring_en rises at 50 ps), and the
   held ring's nodes sit on subthreshold currents that Newton does not find at the cold
   corners: the loop bench's failure of review R16 (docs/notes/loop-cold-operating-point.md).
   Fix: the deck states the held ring's state by .ic (HELD_RING_IC_DET, the loop bench's
   HELD_RING_IC on the deck's own node names). Then the operating point was found.
2. The first reference edge. With the operating point found, both corners stopped at 8.058 ns,
   58 ps after refd's first rising edge ("trouble with node p0"), at the deck's 4 ps largest
   step: an edge caught half-way between two time points, as in
   docs/notes/loop-timestep.md. The same deck at 3 ps and at 2 ps ran through at ss_cold
   (ngspice by hand on the bench's det.sp, build/s10/dettest, 2026-12-21 03:38 to 03:44).
   Fix: STEP_DET 3 ps at every corner (the df/dvreg deck's step already); the stage costs
   about a third more (~1 minute).

Third, same runs: at ss_cold the "ops" stage then stopped in benches/leakage.py's DC sweep
(sscp, lpf, vreg and the held ring in standby): "Transient op failed, timestep too small"
after gmin and source stepping. A DC sweep takes no .ic, and .nodeset with the held ring's
state did not help (ngspice by hand, build/s10/lktest). The held ring's floating subthreshold
nodes are the cause (signoff/pending ring-held-state); not fixed in the ring here. The model
bench now prints the failure and takes the held node's leakage at that corner from its own op
of sscp + lpf without the ring (the ring adds only its tuning gate Nt); params.json's source
names the failure. The leakage row itself is benched at ff_hot, where the sweep runs.
