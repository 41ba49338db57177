# model: the wake's vreg step and frequency error were never applied

**Failure.** With the wake's frequency error taken from the wake bench's vreg trace (issue 22),
a test table of +52.6 MHz over the first 5 ns after ring_en (about 0.26 cycle) left every
standby run's phase unchanged, period for period, against a table of zeros (model bench
`--reuse --no-noise` at tt on the parameters of build/h2/model_tt, 2026-12-22 15:40 to 15:43,
build/h2/t/reuse_big against reuse_zero: relock 0.060, 0.072, 0.056, 0.068, 0.072 us in both).

**Cause.** model/gsc_model.sv applied the wake (the regulator's step held from then on and the
ring's frequency error) only when ring_en rose while `in_stby` was set. The standby ends at the
end of the period in which the scenario clears CTRL.standby, and the sequencer raises ring_en
one or more periods later, so `in_stby` was always clear by then: no model run since the wake
was modelled carried the wake's step or its frequency error (the constant wake_ferr for 10 ns
before issue 22 included). The relock figures were the phase search's and the loop's alone.

**Fix.** The end of a standby with ring_en low marks the wake due (`wake_due`), and the next
rise of ring_en is the wake. The same test then moves the phase by 0.25 cycle at the first
samples after the wake (0.26 less the 289 ps before the ring's first crossing), which the phase
search takes up; relock 0.080, 0.072, 0.060, 0.068, 0.072 us against 0.060 .. 0.072 with zeros.
