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

4. 2026-12-21. Two findings (docs/notes/sscp-charge-per-volt.md): the model bench's detector
   deck ran refd every ~2 ns where the loop runs it every 4 ns, and sspd's pump pulse, timed by
   RC taps that discharge only while refd is low, came out 129 ps instead of ~300 ps: the
   model read ~0.4 of the loop's charge per radian (fixed in benches/model.py); and the pump's
   copies, switched at their sources, delivered ~3/4 of gm*pulse (now they conduct all the
   time and their cascodes steer the current). Model bench on this landing's blocks: tt 12.34
   MHz / 1.17 dB (`signoff sim signoff/pll.toml model --corner tt`, 05:18; 13.37 / 1.12 with
   wire loads doubled), ff_hot 9.67 / 1.75, ss_cold 8.24 / 1.26, ss_hot 5.19 / 2.21, ff_cold
   18.83 / 0.92 (by hand, build/s10/m1_<c>, 04:53 to 05:20). Met at three corners; unmet at
   ss_hot (low) and ff_cold (high): Kpd*R*Kvco runs 3.45 to 12.57 MHz, 3.6x. Analysis: the
   pump (23 against 35 fC/V), the held sample's slope (0.20 against 0.25 V amplitude) and Kvco
   all fall at ss_hot and rise at ff_cold; no fixed sizing holds +-20 %. Next: the 3-bit
   pump-gain code, set after the band search (architecture, Loop design).

5. 2026-12-21. The architecture's 3-bit pump-gain code, built: sscp's degeneration a 16 kohm
   base with seven branches switched in as a thermometer (gm 1.13 to 1.32x a code; 76 to 396
   uS at tt; docs/notes/sscp-pump-gain-code.md), and the logic's calibration after lock
   (rtl/gsc_pgcal.sv): 16 phase steps of 1/16 VCO cycle through the accumulator, scored by how
   long the comparator stays on each step's side; the window (150 to 195) chosen from the
   model's loop at each corner and code (docs/notes/pump-gain-calibration.md). The same runs
   showed that model/budget.py took Kvco at the benched operating point, a band away from
   where the logic locked at ss_cold (319 against 490 MHz/V); it now takes Kvco where the logic
   locked. Model bench by hand at each corner (`SIGNOFF_CORNER=<c> python3 benches/model.py
   --blocks <copy of this landing's blocks>`, build/lead/mA_<c>, 2026-12-21 09:38 to 10:08),
   the code the logic settled on at N = 12.2, bandwidth, peaking: tt code 2, 11.96 MHz,
   1.20 dB; ss_hot 7, 11.37, 1.26; ff_hot 3, 11.84, 1.52; ss_cold 2, 12.55, 0.97; ff_cold 1,
   13.75, 1.11. Kpd*R*Kvco 7.92 to 9.46 MHz (+-9 %). Met at every corner.

6. 2026-12-22, review R21. With the model's per-period noise (drawn from the budget's spectra)
   the estimator of attempt 5 ended outside 8 to 16 MHz in 78 of 80 runs (20 seeds at each of
   tt, ss_hot, ss_cold, ff_cold: 13 to 36 MHz; docs/notes/model-noise-pgcal.md): the noise
   raised its score. Replaced by the sign counts at fixed lags (rtl/gsc_pgcal.sv: +-8 ps steps,
   128 of them, 16 periods each; blocks at lags 8..11 and 12..15; docs/notes/pump-gain-calibration.md),
   which noise cannot push past its decision point. Model bench with noise, 20 seeds a corner,
   from power-on at N = 12.2 (`SIGNOFF_CORNER=<c> python3 benches/model.py --rundir
   build/m13/<c> --reuse`, the parameters of 2026-12-21 18:10, 2026-12-22 02:30): every run
   inside 8 to 16 MHz, 9.76 to 14.82 MHz over the four corners (the datasheet's table); the
   bandwidth row of that run (the power-on run's code) 10.36 tt, 10.58 ss_hot, 10.52 ss_cold,
   14.72 ff_cold MHz. ff_hot has no band (range_high).

7. Issue 22, 2026-12-22, the switched-capacitor ring in the sign-off run of the landing's benches in its worktree (`signoff run -j 8 signoff/pll.toml`, started 2026-12-22 22:11, load ~8 to 14 on 8 cores): 10.52 MHz / 1.30 dB tt,
   11.08 / 1.04 ss_hot, 13.17 / 1.14 ss_cold, **16.53** / 1.22 ff_cold, 15.16 / 1.05 ff_hot. The
   ring's tuning gain at ff_cold is 873 MHz/V (604 at tt; the tuning path is still Vgs/Rt), and
   the calibration's lowest pump-gain code, 0, leaves the bandwidth 0.53 MHz over 16 there.
