# The vco bench's band table was 1.5 % fast

Cause: benches/vco.py loaded each ring phase with 1 fF standing in for what hangs on it in
the loop. In the loop (blocks/pll_core.sp) every phase carries the phase mux's 24+24-fin
input inverter, and ph0/ph4 the prescaler's and output buffer's inputs, copied on the other
six phases by blocks/phload.sp: about 4 fF more on each ~230 fF node. find_band(3.05 GHz) at
tt gave band 19, vtune 0.3494 V; at that point the whole loop ran at 3.005 GHz, 45 MHz low.

Fix: the vco bench instantiates the real loads (pmux with its outputs on 50 fF, presc, outbuf
with 40 fF a side, phload). find_band(3.05 GHz) at tt now gives band 20, vtune 0.3433 V
(`python3 -c "import vco; vco.find_band(3.05, DIR)"`, 2026-12-20, 1.3 minutes). The extra
devices made the 6 ps step stop with "timestep too small" in the regulator at ring start;
the bench now steps at most 4 ps.
