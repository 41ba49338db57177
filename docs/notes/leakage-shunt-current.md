# leakage bench: the cold corners' sweep read its retry's shunt (1056 pA)

Found in the clean-clone sign-off run of 2026-12-22 23:21 (commit c4c66df), the model bench's
log at ss_cold: "leakage 1055.94 pA" against 7.97 at tt, and its ops stage 8.9 minutes against
0.6 (ff_cold 9.3; the loop bench's model stage 20.7 and 19.8 minutes at ss_cold and ff_cold
against 12.2 at tt).

**Cause.** benches/leakage.py's DC sweep of the held vtune node finds no operating point at
ss_cold and ff_cold: gmin stepping, source stepping and the transient op fail at the
regulator's xvreg.fb (~43 s a seed, eleven sweeps). spicelib's run then retried the averaged
deck with a 3 Gohm shunt from every node to ground (OP_RETRY_RSHUNT, meant for operating
points whose currents are microamps). Here the figure is picoamps at vtune: the shunts on the
blocks' inner nodes drew their current through the blocks' sense sources, and the sweep read
them as leakage.

**Fix.** The sweep never runs with a shunt. leakage.op_guess solves the same circuit with the
3 Gohm shunt at vtune = 0.15 V, and its node voltages become the .nodeset of the sweep, which
runs without any shunt (spicelib.run with prepared=True: no retry). A sweep that still finds
no solution fails the bench. The guess costs ~5 s a seed at every corner; the plain sweep's
43-s failure at the cold corners goes.

The guess moves the tt figures a little: the plain sweep and the guessed one agree at 0.15 V
(-5.41 pA, seed 0) and differ by up to 1.1 pA above it (0.30 V: +1.69 plain, +0.40 guessed);
a single operating point at 0.30 V without any guess gives +0.57 pA, so the guessed sweep is
the nearer to the point-by-point solution (the off band switches' floating nodes x*_4 and k1m
settle 0.07 to 0.2 mV apart; build/lk, 2026-12-23). Tighter reltol (1e-5, 1e-6) finds no
solution even at tt. Only the regulator's and ring's nodes in the guess are not enough at
ss_cold and ff_cold.

**Result.** `leakage.worst_case(..., 2)` by hand (build/lk/w_<corner>, 2026-12-23 02:33):
ss_cold 3.86 pA worst of seeds 0..2 (was 1056 pA), 0.22 minutes for three seeds; tt 6.86 pA,
0.19 minutes. Outside signoff the block files' '$' comments cut the mismatch draw short
(docs/notes/phases-bench-cost.md), so the seeds here are not signoff's; seed 0 is.
