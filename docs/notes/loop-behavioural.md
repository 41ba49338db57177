# The loop closed on ideal blocks first

Run: `python3 benches/loop.py --beh refbuf,dtc,ring,vreg,pmux,sspd,cmp,sscp,lpf,presc,outbuf
--band 16 --vtune V --tstop 1e-6 --step 3e-12` at tt, 2026-12-20, logic through d_cosim (one
minute each). The stand-in ring carries the transistor ring's tuning gain (520 MHz/V), mid-level
and swing at tt (benches/vco.py), the stand-in pump gm = 240 uS, the filter 10 k, 10.6 p, 0.44 p.

| start | locked | lock_us | TIE MAD in the window | frequency error |
|---|---|---|---|---|
| vtune 0.30 V (on frequency) | 1 | 0.272 | 0.16 ps | -1.5 ppm |
| vtune 0.27 V (about -16 MHz) | 1 | 0.344 | 0.09 ps | -0.6 ppm |
| vtune 0.36 V (about +31 MHz) | 0 | - | 77 ps | -247 ppm |

The pump is blanked until about 80 ns (enable, 4 periods to ring start, 8 blanked periods).
A start 31 MHz off is beyond what the sub-sampling detector pulls in within 1 us: that is the
frequency helper's job (review R5, not built yet), and the loop bench starts within a few MHz
(vtune benched for 3.05 GHz). No sel, code or gain change fell inside the window from
refo - 0.2 ns to refd + 50 ps (r2_violations = 0 over 241 edges in each run).

## Failure met on the way: the ideal ring's phase integrator ran away

Cause: the stand-in ring kept its phase deviation on a 1 nF integrator with a 1e15 ohm
resistor to ground for the operating point. Before the logic drives the band bits, the band
reads 0, so the operating point put (f(0) - f0) * 1 nA/Hz * 1e15 ohm, about -1e15 cycles, on
the integrator; the sines then lost all precision and the sample looked like noise (the loop
"did not lock", MAD 80 ps). `u(time)` did not help: ngspice's u(0) is 0.5.

Fix: the integrator's current is multiplied by u(time - 1 fs), so it is zero in the operating
point. With it, the open-loop sample at N = 12.2 is constant within 14 mV (about 1.5 ps)
across the five accumulator states, which showed the accumulator's signs (review R1) right
before the loop was closed.
