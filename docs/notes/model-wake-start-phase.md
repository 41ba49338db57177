# model: the held ring restarts from its held state, not from the phase it stopped at

Seen 2026-12-20, tt, with the model bench (`python3 benches/model.py --reuse` on parameters of
the committed blocks of HEAD; the standby runs start from the benched codes as overrides): a
standby of 100 us entered in each of the five accumulator states of N = 12.2 wakes 0.1, 0.1,
0.3, 0.3 and 0.5 cycles off the lock point (the states step the error by a = 0.2 cycle), and the loop takes 0.36 to 0.53 us back to within 5 ps of its
mean phase error (the row allows 0.5 us); the worst start lands next to the detector's
unstable zero and slides half a cycle.

Cause. When ring_en falls, the ring's sink turns off and ph4 (ph0 in the ring of the working tree) is
pulled low: the ring settles
into one fixed held state whatever its phase was. On ring_en it restarts from that state, so
its first rising crossing of ph0 - ph4 comes a fixed delay after ring_en (three wakes of the
model bench's own deck at different stop times agree within 0.5 ps; the wake bench reports
its spread). The logic (rtl/gsc_accum.sv) keeps psi through the standby and adds START_OFS on
the wake, which is right for a ring that freezes where it stopped: here the ring's phase at the
first sample after the wake is set by the start delay alone, while the kept psi expects the
phase the ring had at the stop, which depends on the accumulator's state at that instant (a
full cycle's spread over the states of a general fraction).

Fix (for the logic): on the wake, load psi from the ring's restart phase, not psi plus an
offset: with the ring started on refo's fall and its first crossing start_delay later, the
phase at the k-th sampling edge after the wake is ((k - 1/2)*T_ref - start_delay + d_dtc)*f;
set psi so that the accumulator's expectation equals it (START_OFS as an absolute start phase,
benched). The model keeps the ring's restart as benched and reports the relock of each of the
five states (`# relock by accumulator state`).

Later run (the model bench on the working tree's blocks at 16:00, build/model/full_<c>):
relock 0.23, 0.26, 0.35, 0.42 and 0.48 us over the five states at tt (relock_us 0.476); at
ss_hot (2.5 MHz loop) 0.48, 0.85 us and, for two states, no relock within 40 us: the loop
slides off and vtune leaves its window (the range assertion fires).
