* refbuf: reference receiver and squaring buffer (globalsampleclock)
*
* Ports: vdd vss refin refo. refin is the reference pad: a 0..vdd edge of 100 ps (10-90 %)
* behind 50 ohm into 100 fF (both in the benches). refo is the squared, rail-to-rail
* reference in phase with refin; its rising edge feeds the DTC, its falling edge clocks the
* logic.
*
* Four inverters. The first sees the slow pad edge and sets what matters:
* - supply pushing: an inverter's threshold moves by r/(1+r) of a supply change, r =
*   sqrt(kp/kn); a balanced one (r ~ 1) moves 0.5 mV/mV and, on a 5.6 mV/ps input, shifts
*   the edge by ~0.09 ps/mV. With 4x more NMOS than PMOS (threshold ~0.29 V) the rising edge
*   moves <= 0.03 ps/mV at every corner (later stages speed up with vdd and cancel a little).
* - jitter: a stage whose input ramps at slope s through its threshold adds
*   ~ sqrt(kT*gamma) * (gm*C_L)^-1/4 * s^-3/4, so the first stage and its load are large
*   (180 and 144 fins: ~40 fs; 10 and 8 fins gave ~140 fs, see
*   docs/notes/refbuf-slow-edge-jitter.md). Their gate (~12 fF) is small against the 100 fF
*   pad (the 50 ohm * 112 fF pole is ~6 ps, against the 100 ps edge).
* Duty: the weak first-stage PMOS delays the falling edge by ~25 ps more than the rising one:
* 50.5 to 50.8 % duty over the corners. Power: a few uW (slow-edge crowbar of stage 1, CV^2
* of ~50 fF at 250 MHz).
*
* Devices: 8.
*
* Measured 2026-12-20 (`SIGNOFF_CORNER=<c> python3 benches/dtc.py --extras`, 250 MHz, refo
* loaded by the DTC): duty 50.5 to 50.8 %, rising-edge pushing 0.023 to 0.039 ps/mV, power
* 3.3 to 12.8 uW over the five corners; jitter at tt 40 fs rms from its devices (`--jitter`,
* 80 edges; the pad's 50 ohm adds 31 fs of its own).

.subckt refbuf vdd vss refin refo
* stage 1: the receiver. NMOS 144 fins / PMOS 36 fins (ratio 4: low, vdd-insensitive
* threshold); large for noise, see above.
Np1 a refin vdd vdd pmos_lvt nfin=36 l=21n
Nn1 a refin vss vss nmos_lvt nfin=144 l=21n
* stage 2: 72/72 fins, the first stage's load (its size averages the first stage's noise
* over a longer window) and the first fast edge.
Np2 b a vdd vdd pmos_lvt nfin=72 l=21n
Nn2 b a vss vss nmos_lvt nfin=72 l=21n
* stage 3: 36/36 fins, fan-out 2 from stage 2, restores polarity.
Np3 c b vdd vdd pmos_lvt nfin=36 l=21n
Nn3 c b vss vss nmos_lvt nfin=36 l=21n
* stage 4: 36/36 fins drives refo: the DTC's input inverter (48 fins, ~4 fF) and the logic's
* clock (a few fF) with ~4 ps edges.
Np4 refo c vdd vdd pmos_lvt nfin=36 l=21n
Nn4 refo c vss vss nmos_lvt nfin=36 l=21n

* wire load: 0.15 fF on every net this block drives
Cw_a a 0 {0.15f*wirex}
Cw_b b 0 {0.15f*wirex}
Cw_c c 0 {0.15f*wirex}
Cw_refo refo 0 {0.15f*wirex}
.ends refbuf
