# phases bench: each seed ran the periodic-state deck of its own ring (over its 15-minute guard)

Found in the clean-clone sign-off run of 2026-12-22 23:21 (commit c4c66df): the phases bench
stopped at its 15-minute guard (signoff/pll.toml) at all five corners and gave no phase_steps
figure; ss_cold's own print read 14.99 minutes (band search 2.18, nominal 0.92, ten seeds
11.89). Each seed took ~1.2 minutes: its periodic start state ~35 s (benches/spicelib.py
sc_periodic_shift: the held ring alone, 1.2 us with the reference's switches) and its own
17 ns transient ~30 s (the run folder's file times, seed01 and seed02 at ss_cold).

**Cause.** Since the ring's switched-capacitor bias (docs/notes/ring-sc-start.md) every
transient starts from its averaged operating point moved by the periodic shift of its own
ring at its own vreg. A seed's ring carries its mismatch draw and its regulator sits elsewhere
(0.497 to 0.613 V at ss_cold), so no seed found the nominal's shift in the cache, and each ran
its own periodic deck.

**Fix.** One periodic state a corner. spicelib.sc_start_ic takes a given shift; the phases
bench's seeds take the nominal run's (spicelib.shift_used; where the nominal's own averaged
operating point fails and it starts from the vco deck's held ring, the shift that held state
took) on their own averaged operating points.

What the seeds lose: their own shifts at ss_cold were -123 to -215 uV at the sink's gate g
against the nominal's -168 uV (the seeds of the clean-clone run): up to ~0.25 % of the sink
current as a start offset. The gate's 10 us filter holds it through a seed's 17 ns, so it is a
frequency offset of the seed's ring more than a drift; the step errors are taken against each
window's own period.

**Result.** `SIGNOFF_CORNER=ss_cold python3 benches/phases.py build/ph/ss_cold` (2026-12-23
02:30 to 02:38, other runs beside it): 7.94 minutes (band search 1.46, nominal 1.67, ten seeds
4.81), step_err_ps 0.7849 against the clean-clone run's 0.8037 at the guard. Seed by seed the
step errors moved by up to 0.09 ps (seed 3, whose regulator sat at 0.613 V: -0.119 -> -0.029
ps on step 0), most by < 0.04 ps; the nominal's settled steps by up to 0.02 ps (that run also
had a 1 mV grid of the periodic deck's vreg, since dropped, see below).

**Found with it: the seeds' failed operating points.** Under `signoff sim signoff/pll.toml
phases` (build/simP, build/simP2, 2026-12-23, five corners at once beside other runs, load ~10
on 8 cores) tt, ss_cold and ff_cold gave figures in 12.3 to 14.4 minutes and ss_hot and ff_hot
stopped at the guard. A seed's own averaged operating point (the start state's a, c, o) fails
its first try at tt in some seeds (67 to 109 s before the shunt retry's 5 s), and at ss_hot and
ff_hot in the nominal and some seeds at every try (plain, 3 and 1 Gohm shunts: ~3 minutes a
seed before the held-state fallback; gmin, source stepping and the transient op all fail at
the regulator's xvreg.n1, with or without the nominal's .nodeset). Fix: spicelib's
STICKY_SHUNT_NAMES: for the seeds' decks ("phases_scop") a shunt that an earlier deck needed
is tried first, and after a deck that no shunt solved, one plain try precedes the fallback;
the same for the band search's vco sessions ("vco_scop"). The seeds' averaged operating points
skip gmin stepping (spicelib NO_GMIN_NAMES): in every log read (tt, ss_cold, ss_hot, ff_hot) it
failed before Newton or source stepping found the solution, and without it a converging deck
gave the same a, c, o to seven digits in 0.4 s against 3.0 s (ss_hot seed 2, build/gx). The
held-state fallback (the vco deck's held ring at band 16, 0.30 V, no mismatch) is computed
once a process, not once a failing seed. A band search's sessions may take a periodic state
computed within 0.5 mV of their vreg (spicelib SC_PSS_REUSE_V, set by the phases and vco
benches only): the vco bench at ff_hot with it (`signoff sim signoff/pll.toml vco --corner
ff_hot`, build/simV, 2026-12-23 03:25) gave the clean-clone run's figures (kvco 566.5 against
566.6 MHz/V, one table entry 0.1 MHz apart).

**A 1 mV grid, tried and dropped.** The periodic deck at vreg rounded to 1 mV let a bench's
sessions share one run (the vco bench at tt: one in place of three, every figure equal, 9.1
minutes against 10.8). But it moves every deck's start by < 1 uV, and the model bench's kicked
ISF deck at ss_cold then stopped with "timestep too small" at 23 ns (build/simA): the cache
stays at 0.1 mV so that the other benches' decks start exactly where the clean-clone run's
did; the ISF decks got a retry at a 1.5 ps step (benches/model.py ISF_TMAX).
