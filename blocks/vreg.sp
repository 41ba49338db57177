* vreg: PMOS-pass regulator that supplies the ring (globalsampleclock sampling PLL).
*
* Ports: vdd vss en ring_en vreg
*   vdd      0.70 V supply (0.665 .. 0.735)
*   en       rail level; low: pass device and reference off, vreg falls to 0
*   ring_en  rail level; low: a dummy load (the ring's running less its held current, tt) is on,
*            so vreg does not move when the ring starts or stops (review R7)
*   vreg     ~0.54 V at tt (0.48 .. 0.56 V over the corners), 2.3 .. 3.1 mA
*
* How it works. A beta multiplier (Nrb1..Nrb4, Rrb1) makes a PTAT current; a copy of it through
* Rrb3 and the diode Nrb6 gives vref = Vgs + I*Rrb3, set so that vref is flat over temperature at
* the slow process (ss_hot and ss_cold both share vdd = 0.665 V, where the window for vreg is
* narrowest: the pass needs ~0.1 V, the ring's sink needs vreg >~ 0.53 V). vref does not follow
* vdd like a divider would (~0.15 V/V at DC) and is filtered above 1.6 MHz by Rf, Cf.
* The error amplifier (Naa/Nab, diode loads Nla/Nlb) has a low gain and a fast output: the pass
* gate pg sits on a diode to vdd, so it follows vdd ripple (the pass Vsg stays put) and its pole
* is far above the loop crossover. The pass is a 375x copy of Nlb, so the amplifier only has
* to correct the difference between the load and its own balance point; a slow second amplifier
* (Nxa/Nxb) trims that balance through Ninj and gives the loop its DC gain. The output pole is
* the named decoupling capacitor Cdec (1.2 nF): loop crossover ~15 MHz, and at 20 MHz Cdec
* carries the ripple that the pass conductance lets through. PSRR at 20 MHz with the ring
* running (10 mV p-p on vdd): 25.9 dB tt, 17.6 dB ss_hot (0.11 V dropout); >= 17.6 dB at every
* corner with a 2.7 mA load model.
*
* vreg (vco bench, 2026-12-20): 0.536 tt, 0.558 ss_hot, 0.539 ss_cold, 0.477 ff_cold,
* 0.548 ff_hot. Starts by itself from a 200 ns supply ramp or from en: within 1 % after
* 0.5 .. 1.3 us, 8 .. 10 % overshoot (the slow trim). Ring start with the dummy swapped out:
* vreg moves 0.6 mV tt, 0.3 ss_hot, 3.9 ss_cold, 5.9 mV ff_hot (the dummy is a resistor and
* does not follow the ring's Vgs/R current over the corners).
* Own consumption ~0.16 mA (0.11 mW at tt). 23 transistors.
.subckt vreg vdd vss en ring_en vreg
* ---- reference: beta multiplier (PTAT) plus a diode (CTAT) ----
Nrb1 n1 n1 vss vss nmos_lvt nfin=4 l=84n    $ 1x side, ~16 uA; long for low flicker and gds
Nrb2 n2 n1 s2 vss nmos_lvt nfin=32 l=84n    $ 8x side: I = n*kT/q*ln(8)/Rrb1
Rrb1 s2 vss {7k*rscale}
Nrb3 n2 n2 vdd vdd pmos_lvt nfin=8 l=84n    $ PMOS mirror master
Nrb4 n1 n2 vdd vdd pmos_lvt nfin=8 l=84n    $ copy into the 1x side
Nrb5 r0 n2 vdd vdd pmos_lvt nfin=8 l=84n    $ copy into the output branch
Rrb3 r0 d6 {6.7k*rscale}
Nrb6 d6 d6 vss vss nmos_lvt nfin=40 l=84n   $ low density (0.4 uA/fin): Vgs falls ~0.8 mV/K against I*Rrb3
Cn1 n1 vss {0.2p*cscale}
Cn2 n2 vdd {0.2p*cscale}
Rf r0 vref {40k*rscale}
Cf vref vss {2.5p*cscale}
* start-up: while n1 is low, su is high and Nsu pulls the mirror on; off once the loop runs
Rsu vdd su {1meg*rscale}
Nsd su n1 vss vss nmos_lvt nfin=4 l=21n     $ pulls su low once n1 is up
Nsu n2 su vss vss nmos_lvt nfin=1 l=84n     $ weak kick into the mirror
* ---- error amplifier: low gain, fast output ----
Nat tl n1 vss vss nmos_lvt nfin=14 l=84n    $ tail ~55 uA, copy of the reference
Naa da fb tl vss nmos_lvt nfin=40 l=42n     $ wide pair, subthreshold: works with the inputs at ~0.38 V
Nab pg vref tl vss nmos_lvt nfin=40 l=42n
Nla da da vdd vdd pmos_lvt nfin=8 l=21n     $ diode load, dummy side
Nlb pg pg vdd vdd pmos_lvt nfin=8 l=21n     $ diode load: pg follows vdd, Npass is its 375x copy
* ---- slow trim of the balance point ----
Nxt xt n1 vss vss nmos_lvt nfin=4 l=84n     $ tail ~16 uA
Nxa xa vref xt vss nmos_lvt nfin=20 l=42n
Nxb tr fb xt vss nmos_lvt nfin=20 l=42n
Nxla xa xa vdd vdd pmos_lvt nfin=4 l=42n    $ mirror load: DC gain
Nxlb tr xa vdd vdd pmos_lvt nfin=4 l=42n
Ctr tr vdd {10p*cscale}
Ninj pg tr vdd vdd pmos_lvt nfin=8 l=42n    $ current into pg: raises pg, less pass current
* ---- pass device, feedback, decoupling ----
Npass vreg pg vdd vdd pmos_lvt nfin=3000 l=21n $ 3 mA at Vsg ~0.3 V, out of deep triode at 0.1 V dropout
Rfa vreg fb {16.8k*rscale}
Rfb fb vss {40k*rscale}
Cdec vreg vss {1.2n*cscale}
* ---- dummy load while ring_en is low: equals the ring's running minus held current at tt ----
Ndum dm ring_en vreg vreg pmos_lvt nfin=400 l=21n $ switch, ~20 ohm
Rdum dm vss {212*rscale}
* ---- enable: en low pulls the pass gate and the mirror gate to vdd ----
Nen1 pg en vdd vdd pmos_lvt nfin=4 l=21n
Nen2 n2 en vdd vdd pmos_lvt nfin=2 l=21n
* ---- wire load, one per net driven here ----
Cw_vreg vreg 0 {0.15f*wirex}
Cw_n1 n1 0 {0.15f*wirex}
Cw_n2 n2 0 {0.15f*wirex}
Cw_s2 s2 0 {0.15f*wirex}
Cw_r0 r0 0 {0.15f*wirex}
Cw_d6 d6 0 {0.15f*wirex}
Cw_vref vref 0 {0.15f*wirex}
Cw_su su 0 {0.15f*wirex}
Cw_tl tl 0 {0.15f*wirex}
Cw_da da 0 {0.15f*wirex}
Cw_pg pg 0 {0.15f*wirex}
Cw_fb fb 0 {0.15f*wirex}
Cw_xt xt 0 {0.15f*wirex}
Cw_xa xa 0 {0.15f*wirex}
Cw_tr tr 0 {0.15f*wirex}
Cw_dm dm 0 {0.15f*wirex}
.ends vreg
