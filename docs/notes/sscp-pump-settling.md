# sscp: the pump's core was too slow, its loads too low, its outputs too weak

Found 2026-12-20 while benching `blocks/sscp.sp` with sspd and cmp (benches/det_check.py).

**Failure 1: input pair in triode.** With plain PMOS diode loads, the loads' drains sat at
vdd - |Vgs| ~ 0.35 V while the pair's sources swing to ~0.4 V at 0.15 V of input on a side:
the pair left saturation and the transconductance fell by half. **Cause.** At 0.665 V a
degenerated pair (tail, source swing, Vgs, Vds) plus a diode load does not fit. **Fix.**
Low-voltage diodes: the load's gate hangs ~0.2 V below its drain (ideal resistor and a 4-fin
sink), so the drains sit at ~0.5 V; sspd lifts the held common mode to ~0.575 V (bottom-plate
step, see sspd-front-end.md).

**Failure 2: charge per pulse depended on the previous samples.** With a 40 kohm level shift,
the charge of a pulse at vsp - vsn = +-55 mV carried a +25 uA transient that decayed over
~60 ps: 13.9 fC/V instead of ~24, and +1 fC of offset (76 mV referred to the input).
**Cause.** The core follows the 3 GHz tracking waveform until the hold; the mirror gates sat
behind 40 kohm on ~12 fF (~400 ps), and the output's source switches kicked them through
their gate capacitance at each pulse edge. **Fix.** 11 kohm and 42 nm, 32-fin loads (~40 ps),
and the pulse moved from ~70 ps to ~320 ps after refd (still inside the architecture's
+0.1..+0.6 ns window), when the core has settled: 25.3 fC/V at tt, within 3.5 % of a line
over +-0.2 V (det_check, tt, 2026-12-20).

**Failure 2b: ss_hot.** At 0.665 V and 125 C the 16-fin source switches dropped 60 mV and the
input pair's drains fell to within 0.08 V of its sources: 110 uS instead of ~250. 32-fin
switches and a 0.24 V shift (11 kohm) bring ss_hot to ~200 uS.

**Failure 3: switches at mid-rail.** Steering the output currents (~90 uA a leg) to m or to
dumps with transmission gates at ~0.3 V dropped ~0.2 V at 4 fins and pushed the output
devices into triode (gain 127 uS, +-25 uA offsets). **Fix.** The output devices are switched
at their sources, where a 32-fin switch at a rail is ~0.2 kohm; every mirror device carries
the same switch so the copies match.

**Open.** Linearity holds to +-0.2 V (3-5 %); at +-0.3 V the pump compresses by 12-19 % (the
output switch's drop and N4's headroom on 0.665 V). The output's static current at
vsp = vsn depends on vtune (-11 uA at 0.15 V, -0.3 at 0.30, +8.8 at 0.45 at tt; N4 carries two
extra fins to centre it at 0.30 V): the copies' drains sit at vtune while the references' do
not. Referred to the input that is up to ~45 mV at the ends of the vtune range, more than the
comparator's trim (+-32 mV at tt) can absorb for the loop's lock point.
