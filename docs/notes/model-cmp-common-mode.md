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
comparator is benched at ofs 0, 6, 11, 16, 21, 26 and 31 about it, each code on its own
staircase (10, 1 and 0.1 mV steps: +-0.05 mV), and the model interpolates the threshold
between the codes (pllm.sv cmp_thr). At ss_hot: held common mode 0.616 V, threshold +0.05 mV
at 16 and 3.88 mV a code (was +0.5 mV and 2.5).

**Effect on the model's offset code at N = 12.2** (the loop bench's model stage alone:
benches/model.py bench_all with LOOP_STAGES and the power-on at N = 12.2, by a driver in
build/r23, `SIGNOFF_CORNER=<c>`, 2026-12-22):

| corner | before (HEAD 2bbfac2, 01:27) | comparator only (01:55) | with R23's detector deck (01:34) | transistor loop, 2026-12-21 |
|---|---|---|---|---|
| ss_hot | 8 | 10 | 12 | 8 -> 16 -> 13 |
| ss_cold | 15 | see below | see below | 15 -> 11 -> 14 |

What is left at ss_hot is the pump's null at the lock point: the held difference where the
detector deck's charge crosses zero is -13.3 mV (pump code 4, vtune 0.362 V, real regulator
and loads); see docs/notes/model-det-loads.md.
