# model: with per-period noise the landed pump-gain calibration ends at 13 to 35 MHz

Seen 2026-12-22 (`SIGNOFF_CORNER=<c> python3 benches/model.py --rundir build/n2_<c> --reuse`
on copies of the model bench's finished folders from 2026-12-21 18:10
(/work/main/build/final/model_<c>), at tt, ss_hot, ss_cold and ff_cold, 01:34 to 01:36, set
against the same runs with `--no-noise` in build/q2_<c>). The model's runs now draw
per-period noise from the budget's own figures (review R21, R23; benches/model.py docstring,
model/gsc_model.sv header). The calibration (rtl/gsc_pgcal.sv as landed, window PG_LO 150,
PG_HI 195) was run from power-on at N = 12.2 once a seed for seeds 1 to 20 at each corner:

| corner | without noise: code, MHz | with noise: codes (runs) | bandwidth, MHz: min to max (mean, sd) | outside 8 to 16 MHz |
|---|---|---|---|---|
| tt | 2, 13.53 | 4 (11), 5 (7), 6 (2) | 22.85 to 35.56 (26.23, 4.18) | 20 of 20 |
| ss_hot | 5, 13.12 | 5 (1), 7 (19; 18 at the rail) | 13.12 to 18.98 (18.69, 1.28) | 19 of 20 |
| ss_cold | 3, 10.52 | 4 (1), 5 (1), 6 (7), 7 (11; 4 at the rail) | 13.37 to 26.38 (23.53, 3.64) | 19 of 20 |
| ff_cold | 0, 11.22 | 2 (2), 3 (3), 4 (15) | 19.66 to 35.33 (32.44, 5.29) | 20 of 20 |

(bandwidth: model/budget.py's sampled loop with that code's pgain_scale, Kvco where the logic
locked.) Every run finished, within 10517 to 17197 periods (limit 30000). model_assertions
counts the 78 runs outside the window.

**Cause.** The score counts, over the 32 decisions after each 1/16-cycle step, those that agree
with the first. Without noise the tail of each window reads the ~2 ps undershoot cleanly, on the
other side. With the noise the sampled phase carries 1.2 to 1.9 ps rms at lock (the 8-period
mean's sd 0.8 to 1.8 ps, runs standby_n12p2_0), so the tail's decisions tend to half agreement
and the score rises: at tt the first measurement, at code 4, scores 95 without noise and 173 to
207 with it (seeds 1 to 3); a score above PG_HI reads as a slow loop and the code goes up. So
the calibration reads the noise, not the loop's speed, as the open list's pgcal-model-noise row
and docs/notes/pump-gain-calibration.md expected.

**Check of the noise.** In the 2^16-period locked run (jitter_n12p2, after the calibration) the
TIE's periodogram over 10 kHz to 100 MHz gives 1.606, 2.070, 2.078, 1.131 ps at tt, ss_hot,
ss_cold, ff_cold against budget.py's jitter at the same code and band, 1.599, 2.108, 2.173, 1.120
ps (0.053, 0.034, 0.065, 0.093 ps in the same run without noise).

**Fix.** Not in this change: the estimator is being replaced (review R21; rtl/gsc_pgcal.sv, the
next landing) and is to be judged by this scenario at every corner; the window is not widened.
