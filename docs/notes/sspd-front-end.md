# sspd: a buffered sampler did not hold its gain over corners; the sampler now sits on pmux

Found 2026-12-20 while sizing `blocks/sspd.sp` (benches/det_check.py and its predecessors in
/tmp/work_det).

**Failure.** The first cut isolated the ring from the sampler's kickback with an AC-coupled
PMOS source follower a side (10 fF into the gate, biased from a divider, 300 uA from a PMOS
source), followed by the track-and-hold switch and 44 fF. At 0.7 V the follower's current
source has ~0.15 V of headroom at the ~0.5 V output the pump needs: the sampled gain at
3.05 GHz was 0.57 at tt, 0.53 at ss_cold and 0.39 at ss_hot (-32 %), for 0.5 mW, and the
held common mode could not be placed where both the pump and the comparator work.

**Cause.** Three stacked requirements on 0.665 V: a follower's threshold drop, its source's
saturation, and the tracking bandwidth into ~50 fF (R <= ~400 ohm, so ~4 mS of follower gm).
At ss_hot the source leaves saturation and the follower's gain collapses.

**Fix.** pmux (blocks/pmux.sp) drives mp/mn through its own output inverters, sized for a
~50 fF sampler; the charge the sampler takes when it starts tracking lands on those drivers,
two inverter stages away from the ring. sspd now samples mp/mn directly with 24+24-fin
transmission gates (12+12 gave 0.67 to 0.90 over corners; 24+24 give 0.89 to 0.98 on the
locking slope, `python3 benches/det_check.py` at the five corners, 2026-12-20; the tracking lag
is a fixed delay), and raises the held common
mode by ~0.3 V with a bottom-plate step: 22 of the 50 fF per side hang from the node bot,
which rises to vdd just after the hold and falls before the switches close again. The
difference vsp - vsn is untouched; the pump's NMOS pair and the StrongARM's NMOS inputs get
the ~0.575 V they need.

Through pmux the kick reaching the ring is 8.0 aC at its largest excursion within a period,
1.1 aC net (`python3 benches/det_check.py --only ring`, tt, with blocks/pmux.sp as of
2026-12-20 09:33; 4.9 and 0.46 aC with the version before): <= 0.21 ps on a 10 fF ring node
slewing at 0.2 V/rad if all of the excursion arrived at the impulse sensitivity's peak, 30 fs
for the net part; the 0.1 ps budget holds for ring nodes above ~20 fF.

**Open.** The sampler has no isolation of its own: with a passive mux on mp/mn (the brief's
sine-like 0..0.55 V from the phase mux) the ~9 fC drawn at each track start would reach the
ring. With pmux's inverters the detector samples rail-to-rail edges of ~20 ps, not the
0.4 V/rad sine the loop budget assumes, so the detector gain is set by pmux's edge rate and
the sampler's RC; the lead has to settle which waveform the loop is designed for.
The pump pulse is timed by ideal RCs as briefed (review R3), so its width follows
rscale*cscale: 115 ps at ss_cold, 100 at tt, 81 at ff_hot. With gm set by a resistor, the
charge per volt follows cscale, and the loop gain (times the filter's R) rscale*cscale,
0.72 to 1.32, before the pump's own gm spread (187 to 277 uS; measured charge per volt 19.6
at ss_hot to 26.4 fC/V at ff_cold): outside the +-20 % the architecture holds it to. A pulse timed by ring phases (architecture, sspd row) would not
carry that spread.
