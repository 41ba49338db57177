# loop-time: attempts

Target: the loop bench (benches/loop.py, the whole transistor loop with the logic through
d_cosim) <= 30 minutes at tt on one core (review R4, R16), so that it can run at every corner
inside CI's 100 minutes and judge the rows lock_typical, lock, power and model_agreement.

1. Breakpoint windows at the reference edge and a 5 ps largest step (2026-12-20, before this
   file; docs/notes/loop-timestep.md): tt ran 150 ns at 5 ps in 17.6 minutes, but the
   prescaler's first stages stopped the transient just after the ring started at 6.5 ps (tt)
   and at 4 and 5 ps (ff_cold); the bench kept 3 ps. The clean-clone sign-off run (18:01,
   commit 3699a36) timed out at tt and ss_hot after 95 minutes of ngspice, 0.9 us unfinished.
2. Integration method and linear solver (helper's runs, 2026-12-20 22:02 to 23:26, 12 ns
   ring-start deck and 150 ns loop runs; docs/notes/loop-step-newton.md): Gear stops at the
   ring's first edges at 5, 6.5 and 8 ps (tt) and 5 ps (ff_cold), earlier than trap; backward
   Euler stops at 6.5 ps before the ring starts; KLU in place of Sparse saves ~3 % and gives the
   same waveforms to 0.02 ps (a KLU run of the clean-clone deck by the lead found no operating
   point at tt, 22:04). Baseline at 3 ps, trap: 6.4 simulated ns a minute at tt (23.4 minutes
   for 150 ns), 7.2 at ff_cold. Nearly all the time is the BSIM-CMG (OSDI) evaluation: ~6.3 ms
   a Newton iteration for the deck's devices, 3.6 iterations a time point.
3. The prescaler's stack nodes given 0.5 fF each (blocks/presc.sp; docs/notes/presc-fast-edges.md):
   the ring-start deck runs at 6.5 ps (tt) and 5 ps (ff_cold); the loop at 5 ps runs 150 ns at
   tt in 14.4 minutes (10.8 ns a minute, 1.63x) but stops at ff_cold at 89.4 ns on the phase
   mux's output inverters. The bench stays at 3 ps; the capacitors stay in the block.

Analysis: at 3 ps a 0.7 us run needs 100 to 116 minutes at tt (a 0.7 us run reached 483 ns
in 68 minutes); even a 5 ps step held at every corner would give 62 to 71. The missing factor
of four to five is in the devices' evaluation, not in the step or the solver; what is left is
the bench's scope (fewer devices in the loop deck, e.g. the six dummy phase loads as their
benched input capacitance, or a shorter judged window) or the simulator (ngspice retries a
failed OSDI step from the diverged iterate: docs/notes/loop-step-newton.md). Status: unmet;
under the sign-off run the bench's ngspice is stopped at 35 minutes (CI's time), and the
loop rows stay open in signoff/pending.

4. The bench's scope, issue 13 (2026-12-21): the held ring started from its own operating
   point (docs/notes/loop-held-ring-ic.md), so the loop needs no long acquisition; the logic
   finds the ring's phase while the pump is blanked (rtl/gsc_phacq.sv); lock windows of 16
   periods (LOCK_WIN 4) and the offset loop on 4 signs (OFS_CNT 4), so that the flag can rise
   inside the run; 256 ns simulated, the last 16 periods judged. Measured: `signoff sim
   signoff/pll.toml loop --corner tt` (ended 2026-12-21 18:49, a load of ~10 on 8 cores):
   24.9 minutes of ngspice at tt (10.3 simulated ns a minute, 104,236 time points), 28.2 in
   all with the benching; by hand at ss_hot 25.2 / 28.6. The deck still runs at its 3 ps step
   and its cost a simulated ns is as before (a little less: the ring's start is cheap); what
   changed is the simulated time needed. Status: within review R22's 40 minutes a variant at
   tt and ss_hot.

5. The loop bench as the model's second bench (issue 13, 2026-12-21): the model bench's stages
   that the loop needs (no pushing, noise or wake) and the model's power-on at the bench's
   own corner, then the transistor loop from that state with two phase steps: 393.5 ns
   simulated (8 register writes, VREG_WAIT 1, the pump at 107 ns, the judged window ending
   49 periods later, 10 + 12 periods of step responses). Measured by hand at a load of ~9 on
   8 cores (`SIGNOFF_CORNER=<c> python3 benches/loop.py`, build/l13b/<c>, 22:11 to 22:50):
   model stages 7.0 to 8.0 minutes, vco points 0.8 to 1.2, transient 22.9 to 25.3 (15.5 to
   17.2 simulated ns a minute), 30.9 to 34.8 in all. Status: within review R22's 40 a variant
   by hand. Under the clean-clone sign-off run of 2026-12-21 22:53 (commit b9d08a9, 8 cores):
   26.6 to 29.9 minutes a variant (model stages 5.6 to 6.5, transient 20.1 to 22.4), within 40.
