* dtc: variable-slope digital-to-time converter on refo's rising edge (globalsampleclock)
*
* Ports: vdd vss refo code6..code0 gain7..gain0 refd (rail-level codes, MSB first).
* refd rises a delay d0 + FS(gain)*code/128 after refo rises, and falls shortly after refo
* falls. code and gain settle while refo is low (they change on refo's falling edge).
*
* How it works. While refo is low, rb is high: the reset switch Nnr holds the ramp node x at
* 0 and the start switch Nps is off. When refo rises, rb falls: x charges from 0 towards vdd
* through a network of ideal resistors (conductance G set by the gain code) into the
* capacitance C(code) (a fixed part and a binary bank switched by the code). The detector, a
* chain of four inverters, fires when x crosses about vdd/2, so
*     delay ~ d0 + ln2 * C(code) / G(gain)        FS = ln2 * 128 * Cunit / G
* and the full scale is the product of an ideal R and an ideal C (review R10).
*
* Why variable slope and not constant-slope charging (Ru et al., JSSC 2015). The crossing time
* of a lumped node charged through a fixed network is t = C * integral(dV / I(V)): exactly
* linear in C for any I(V), so the ideal resistors need no current source, no cascode
* headroom at 0.665 V and no bias; the full scale is literally R*C, and the block needs 27
* devices. Constant slope needs a high-impedance current source whose current, and so the full
* scale, is set by devices. The price of variable slope is that the detector sees a slope that
* changes about 3:1 over the codes, and an inverter's delay after a ramp crosses its threshold
* grows roughly as sqrt(tau): a concave INL. It is held small by the fixed capacitor Cx0 (the
* ramp is never fast) and partly cancelled by the convex term of the top-plate switches'
* resistance (the bank lags x by Ron*Cu, more so as more of it is switched in).
*
* Gain law: G = G0 + (255 - gain) * Gu, so FS = K / G rises with the gain code (the branch of
* bit k conducts while gain_k is low). Steps are finest at the low end, where the trim point
* (40.98 ps) sits at every corner.
*
* Bank: top-plate switching. The switched net d<k> carries its 0.15 fF wire load in the "on"
* weight only (the off switch isolates it), so each capacitor is 2^k units less 0.15 fF
* (one unit 0.4 fF); bottom-plate switching instead leaves a series remainder that depends on
* the switch's own capacitance and the corner (see docs/notes/dtc-bank-wire-load.md).
*
* Devices: 27 (2 inverter, 1 start, 1 reset, 8 gain switches, 7 bank switches, 8 detector).
*
* Measured 2026-12-20 (`SIGNOFF_CORNER=<c> python3 benches/dtc.py`: 10 mismatch seeds, worst
* seed; FS(0), FS(255), gain step at the trim (mean of 8 codes) and d0 from refin (pad at
* vdd/2 to refd) from `--extras`, without mismatch):
*   corner    range   INL    FS err   FS(0)  FS(255)  gain step  d0 from refin   (ps)
*   tt        103.5   0.20   0.10     25.4   104.7    0.20       45.0
*   ss_cold   125.8   0.20   0.07     31.0   127.4    0.16       53.7
*   ss_hot     93.2   0.14   0.09     24.7    94.4    0.20       53.0
*   ff_cold   117.4   0.34   0.09     27.6   118.8    0.14       38.1
*   ff_hot     85.1   0.23   0.17     21.0    86.2    0.24       38.0
* Jitter at tt after trim (`--jitter`, 80 edges): 47 fs rms at code 0, 77 fs at code 127.
* Supply pushing -0.01 to -0.06 ps/mV; power 13 to 26 uW at 250 MHz.

.subckt dtc vdd vss refo code6 code5 code4 code3 code2 code1 code0
+ gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 refd

* --- start: rb = not refo -------------------------------------------------------------------
* NMOS 32 fins: pulls rb down in a few ps against the start switch's ~20 fF of gate, so the
* ramp starts sharply; PMOS 16 fins: rb's rise (reset) is not timing-critical.
Np0 rb refo vdd vdd pmos_lvt nfin=16 l=21n
Nn0 rb refo vss vss nmos_lvt nfin=32 l=21n
* start switch, 256 fins: Ron ~30 ohm, 7 % of the least network resistance (0.42 kohm at
* gain 0), so the ideal resistors, not this device, set the slope.
Nps s rb vdd vdd pmos_lvt nfin=256 l=21n
* reset, 48 fins: clears x (~95 fF) with tau ~25 ps (ss_hot) after refo falls, to < 0.1 mV of
* its rest within the 0.4 ns the 1 ns bench leaves (16 fins left 2 mV and 0.1 ps of memory);
* off during the ramp.
Nnr x rb vss vss nmos_lvt nfin=48 l=21n

* --- gain: binary conductance DAC from s to x -----------------------------------------------
* R0 is always on: it alone sets the largest full scale (gain 255), >= 80 ps at ff_hot (the
* shortest R*C). Branch k (2^k units of 1/135.5 kohm) conducts while gain<k> is low; the
* conductances add up to 2.4 mS at gain 0: least full scale <= 34 ps at ss_cold (the longest
* R*C). Each switch has fins in proportion to its branch's conductance (Ron ~5.5 % of the
* branch), one fin at least, so the branch weights stay binary over the corners.
R0 s x {1950*rscale}
Npg7 b7 gain7 s vdd pmos_lvt nfin=128 l=21n
Rg7 b7 x {1058.59*rscale}
Npg6 b6 gain6 s vdd pmos_lvt nfin=64 l=21n
Rg6 b6 x {2117.19*rscale}
Npg5 b5 gain5 s vdd pmos_lvt nfin=32 l=21n
Rg5 b5 x {4234.38*rscale}
Npg4 b4 gain4 s vdd pmos_lvt nfin=16 l=21n
Rg4 b4 x {8468.75*rscale}
Npg3 b3 gain3 s vdd pmos_lvt nfin=8 l=21n
Rg3 b3 x {16937.5*rscale}
Npg2 b2 gain2 s vdd pmos_lvt nfin=4 l=21n
Rg2 b2 x {33875*rscale}
Npg1 b1 gain1 s vdd pmos_lvt nfin=2 l=21n
Rg1 b1 x {67750*rscale}
Npg0 b0 gain0 s vdd pmos_lvt nfin=1 l=21n
Rg0 b0 x {135500*rscale}

