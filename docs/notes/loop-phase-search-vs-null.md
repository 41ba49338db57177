# The loop's phase moves after the pump starts: the phase search finds the comparator's threshold

**Failure.** Started from the model's locked state with the right frequency (f_start_err_pct
+0.0011 % at ss_cold, +0.0601 % at ss_hot), the transistor loop still missed `locked` at
ss_cold (+15.49 ppm over the judged window, the 16 periods to 301 ns) and ss_hot (-40.49 ppm,
lock flag low). Loop bench by hand, build/l13b/<corner>, 2026-12-21 22:11 to 22:50.

**What the waveforms show.** The output's TIE, 8 ns means from the pump's start at 107 ns:
ss_cold 0.45, 2.0, 3.1, 3.3 ps by 170 ns, then back to 1.5 ps by 294 ns; ss_hot -1.0 ps at
110 ns rising steadily to 9.8 ps at 294 ns. Meanwhile the offset loop walks the comparator's
trim from the model's code (ss_cold 15 to 11 and back to 14; ss_hot 8 up to 16 and back to
13), and the comparator's 16 signs of a window are nearly one-sided (ss_hot 0 of 16 in the
judged window). At tt and ff_cold the phase moves well under 1 ps and both lock.

**Cause.** The phase search in blanking (rtl/gsc_phacq.sv) steps the accumulator until the
comparator's sign flips: it aligns the ring to the comparator's threshold. The closed loop
settles where the pump's charge averages zero. The two differ by the offset between the
comparator and the pump's null at that corner and vtune (the model's OFS code is its own
estimate of it), so when the pump starts the phase moves by that offset, and the filter's
integrating node (R1 C1 = 106 ns) carries the move through the judged window as a frequency
error of tens of ppm. The model has the same mechanism with its benched threshold, which is
why its own power-on locks with a long settling.

**Fix (not built here).** Either search against the pump's null (a search step that reads
the pump's sign, not the comparator's), or trim the offset before the pump starts (an offset
trim during blanking), so that both agree when the loop closes; review R24's start work
(issue 14). Until then the lock row is open at ss_cold and ss_hot (signoff/pending).
