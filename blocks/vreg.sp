* vreg: PMOS-pass regulator that supplies the ring (globalsampleclock sampling PLL).
*
* Ports: vdd vss en ring_en vreg
*   vdd      0.70 V supply (0.665 .. 0.735)
*   en       rail level; low: pass device and reference off, vreg falls to 0
*   ring_en  rail level; not used inside since review R14: the standby dummy load is a replica
*            of the ring's sink and lives in ring.sp, on the sink's own gate (the port stays so
*            that blocks/pll_core.sp keeps its wiring)
*   vreg     0.537 V design value, within +-10 mV over the five corners (R15), 2.4 .. 3.0 mA
*
* How it works. The reference is made of two parts that carry no threshold voltage:
*  - a beta multiplier (Nrb1..Nrb4, Rrb1) in subthreshold (0.6 uA/fin), so its dV = I*Rrb1 is
*    n*kT/q*ln(8): PTAT and nearly free of process; I = dV/Rrb1 ~10 uA at tt;
*  - a Vgs stack vc = Vgs(Nsa) + Vgs(Nsb) - Vgs(Nsc), two diodes at 0.5 uA/fin and a follower at
*    5 uA/fin (moderate inversion). A threshold shift moves each low-density Vgs by dVth and the
*    moderate-inversion one by about 2*dVth, so vc keeps only ~3 mV of slow-against-fast process
*    and falls ~0.55 mV/K: a CTAT term without the threshold in it.
* vref = vc + I*Rp, and vreg = (1 + Rfa/Rfb)*vref - Iq*Rfa (Iq = I/2 from Nq into fb): the PTAT
* terms (ratios of ideal resistors times dV, so rscale drops out) cancel vc's slope. The first cut
* (a diode plus PTAT, flat only at slow process) put vreg at 0.477 V at ff_cold (review R15,
* docs/notes/vreg-process-reference.md).
* The error amplifier (Naa/Nab, diode loads Nla/Nlb) has a low gain and a fast output: the pass
* gate pg sits on a diode to vdd, so it follows vdd ripple (the pass Vsg stays put) and its pole
* is far above the loop crossover. The pass is a 375x copy of Nlb, so the amplifier only has
* to correct the difference between the load and its own balance point; a slow second amplifier
* (Nxa/Nxb) trims that balance through Ninj and gives the loop its DC gain. The output pole is
* the named decoupling capacitor Cdec (1.2 nF), which carries at 20 MHz the ripple that the
* pass conductance lets through.
*
* Measured (2026-12-20, build/regulator/op: operating point and AC with a 2.7 mA load model):
* vreg 0.532 tt, 0.529 ss_hot, 0.536 ss_cold, 0.535 ff_cold, 0.546 ff_hot; PSRR at 20 MHz
* 41 dB tt, 49 ss_hot, 36 ss_cold, 35 ff_cold, 37 dB ff_hot; at DC vreg follows vdd by
* 0.12 (ff_cold) .. 0.59 V/V (ss_hot), through the reference's PMOS copies near their edge at
* 0.665 V (open, docs/notes/vreg-process-reference.md). With the ring (vco and wake benches):
* see docs/notes/vreg-process-reference.md.
* Own consumption ~0.2 mA. 27 transistors.
.subckt vreg vdd vss en ring_en vreg
* ---- reference: a subthreshold beta multiplier (PTAT, process-free) and a Vgs stack ----
Nrb1 n1 n1 vss vss nmos_lvt nfin=16 l=84n   $ 1x side, ~10 uA at 0.6 uA/fin: subthreshold, so dV is n*kT/q*ln(8)
Nrb2 n2 n1 s2 vss nmos_lvt nfin=128 l=84n   $ 8x side: I = dV/Rrb1, dV = u (PTAT, not Vth)
Rrb1 s2 vss {7k*rscale}
Nrb3 n2 n2 vdd vdd pmos_lvt nfin=8 l=84n    $ PMOS mirror master (8 fins = 1x I)
Nrb4 n1 n2 vdd vdd pmos_lvt nfin=8 l=84n    $ copy into the 1x side
Cn1 n1 vss {0.2p*cscale}
Cn2 n2 vdd {0.2p*cscale}
* Vgs stack: vc = 2*Vgs(0.5 uA/fin) - Vgs(5 uA/fin), threshold-free to ~3 mV (see above).
* The densities are the design: twice the fins (half the density) left 10 .. 14 mV of process.
Nrb5 b n2 vdd vdd pmos_lvt nfin=8 l=84n     $ 1x I into the stack
Nsb b b a vss nmos_lvt nfin=20 l=84n        $ upper diode, low density (0.5 uA/fin)
Nsa a a vss vss nmos_lvt nfin=20 l=84n      $ lower diode, low density (0.5 uA/fin)
Nsc vdd b c vss nmos_lvt nfin=4 l=84n       $ follower at 2x I on 4 fins (5 uA/fin): moderate inversion
Nsk c n1 vss vss nmos_lvt nfin=48 l=84n     $ 3x I: 2x through Nsc plus the 1x that Rp brings in
* vref = vc + I*Rp: the PTAT shift that lifts vref to the error amplifier's input range
Nrb7 e n2 vdd vdd pmos_lvt nfin=8 l=84n     $ 1x I through Rp
Rp e c {23.9k*rscale}
Rf e vref {40k*rscale}
Cf vref vss {2.5p*cscale}
* start-up: while n1 is low, su is high and Nsu pulls the mirror on; off once the loop runs
Rsu vdd su {1meg*rscale}
Nsd su n1 vss vss nmos_lvt nfin=4 l=21n     $ pulls su low once n1 is up
Nsu n2 su vss vss nmos_lvt nfin=1 l=84n     $ weak kick into the mirror
* ---- error amplifier: low gain, fast output ----
Nat tl n1 vss vss nmos_lvt nfin=88 l=84n    $ tail ~55 uA (5.5x I), copy of the reference
Naa da fb tl vss nmos_lvt nfin=40 l=42n     $ wide pair, subthreshold: works with the inputs at ~0.38 V
Nab pg vref tl vss nmos_lvt nfin=40 l=42n
Nla da da vdd vdd pmos_lvt nfin=8 l=21n     $ diode load, dummy side
Nlb pg pg vdd vdd pmos_lvt nfin=8 l=21n     $ diode load: pg follows vdd, Npass is its 375x copy
* ---- slow trim of the balance point ----
Nxt xt n1 vss vss nmos_lvt nfin=26 l=84n    $ tail ~16 uA (1.6x I)
Nxa xa vref xt vss nmos_lvt nfin=20 l=42n
Nxb tr fb xt vss nmos_lvt nfin=20 l=42n
Nxla xa xa vdd vdd pmos_lvt nfin=4 l=42n    $ mirror load: DC gain
Nxlb tr xa vdd vdd pmos_lvt nfin=4 l=42n
Ctr tr vdd {10p*cscale}
Ninj pg tr vdd vdd pmos_lvt nfin=8 l=42n    $ current into pg: raises pg, less pass current
* ---- pass device, feedback, decoupling ----
Npass vreg pg vdd vdd pmos_lvt nfin=3000 l=21n $ 3 mA at Vsg ~0.3 V, out of deep triode at 0.1 V dropout
Rfa vreg fb {33.2k*rscale}                  $ vreg = (1 + Rfa/Rfb)*vref - Iq*Rfa
Rfb fb vss {40k*rscale}
Nq fb n2 vdd vdd pmos_lvt nfin=4 l=84n      $ Iq = I/2 into fb: takes back PTAT so that vreg's slope is zero
Cdec vreg vss {1.2n*cscale}
* ---- enable: en low pulls the pass gate and the mirror gate to vdd ----
Nen1 pg en vdd vdd pmos_lvt nfin=4 l=21n
Nen2 n2 en vdd vdd pmos_lvt nfin=2 l=21n
* ---- wire load, one per net driven here ----
Cw_vreg vreg 0 {0.15f*wirex}
Cw_n1 n1 0 {0.15f*wirex}
Cw_n2 n2 0 {0.15f*wirex}
Cw_s2 s2 0 {0.15f*wirex}
Cw_vref vref 0 {0.15f*wirex}
Cw_a a 0 {0.15f*wirex}
Cw_b b 0 {0.15f*wirex}
Cw_c c 0 {0.15f*wirex}
Cw_e e 0 {0.15f*wirex}
Cw_su su 0 {0.15f*wirex}
Cw_tl tl 0 {0.15f*wirex}
Cw_da da 0 {0.15f*wirex}
Cw_pg pg 0 {0.15f*wirex}
Cw_fb fb 0 {0.15f*wirex}
Cw_xt xt 0 {0.15f*wirex}
Cw_xa xa 0 {0.15f*wirex}
Cw_tr tr 0 {0.15f*wirex}
.ends vreg
