# model_assertions: attempts

Row: model.assertion_failures = 0 at every corner (lock, standby, helper and range assertions
over the model bench's runs: power-on at N = 9.6, 12.2 and 14.4, a phase step, five standbys,
the supply sine).

1. 2026-12-21, the pump steered at its cascodes, the helper one period at a time (model bench
   by hand, build/s10/m1_<c>, 04:53 to 05:20; tt in the clean-clone sign-off run of 05:18):
   0 at tt, ss_hot and ff_hot; 10,001 at ss_cold and ff_cold, every one the range assertion of
   the power-on run at N = 14.4 (3.6 GHz): the band search settles on band 31, the top band,
   and the assertion wants the band off its rails.
2. 2026-12-21, with the pump-gain code and its calibration (model bench by hand,
   build/lead/mA_<c>, 09:38 to 10:08): the same, 0 at tt, ss_hot and ff_hot, 10,001 at
   ss_cold (band 31 at vtune 0.285 V) and ff_cold (band 31 at 0.448 V); the calibration added
   no firing (lock stays high while it measures).

Analysis. 2.4 to 3.6 GHz takes bands 1 to 30 at ff_hot, 7 to 30 at tt, 9 to 29 at ss_hot, but
13 to 31 at ss_cold and 7 to 31 at ff_cold (the bands the power-on runs settled on): at the cold
corners the top of the range needs one band (about 2 %) more than the array has off its rail,
and fmax at ff_cold has 0.06 % of margin (range_high). The ring's frequency is set by its sink
current (a Vgs/R reference, blocks/ring.sp) and its node capacitance; a higher vreg does not buy
the band (df/dvreg 0.9 GHz/V: 8 mV is 0.2 %). What would: about 3 % more frequency at the top
bands at the cold corners without losing the bottom at ff_hot (fmin 2.2858 GHz, 4.8 % of
margin): a sink current with a temperature term, or a band array whose top step spans more.
The cause of the cold corners' shift (current or capacitance) is not yet separated by a bench;
the held band's drift over temperature (second review, case 1, pending case-1-drift) is the
same reference's temperature behaviour. Not tried yet.

3. 2026-12-21, an exploration on a snapshot, not landed (docs/notes/ring-top-band-cold.md:
   single (band, vtune) points of vco.run_points at ss_cold, ff_cold, ff_hot, tt and ss_hot,
   31 runs). Cause: the ring's sink current, not the band array: the cold corners pair -40 C
   with resistors 15 % high (rscale 1.15), and the Vgs/R reference's rise at -40 C makes up
   for it at ss_cold (+15 % Vgs) but not at ff_cold (+4.4 %); with tt's current ff_cold reaches
   3.943 GHz at band 31. The band search takes the band nearest the target at 0.30 V, so 3.6
   GHz stays off band 31 only if f(30) + f(31) > 7.2 GHz at 0.30 V (6.950 at ff_cold, 7.117 at
   ss_cold today), and 2.4 GHz off band 0 only if f(0) + f(1) < 4.8 GHz (4.747 at ff_hot).
   Three candidates: the fixed phase capacitance 30 -> 22 fF (fmax +3.4 % ff_cold, +5.0 %
   ss_cold, but 2.4 GHz falls on band 0 at ff_hot); the same with the band capacitors x1.052
   (the bottom unchanged, ss_cold cleared, ff_cold still 0.3 % short: 7.177 against 7.2;
   overlap at ss_cold 21.7 %); the reference resistor 3.81 -> 3.68 kohm (+2.7 % / +2.5 %, band 0
   at ff_hot). Unmet by each alone. Next: the second candidate with a small cold-side term in
   the sink reference (~+2 % at -40 C, ~-2 % at 125 C), which the held band's drift (case 1)
   would then have to live with (~15 % more than its -3.2 MHz/K), or a band re-select while
   locked for the drift.

4. 2026-12-21, a follow-up on snapshots, not landed (docs/notes/ring-top-band-cold.md,
   "Follow-up"): candidate C, the fixed phase capacitance 30 -> 22 fF with the band
   capacitors kept, and a colder sink reference (Nr1 49 -> 70 fins, Rr 3.81 -> 3.61 kohm: +1.4 %
   of current at -40 C, -3.5 to -3.9 % at 125 C), keeps the nearest-band choice off both rails
   at all five corners by single points (ff_cold's top +1.05 %, ff_hot's bottom -1.45 % of
   margin), least overlap 27.2 % over the bands used at ss_cold, ring current +0.4 % at tt; the
   held band's drift at tt grows from -315 / +211 to -390 / +254 MHz. The whole vco bench, the
   model bench and the wirex = 2 rows were not run on it.

5. Issue 22, 2026-12-22, the switched-capacitor ring in the sign-off run of the landing's benches in its worktree (`signoff run -j 8 signoff/pll.toml`, started 2026-12-22 22:11, load ~8 to 14 on 8 cores): 0 firings at tt, ss_cold and
   ff_hot; 1024 at ss_hot, 20 at ff_cold (the range of the ring is no longer the cause: 3.05 GHz
   in bands 18 to 22, 2.4 and 3.6 GHz off the end bands); which assertion fires not yet read.
