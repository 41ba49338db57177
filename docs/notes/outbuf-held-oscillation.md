# outbuf: the output buffer oscillates by itself while the ring is held

Seen 2026-12-20 in the loop bench's first 55 ns at ff_cold and ss_cold (ring held
until ring_en rises at 55.1 ns, build/helperC/loopic_*): outp - outn toggled rail to rail at
1.10 GHz (ff_cold) and 0.71 GHz (ss_cold) with ph0 and ph4 standing still.

Checked alone: blocks/outbuf.sp (snapshot of 2026-12-20 22:00), inputs held at the held
ring's levels (inp 0.082 V, inn 0.539 V at ff_cold; 0.145 / 0.538 V at tt), 40 fF per output,
20 ns transient from the operating point (build/helperC/devtest/ob.sp, ob_tt.sp): 16 rising
output crossings in the last 15 ns at ff_cold, 15 at tt, full swing.

Cause (by reading): each slicer is an inverter whose input is AC-coupled (Cc 20 fF) and tied
to its own output through Rf (100 kohm), an RC integrator with negative feedback; the 1-fin
cross-coupled pair between the two slicers adds hysteresis. A Schmitt trigger with RC
feedback is a relaxation oscillator: with the inputs static nothing holds ap/an, and the
pair flips them on the loop's time constant Rf*Cc/(1+A) (~2 ns / 6, ~0.3 ns), about 1 ns a
cycle. Not confirmed by a variant (no outbuf edit was made). Running, the phases' 3 GHz
edges override it, so the running figures do not show it.

Effect: while the ring is held (standby, start-up) the ADC's
sampling switches see a ~1 GHz clock and the buffer draws its running power.

Fix: not made (outbuf.sp is not this session's file); for the lead. Options: hold the
slicers when ring_en is low (one switch pulling gp and gn to opposite rails or cutting Rf),
or gate the output stage with ring_en; then re-run the outbuf duty and power figures.
