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
