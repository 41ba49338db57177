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
its own periodic deck. The band search's vco sessions ran two more, their regulators 0.1 mV
apart (0.5239, 0.5238 V), against a cache keyed to 0.1 mV.

**Fix.** One periodic state a corner. spicelib.sc_start_ic takes a given shift; the phases
bench's seeds take the nominal run's (spicelib.shift_used) on their own averaged operating
points. The periodic deck runs at vreg rounded to 1 mV (SC_PSS_VGRID), so the sessions of one
bench share one run.

What the seeds lose: their own shifts at ss_cold were -123 to -215 uV at the sink's gate g
against the nominal's -168 uV (the seeds of the clean-clone run): up to ~0.25 % of the sink
current as a start offset. The gate's 10 us filter holds it through a seed's 17 ns, so it is a
frequency offset of the seed's ring more than a drift; the step errors are taken against each
window's own period. What the grid loses: the shift moves by ~0.8 uV at g a millivolt of vreg,
so half a millivolt is < 0.5 uV at g (~0.001 % of the current).

**Result.** `SIGNOFF_CORNER=ss_cold python3 benches/phases.py build/ph/ss_cold` (2026-12-23
02:30 to 02:38, other runs beside it): 7.94 minutes (band search 1.46, nominal 1.67, ten seeds
4.81), step_err_ps 0.7849 against the clean-clone run's 0.8037 at the guard. Seed by seed the
step errors moved by up to 0.09 ps (seed 3, whose regulator sat at 0.613 V: -0.119 -> -0.029
ps on step 0), most by < 0.04 ps; the nominal's settled steps by up to 0.02 ps (the grid's
0.1 mV and the bench's own scatter, docs/notes/phases-bench-cost.md). The row's figure is the
worst seed: 0.785 ps against the limit of 1.5. Still over the issue's 5 minutes and review
R22's 6 (pending phases-time).

The vco bench at tt with the grid (`SIGNOFF_CORNER=tt python3 benches/vco.py build/ph/vco_tt`,
2026-12-23 02:29 to 02:38): one periodic deck in place of three, every figure equal to the
clean-clone run's (fmin, fmax, overlap, kvco, band 19; table entries within 0.1 MHz), 9.1
minutes against 10.8 (table 8.8).
