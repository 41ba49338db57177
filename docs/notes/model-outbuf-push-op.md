# model bench: the output buffer's pushing deck had no operating point at ss_cold

Seen: the model bench by hand at the specification's corners of 2026-12-21 (`SIGNOFF_CORNER=
ss_cold python3 benches/model.py --rundir build/corners/model_ss_cold`, 17:40): the "push"
stage stopped in delay_push's output-buffer deck at vdd - 5 mV, "Transient op failed,
timestep too small ... trouble with node x1.gp". The deck drives outbuf from ideal sine phases
with en tied high from t = 0.

Cause: enabled, each slicer input sits at its inverter's trip point through the 100 kohm
feedback resistor, and the weak cross-coupled pair between the two slicers makes the DC
problem a latch around its metastable point; at ss_cold (R 15 % low, 0.66 V) Newton did not
find it. In the loop and vco decks the buffer is held or driven by a running ring and has no
such trouble.

Fix (benches/model.py delay_push): en is low through the operating point (the held buffer's
slicer inputs sit at the rails, blocks/outbuf.sp) and rises at 50 to 100 ps; the delay is read
from 3.0 ns (the slicers' bias settles in ~0.4 ns). At tt the pushing reads -67.8 ps/V against
-66.1 ps/V with the old deck read from 1.5 ns (build/obt, 2026-12-21 17:58); ss_cold gives
-108.5 ps/V. The pmux deck is unchanged.
