# model: with per-period noise, one wake's relock reads the noise's extremes

Seen 2026-12-22 (`SIGNOFF_CORNER=<c> python3 benches/model.py --rundir build/n2_<c> --reuse`
on copies of the model bench's finished folders from 2026-12-21 18:10
(/work/main/build/final/model_<c>), 01:34 to 01:36), once the model's runs drew per-period
noise (docs/notes/model-noise-pgcal.md): relock_us 38.44 at ss_hot and 39.51 at ss_cold, the
five accumulator states 12.3 to 39.5 us, against 0.092 and 0.076 us for the same runs with
`--no-noise` (build/q2_<c>). tt and ff_cold read 0.100 and 0.092 us.

**Cause.** The row's rule (benches/model.py relock_time, as landed) takes the first 8-period
window from which on the 8-period mean of the sampled phase error stays within 5 ps of its
mean before the standby, to the run's end. With the noise that 8-period mean has an sd of 0.7
to 2.0 ps at lock (table), so over the 40 us after the wake it leaves the 5 ps band again by
chance, late in the run: the rule then reads the time of the noise's last excursion, not the
loop's relock. The same rule on each of the runs below gives over 1 us in 40 of 40 runs at
ss_hot, 38 of 40 at ss_cold (one of them outside the band at the run's end), 2 of 40 at tt
and 0 of 40 at ff_cold, up to 39.9 us.

**Fix.** The row is read as the mean over an ensemble of noisy wakes (the deterministic part of
the transient, what a user of the loop gets on average), and it covers review R24's test
(relock at each accumulator state, with noise): for each of the five states of N = 12.2, the
standby run and 7 more with fixed seeds (200 + 10 j + i), the sampled phase error averaged
period by period, each run aligned to its own wake, judged by the landed rule; relock_us is
the largest over the states (benches/model.py docstring). Per state the bench also prints each
seed's own first entry into the 5 ps band, the state's run without noise, and the noise at lock
of the mean and of one seed. No limit moved: the band is 5 ps and the row 0.5 us as before.

The same command on the bench of this change (build/e2_<c>, 2026-12-22 01:42 to 01:44); noise
at lock: from 10 us after the wake to the run's end (7,500 periods), sd of the 8-period mean:

| corner | relock_us (mean of 8) | states | without noise, worst state | one seed's first entry, 40 runs | sd at lock, mean of 8 (one seed) | mean's largest excursion |
|---|---|---|---|---|---|---|
| tt | 0.068 | 0.064, 0.052, 0.060, 0.060, 0.068 | 0.076 | 0.036 to 0.108 | 0.38 to 0.40 (1.04 to 1.11) ps | 1.51 ps |
| ss_hot | 0.072 | 0.072, 0.052, 0.068, 0.060, 0.064 | 0.092 | 0.036 to 0.112 | 0.56 to 0.58 (1.58 to 1.62) ps | 2.41 ps |
| ss_cold | 0.064 | 0.052, 0.052, 0.056, 0.064, 0.040 | 0.076 | 0.040 to 0.124 | 0.59 to 0.73 (1.66 to 2.00) ps | 2.62 ps |
| ff_cold | 0.068 | 0.068, 0.052, 0.052, 0.068, 0.064 | 0.076 | 0.040 to 0.104 | 0.24 to 0.30 (0.68 to 0.86) ps | 1.30 ps |

(us unless marked.) With 8 seeds the mean's 8-period sd is 0.35 to 0.37 of one seed's (1/sqrt(8)
is 0.35); its largest excursion over the 30 us is under 2.7 ps, against the 5 ps band.

**Limit of the reading.** The mean can enter the band before any seed does: in the first
periods after the wake the phase acquisition leaves the seeds' errors on both sides. At ss_cold,
state 4, the mean's window is in from 0.040 us while the seeds' first entries are 0.044 to
0.104 us; 10 periods after the wake the seeds' 8-period means were -81 to +36 ps and their mean
-4.4 ps (the 8 runs remade from their seeds). So relock_us is not a bound on one wake; the
bench prints the slowest seed's first entry beside it (0.104 to 0.124 us over the corners), and
both are well inside 0.5 us here.

**Cost.** 40 more runs a corner (35 with noise, 5 without), 45 standby runs of 55,501 periods:
0.35 to 0.37 minutes a corner; the 35 more noisy runs' traces are removed once read. Their
assertions count like any run's: at ss_hot on these parameters (2026-12-21 18:10) the range
assertion fires ~3,000 periods in each standby run, so assertion_failures there reads 248,794
against 128,674.
