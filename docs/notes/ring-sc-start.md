# ring: the switched-capacitor reference started from its averaged state, not its periodic one

Found 2026-12-22 on the branch scring (review R20, R25). The transistor loop at tt did not lock
on the ring with the switched-capacitor bias (`make loop`, 16:11 to 17:05: lock flag low, the
comparator 2 of 16 ones in the judged window, TIE MAD 0.19 ps, +6.5 ppm), and the ring started
+0.0891 % from the vco deck's frequency at the same band and vtune.

**Cause.** Every transient started the reference from the operating point of its averaged
equivalent (1/(Csc fref) in place of the switches, benches/spicelib.py). That is not the
switches' periodic steady state: Ns1's and Ns2's channel charge, Csc emptied to ~2 mV rather
than to 0 in its half period, and a's ripple against the amplifier's mean leave the charge per
period under Csc * vh. The held ring alone on an ideal vreg (0.5318 V, tt), started from the
averaged state and run 4 us with the switches (build/exp, 2026-12-22 20:29 to 20:43; the same
in the vco bench's whole held deck): the sink diode's gate g settled 127 uV lower within
~1 us (within 1 uV from 1.0 us), c 239 uV higher, a 1.3 mV higher at refo's phase of t = 0:
~0.36 % less current (g is a subthreshold diode: the current changes by e in ~35 mV). In a running
ring the sink's gate filter (Rgf * Cgf = 10 us) passes that move to the sink slowly: the ring's
frequency falls by ~0.3 % over tens of microseconds, a ramp that the loop follows with a
standing phase error (type II), so the comparator stays one-sided and the lock flag low.
The vco bench's figures carry the same start: its points are read within ~10 ns of the start,
before the move has reached the sink.

**Fix.** benches/spicelib.py sc_periodic_shift: the ring alone, held, on an ideal vreg at the
deck's averaged vreg, run SC_PSS_T = 1.2 us (300 of refo's periods, so the state is read at the
phase of every bench's refo at t = 0) from the averaged operating point; the move of every held
node (periodic minus averaged) is added to the averaged state in the .ic of every transient
deck (sc_start_ic) and in vco.held_state (the loop's and the model's held decks). ~35 s a
corner and vreg (to 0.1 mV) in a bench's process. held_ic writes the inner nodes to 1 uV
(it wrote 10 uV, 0.03 % of the sink current at g).

**Result.** `make loop` on the branch with this start (tt, 2026-12-22 20:54 to 21:27, 33.4
minutes by the bench's own print): locked = 1, lock flag up from 299.1 ns, the comparator 10
ones of 16 decisions in the judged window, TIE MAD 0.0735 ps, +2.87 ppm, power 2.914 mW,
step_err_pct 4.27; the held sink gate gf 0.24620 V in the loop deck, the periodic state's
0.2462097 V. Its waveforms (vtune.txt, tie.txt, bias.txt of build/loop/tt, read with numpy and
the lock plot): vtune held at 0.33739 V until the pump starts at 107 ns, then up to 0.3399 V
(+2.5 mV, ~1.5 MHz: the start error below) and settled at 0.3386 to 0.3388 V from 200 ns; the
output's TIE walks from -14 ps at the ring's start to +8 ps at 110 ns while the pump is
blanked, then holds within 0.3 ps (sd) over 200 to 300 ns; both phase steps (10 ps at 301 ns,
80 ps more at 341 ns) are followed as the model's run follows them (4.3 % and 1.9 % apart);
gf, g and o move by less than 40 uV from 44 to 390 ns.

**Still open.** f_start_err_pct -0.0346 % at tt (the landed Vgs/R ring: -0.0004 %), against
0.01 %. Not the vco deck's own start: the same deck run 80 ns (band 19, 0.30 V, 4 ps, tt)
reads 3.02636 GHz in the bench's window 1.4 to 2.6 ns and 3.02651 to 3.02684 GHz in windows
from 2.6 to 80 ns (within 0.011 %), and its gf falls the same 12.7 uV at the start as the loop
deck's (Nbyp's charge, both decks). Suspected: the loop's refo comes through refbuf (125 ps
edges from the pad), the benches' from an ideal 20 ps clock, so the loop's reference settles
to another periodic state; the periodic deck with refbuf in place of the ideal clock stopped
with "timestep too small" at ph0 at its first edge (build/exp, 21:40) and was not pursued.

**Found with it under signoff (2026-12-22, sign-off runs of the branch at 21:31 and 21:49).**
signoff's netlist keeps no comment lines and holds every cell: the averaged equivalent kept as
"*sc-avg" comments of blocks/ring.sp vanished (every deck ran the zero-current state: "band 0
vtune 0.15: the ring does not oscillate"), and decks that do not use the ring (the model
bench's DTC decks) were taken to have its switched capacitor and stopped asking for its state.
Fix: the equivalent is made from the devices Csc, Ns1 and Ns2, and a deck has the switched
capacitor only when its top level reaches the ring (benches/spicelib.py has_sc). The periodic
deck itself stopped with "timestep too small" at the held ph0 in the phases bench's mismatch
seeds (ss_cold seed 3, ff_cold seed 3, whose regulator sat at up to 0.645 V): it is retried with
gear, smaller steps and the phases held, then falls back with a note (spicelib
periodic_or_averaged); those seeds' decks and the seeds' own periodic states cost the phases
bench its 15-minute guard (signoff/pending phase_steps).
