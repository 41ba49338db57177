# relock: attempts

Row: after 100 us of standby, back within 5 ps mean phase error in <= 0.5 us, at every corner
(model.relock_us, worst of the model's wake states).

1. Model bench, working tree at 16:00 (2026-12-20): 0.476 us tt; ss_hot: two of five wake
   states never relocked in the 40 us simulated.
2. Model bench on the final blocks with the wake bench on its step grid (build/modelfast/r5_<c>,
   2026-12-20): 0.484 us tt; ss_hot 1.37 us (all five states relock, 0.52 to 1.37 us).
Analysis: the held ring restarts from a fixed state, not from the phase it stopped at, so the
kept accumulator's phase plus START_OFS wakes 0.1 to 0.5 cycle off, depending on the
accumulator's state at standby (docs/notes/model-wake-start-phase.md); at ss_hot the loop's
low bandwidth (R12) then takes over 1 us to pull it in. Next: load the accumulator absolutely
on wake (the phase the ring restarts at), and the ss_hot loop gain.
3. Model bench with per-period noise (build/n2_<c>, --reuse, 2026-12-22 01:34): one wake's
   8-period mean leaves the 5 ps band again by chance, relock_us 38.4 ss_hot, 39.5 ss_cold.
   Judged on the mean over 8 seeds a state (build/e2_<c>, --reuse, 2026-12-22 01:42): 0.068
   tt, 0.072 ss_hot, 0.064 ss_cold, 0.068 ff_cold; one seed's 8-period mean has an sd of 0.7
   to 2.0 ps at lock, the mean of 8 0.24 to 0.73 ps; the slowest seed's first entry into the
   band 0.104 to 0.124 us (docs/notes/model-relock-noise.md).

4. Issue 22, 2026-12-22, the switched-capacitor ring in the sign-off run of the landing's benches in its worktree (`signoff run -j 8 signoff/pll.toml`, started 2026-12-22 22:11, load ~8 to 14 on 8 cores): relock 0.068 us tt, 0.244
   ss_cold, 0.260 ff_cold, 0.132 ff_hot, **31.39 us ss_hot**: the mean of 8 noisy wakes leaves
   the band at lock, the regulator's noise through the ring's 3.0 GHz/V of pushing at ss_hot
   (jitter 3.69 ps there); the pushing's cause measured, not mended (docs/notes/ring-core-pushing.md).
