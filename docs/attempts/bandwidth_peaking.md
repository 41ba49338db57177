# bandwidth and peaking: attempts

Rows: bandwidth 8 to 16 MHz and peaking <= 2 dB at every corner (model.bw_mhz,
model.peaking_db; the closed-loop response of the sampled loop, model/budget.py).

1. Review R12's reading of the previous session's loop (detector slope from the loop's
   waveforms, R 10 kohm, C1 10.6 pF, C2 0.44 pF, 100 ps pulse, Rdeg 50 kohm): ~2.8 MHz and
   3.7 dB at ss_hot, 4 to 6 MHz at tt. Unmet.
2. Detector path redesigned for a controlled gain (pmux output an RC edge through an ideal
   1.5 kohm, sspd pulse ~300 ps carrying R*C the other way, Rdeg 8 kohm, cascoded pump;
   docs/notes/detector-loop-gain.md). `python3 benches/detector.py` by hand, 2026-12-20, with
   its own exact sampled-loop calculation: tt 10.7 MHz / 1.30 dB, ff_hot 12.1 MHz / 1.51 dB,
   ss_hot 4.3 MHz / 2.58 dB (the pump's input pair without headroom at 0.665 V, 125 C);
   ss_cold and ff_cold not run.
3. The model bench on the same blocks (`SIGNOFF_CORNER=<c> python3 benches/model.py`, stage
   reruns in build/modelfast/r5_<c>, 2026-12-20): tt 4.50 MHz / 2.43 dB, ss_hot 2.06 MHz /
   4.90 dB. Its own detector deck holds vtune with a source and an ideal vreg, where
   detector.py lets vtune move on its real filter; the two give Kpd about 2x apart at tt.
   Which deck is right is not settled: the next step is one loop run at tt compared with both.
Still unmet at ss_hot by every reading; analysis: the loop gain spreads ~2.2x from ss_hot to
ff_hot (R12), beyond the +-20 % the window allows. Next: a PMOS input pair or a smaller
common-mode lift for the pump at ss_hot, then the architecture's 3-bit pump-gain code (the
logic drives pgain[2:0] from a register; sscp does not take it yet).