* --- capacitance: fixed part and the code's binary bank -------------------------------------
* Cx0 16 fF: with the detector's gate (~12 fF) it keeps the ramp's time constant above ~30 ps
* at code 0 after trim, where the detector's delay is close to linear in the slope.
Cx0 x vss {16f*cscale}
* Bank switches: NMOS on x's side (x swings 0..vdd/2 while it matters, so an NMOS passes it),
* 4 fins per 0.4 fF unit: Ron*Cu ~1 ps, the same for every bit, so each bit lags alike.
* Unit 0.4 fF: the bank (51 fF) and the fixed part set kT/C on x, ~50 fs of jitter at code 127.
* Capacitors: 2^k * 0.4 fF less the 0.15 fF wire load of d<k> (counted in the bit's weight).
Nc6 x code6 d6 vss nmos_lvt nfin=256 l=21n
Cc6 d6 vss {25.45f*cscale}
Nc5 x code5 d5 vss nmos_lvt nfin=128 l=21n
Cc5 d5 vss {12.65f*cscale}
Nc4 x code4 d4 vss nmos_lvt nfin=64 l=21n
Cc4 d4 vss {6.25f*cscale}
Nc3 x code3 d3 vss nmos_lvt nfin=32 l=21n
Cc3 d3 vss {3.05f*cscale}
Nc2 x code2 d2 vss nmos_lvt nfin=16 l=21n
Cc2 d2 vss {1.45f*cscale}
Nc1 x code1 d1 vss nmos_lvt nfin=8 l=21n
Cc1 d1 vss {0.65f*cscale}
Nc0 x code0 d0 vss nmos_lvt nfin=4 l=21n
Cc0 d0 vss {0.25f*cscale}

* --- detector: four inverters, x rising -> refd rising ---------------------------------------
* First stage 96/96 fins into a 24/24 stage (load/gm of 1:4): its delay after x crosses its
* threshold grows as sqrt(C_L/(gm*slope)), so a light load keeps it short and nearly linear in
* the slope; the size sets its noise: jitter ~ (gm*C_L)^-1/4 * slope^-3/4, ~40 fs at code 127
* (8/8 into 2/2 gave ~150 fs). Its gate (~12 fF) is part of the fixed capacitance on x.
* Then 12/12 -> 12/12: fast edges; refd drives the sampler's switches and the comparator-clock
* logic (~4 fF).
Nd0p y1 x vdd vdd pmos_lvt nfin=96 l=21n
Nd0n y1 x vss vss nmos_lvt nfin=96 l=21n
Nd1p y2 y1 vdd vdd pmos_lvt nfin=24 l=21n
Nd1n y2 y1 vss vss nmos_lvt nfin=24 l=21n
Nd2p y3 y2 vdd vdd pmos_lvt nfin=12 l=21n
Nd2n y3 y2 vss vss nmos_lvt nfin=12 l=21n
Nd3p refd y3 vdd vdd pmos_lvt nfin=12 l=21n
Nd3n refd y3 vss vss nmos_lvt nfin=12 l=21n

* --- wire load: 0.15 fF on every net this block drives or holds -----------------------------
Cw_rb rb 0 {0.15f*wirex}
Cw_s s 0 {0.15f*wirex}
Cw_x x 0 {0.15f*wirex}
Cw_b7 b7 0 {0.15f*wirex}
Cw_b6 b6 0 {0.15f*wirex}
Cw_b5 b5 0 {0.15f*wirex}
Cw_b4 b4 0 {0.15f*wirex}
Cw_b3 b3 0 {0.15f*wirex}
Cw_b2 b2 0 {0.15f*wirex}
Cw_b1 b1 0 {0.15f*wirex}
Cw_b0 b0 0 {0.15f*wirex}
Cw_d6 d6 0 {0.15f*wirex}
Cw_d5 d5 0 {0.15f*wirex}
Cw_d4 d4 0 {0.15f*wirex}
Cw_d3 d3 0 {0.15f*wirex}
Cw_d2 d2 0 {0.15f*wirex}
Cw_d1 d1 0 {0.15f*wirex}
Cw_d0 d0 0 {0.15f*wirex}
Cw_y1 y1 0 {0.15f*wirex}
Cw_y2 y2 0 {0.15f*wirex}
Cw_y3 y3 0 {0.15f*wirex}
Cw_refd refd 0 {0.15f*wirex}
.ends dtc
