# loop bench: the ring ran 3 to 6 % above its benched frequency (design review R22)

Seen (design review R22, 2026-12-21): the loop bench run to its end by hand at tt and ss_hot
did not lock. The ring ran 3.0 to 3.5 % (tt) and 5.5 to 6.5 % (ss_hot) above the frequency
that the bench's own vco search had found for the same band and vtune (3.1425 GHz at tt for
band 21, vtune 0.3469 V, where the vco bench's deck gives 3.0501 GHz), the sampled phase
advanced 0.4 cycle a period and the helper never pumped inside 0.7 us.

Cause: the bench's .ic for the held ring (HELD_RING_IC, constants written once for tt) also
forced the Vgs/R reference's nodes a, b and c for the operating point. Released at t = 0 they
settle within nanoseconds, but the sink's gate gf sits behind Rgf*Cgf (100 kohm, 100 pF:
10 us) and kept the forced operating point's value, 0.2447 V against the circuit's own
0.2431 V. The sink runs in deep subthreshold, so +1.6 mV is ~+5 % of current and +3.4 % of
frequency. The .ic is needed at all because the held ring's nodes rest on subthreshold
currents that Newton does not find at the cold corners (loop-cold-operating-point.md; .nodeset
does not do it: tried again 2026-12-21, ss_cold and ff_cold, "Transient op failed").

Fix (benches/vco.py held_state, benches/loop.py held_ring_ic): the .ic values are the held
ring's own operating point, taken from the vco bench's deck (regulator, ring and the phases'
loads, ring held) at the corner, band and vtune of the loop's start: every node that the .ic
names, the sink's gates g, gf and gt among them. gf then starts where the circuit puts it.
The model bench's detector deck had the same constants (HELD_RING_IC_DET) and takes the same
values now; at the specification's corners of 2026-12-21 its constants had stopped the deck at
ff_cold ("timestep too small" at 8.05 ns, node p0); with the held ring's own state it ran
through (model bench by hand, `SIGNOFF_CORNER=ff_cold python3 benches/model.py --resume
--rundir build/corners/model_ff_cold`, 2026-12-21 17:50).

Result (`SIGNOFF_CORNER=tt python3 benches/loop.py --rtl <snapshot of the landed rtl>
--tstop 160e-9 --window 40e-9 --rundir build/loopfix/tt160`, ended 2026-12-21 17:43): held
gf 0.24312 V (the vco bench's 0.2431); with the pump blanked and vtune held the ring ran at
3.05084 GHz from edge counts against the vco bench's 3.05019 GHz at the same band and vtune
(+0.0215 %, printed as f_start_err_pct), 3.05193 GHz over its first 100 ns; the loop's TIE
settled within 5 ps 21 ns after the pump started (lock_us 0.108).

Left for review R24 (signoff/pending ring-held-state): the held ring still rests on
subthreshold currents (ph0 0.14 V, ph1..ph3 and vsr 0.34 V at tt), so the decks still state
it; a hold that puts every ring node at a rail would need no .ic at all. Holding single nodes
with small devices was tried before and fights the ring's 450- and 1350-fin inverters
(loop-cold-operating-point.md); with the cross-coupled pairs no static pattern of the eight
phases is free of a conducting stage unless the ring's pull-ups or vsr are switched too.
