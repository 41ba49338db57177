# pmux: DC-coupled input inverters missed the 0.75 ps step budget under mismatch

Found 2026-12-20 with `python3 benches/mux_check.py --only pmux --seeds 10` (tt, eight ideal
0..0.55 V sine phases at 3.05 GHz, 10 mV/sqrt(nfin) threshold mismatch).

**Failure.** The first cut fed each phase straight into its own 24+24-fin inverter (one per
phase, always on, so the ring's load does not depend on sel). Without mismatch the eight steps
were within 0.08 ps; with mismatch the worst step of ten seeds was 1.01 ps (seed 3; the ten
ranged 0.19 to 1.01 ps), against 0.75 ps.
**Cause.** A threshold offset moves the inverter's trip point, and the phase crosses it at only
~5.3 mV/ps (0.275 V amplitude at 3.05 GHz). Measured by shifting one device by 10 mV: the
NMOS of ph0's inverter moved the sel 0 crossing by -0.66 ps (sel 4: +0.55 ps), its PMOS by
+0.40 ps (-0.64 ps). Each step carries four such inverters; the gates and the shared output
inverters added < 0.13 ps. More fins alone would have needed ~2.5x (~60+60 per phase).
**Fix.** AC-couple each phase onto its inverter and self-bias the inverter through a
resistor from its output: the gate then sits at the average of the output, so an offset dV
moves the crossing by dV/(w*(A + vdd/pi)) instead of dV/(w*A), about half (measured with
30 fF and 100 kohm: -0.37 / +0.29 ps and +0.17 / -0.40 ps for the same two devices). With
32+32 fins the worst of ten seeds was 0.49 ps at tt; adding the shared header and footer of
pmux-standby-current.md raised it to 0.63 ps at tt and 0.88 ps at ss_hot, over budget again.
Final: 64+64 fins, 60 fF and 50 kohm (same division of the swing, same ~1.8 ns bias time
constant): worst of ten seeds 0.57 ps at ss_hot (`SIGNOFF_CORNER=ss_hot python3
benches/mux_check.py --only pmux --seeds 10`, 2026-12-20). The bias settles after the ring
starts; the check starts its first selection 10 ns in. The price is load on the ring:
~6.6 to 7.5 fF and ~50 uS per phase at 3.05 GHz (the check prints both).
