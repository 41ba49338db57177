# model bench: the comparator benched 65 mV below the held common mode

Review R23. The transistor loop (benches/loop.py) starts from the model's locked state, and at
ss_cold and ss_hot its offset loop walked the comparator's trim away from the model's code
(ss_cold 15 to 11 and back to 14, ss_hot 8 up to 16 and back to 13; loop bench runs of
2026-12-21 22:11 to 22:50, docs/notes/loop-phase-search-vs-null.md).

**Cause.** bench_cmp_own held vsp and vsn about 0.575 V, while sspd holds the samples at
0.636 to 0.641 V at tt and ~0.616 V at ss_hot (the detector deck's own held common mode, now
in its output). The input pair's overdrive, and with it the trim's weight, depends on the
common mode: the trim step at tt is 2.02 mV a code at 0.575 V and 3.64 mV at 0.64 V (the
bench alone, codes 0, 6, .., 31, `SIGNOFF_CORNER=tt`, build/r23/cmptest and cmptest575,
2026-12-22 01:28). The bench also took its step from two codes 4 apart on a 1 mV staircase,
so the step came in 0.25 mV units (2.0 at tt, 2.5 at ss_hot, 1.5 at ss_cold). With a step
~0.6 of the real one, the model's offset code lay ~1.7 times as far from 16 as the
transistors' for the same null.

**Fix.** The detector deck writes each sample's held common mode and the bench takes it at
the lock point (the rising zero of the charge nearest x = 0, as model/budget.py); the
comparator is benched about it at ofs 0, 8, 12, 16, 20 and 31, each code on its own
staircase (25, 2.5 and 0.25 mV steps: +-0.125 mV), and the model interpolates the threshold
between the codes (pllm.sv cmp_thr). Held common mode, threshold at 16 and step (was, at
0.575 V): ss_hot 0.616 V, +0.13 mV, 3.89 mV a code (+0.5, 2.5); ss_cold 0.610 V, -0.13 mV,
2.29 mV a code (-0.5, 1.5), both build/r23/loop_<corner>/model, 2026-12-22 01:55; tt 0.641 V,
+0.12 mV, 3.72 mV a code (+0.5, 2.0; build/r23/model_tt, 02:07).

The first cut of this bench (seven codes, 10, 1 and 0.1 mV steps, commit 424717a) stopped at
ss_cold: ofs 16 decided 0 at 0 mV after a step from -10 mV, and 1 at 0 mV after a step from
-5 mV (build/r23/p1_ss_cold, 2026-12-22 02:04), so the finer pass's bracket missed the
threshold. The threshold depends on the level before it by a fraction of a mV; a finer pass
that misses it is now rerun a bracket wider on each side at the same step (up to twice), and
decisions that are not monotonic within a staircase still stop the bench.

**Effect on the model's offset code at N = 12.2** (the loop bench's model stage alone:
benches/model.py bench_all with LOOP_STAGES and the power-on at N = 12.2, by a driver in
build/r23, `SIGNOFF_CORNER=<c>`, 2026-12-22):

| corner | before (HEAD 2bbfac2, 01:27) | comparator only (01:55, 02:05) | with R23's detector deck (01:55) |
|---|---|---|---|
| ss_hot | 8 (pump code 4) | 10 (5) | 12 (5) |
| ss_cold | 15 (3) | 15 (3) | 16 (4) |

("comparator only": commit 424717a's detector deck with the comparator bench, its first cut at
ss_hot and this one at ss_cold, build/r23/p1_<corner>; "with R23's detector deck": the loop
bench's own model stage, build/r23/loop_<corner>.)

**The transistor loop from these states** (`SIGNOFF_CORNER=<c> python3 benches/loop.py
--rundir build/r23/loop_<c>`, 2026-12-22 01:55 to 02:33, the model bench of commit 41b1a5f less
its comparator rerun, which no staircase there needed; against
build/l13b of 2026-12-21 22:11 to 22:50; the trim read from ctl.vcd every 16 ns from 100 ns, the
pump starting at 107 ns, the judged window ending at 301 ns):

| corner | run | trim over the run | judged window | step_err_pct |
|---|---|---|---|---|
| ss_hot | before | 8 up to 16 at 244 ns, 13 at 292 ns, 16 at 388 ns | 0 ones of 16, -40.5 ppm, flag low | 9.299 |
| ss_hot | after | 12 up to 17 at 196 ns, 14 at 292 ns, 16 at 388 ns | 6 ones of 16, -24.8 ppm, flag high | 5.827 |
| ss_cold | before | 15 down to 11 at 212 ns, 14 at 292 ns, 20 at 388 ns | 14 ones of 16, +15.5 ppm | 9.734 |
| ss_cold | after | 16 down to 12 at 212 ns, 14 at 292 ns, 19 at 388 ns | 13 ones of 16, +11.1 ppm | 6.441 |

Neither corner locks yet (locked = 0: the frequency error over the window is above 10 ppm).
At ss_hot the trim now starts 2 to 5 codes from where the transistors take it instead of 5 to
8. At ss_cold the walk has the same shape from either start, 4 to 5 codes down and back: it
follows the loop's phase moving after the pump starts (docs/notes/loop-phase-search-vs-null.md),
not the model's offset estimate.

What is left at ss_hot is the pump's null at the lock point: the held difference where the
detector deck's charge crosses zero is -13.3 mV (pump code 4, vtune 0.362 V, real regulator
and loads); see docs/notes/model-det-loads.md.
