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
