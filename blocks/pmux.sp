* pmux: 8:1 phase mux of the ring, built as a 4:1 differential mux with a polarity swap:
*   mp = ph_sel, mn = ph_(sel+4 mod 8); sel2..sel0 at rail levels (MSB first), decoded here.
*
* ph_j -> AC-coupled, self-biased input inverter a_j (one per phase, always on, so each phase
* sees the same load whatever sel is) -> transmission-gate tree: sel0 picks within (0,1) (2,3)
* (4,5) (6,7); sel1 picks u = a_(sel1..0) and v = a_(sel1..0 + 4); sel2 swaps u/v onto xp/xn
* -> output inverters drive mp/mn (the track-and-hold sampler, 78 fF a side) through 1.5 kohm.
* Every selection runs through the same structure (one input inverter, three gates, the shared
* output inverters), so the eight delays are equal by symmetry; the input inverters and gates
* differ from path to path, and their mismatch sets the step error. The output inverters are
* common to all eight paths: their mismatch is a common delay, not a step error.
* Two inversions: mp rises when ph_sel rises. The sampler sees its RC source: the output
* inverter through an ideal 1.5 kohm (the detector's slope, review R12).
* Ports: vdd vss ph0..ph7 sel2 sel1 sel0 mp mn
.subckt pmux vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel2 sel1 sel0 mp mn

* Input stage, one per phase. Cc couples the phase onto g_j; Rf holds g_j at the average of
* a_j, so the inverter slices the phase at its own trip point: a threshold offset dV moves the
* crossing by dV/(w*(A + vdd/pi)) instead of dV/(w*A) when DC-coupled (A = 0.275 V, the phase
* amplitude), about half (docs/notes/pmux-input-mismatch.md). 64+64 fins: 32+32 left
* the worst step of ten mismatch seeds at 0.88 ps at ss_hot against 0.75 ps; the step error
* falls as 1/sqrt(fins). ~7 fF per phase.
* Cc = 60f against ~7 fF of gate passes ~90 % of the swing; Rf = 50k sets the bias time
* constant Rf*(Cc + Cg)/(1 + vdd/(pi*A)) ~ 1.8 ns (settled 10 ns after the ring starts) and
* the high-pass corner far below 2.4 GHz. Equal N and P fins: the trip sits near vdd/2.
Cc0 ph0 g0 {60f*cscale}
Rf0 a0 g0 {50k*rscale}
Nni0 a0 g0 vsi vss nmos_lvt nfin=64 l=21n
Npi0 a0 g0 vdi vdd pmos_lvt nfin=64 l=21n
Cc1 ph1 g1 {60f*cscale}
Rf1 a1 g1 {50k*rscale}
Nni1 a1 g1 vsi vss nmos_lvt nfin=64 l=21n
Npi1 a1 g1 vdi vdd pmos_lvt nfin=64 l=21n
Cc2 ph2 g2 {60f*cscale}
Rf2 a2 g2 {50k*rscale}
Nni2 a2 g2 vsi vss nmos_lvt nfin=64 l=21n
Npi2 a2 g2 vdi vdd pmos_lvt nfin=64 l=21n
Cc3 ph3 g3 {60f*cscale}
Rf3 a3 g3 {50k*rscale}
Nni3 a3 g3 vsi vss nmos_lvt nfin=64 l=21n
Npi3 a3 g3 vdi vdd pmos_lvt nfin=64 l=21n
Cc4 ph4 g4 {60f*cscale}
Rf4 a4 g4 {50k*rscale}
Nni4 a4 g4 vsi vss nmos_lvt nfin=64 l=21n
Npi4 a4 g4 vdi vdd pmos_lvt nfin=64 l=21n
Cc5 ph5 g5 {60f*cscale}
Rf5 a5 g5 {50k*rscale}
Nni5 a5 g5 vsi vss nmos_lvt nfin=64 l=21n
Npi5 a5 g5 vdi vdd pmos_lvt nfin=64 l=21n
Cc6 ph6 g6 {60f*cscale}
Rf6 a6 g6 {50k*rscale}
Nni6 a6 g6 vsi vss nmos_lvt nfin=64 l=21n
Npi6 a6 g6 vdi vdd pmos_lvt nfin=64 l=21n
Cc7 ph7 g7 {60f*cscale}
Rf7 a7 g7 {50k*rscale}
Nni7 a7 g7 vsi vss nmos_lvt nfin=64 l=21n
Npi7 a7 g7 vdi vdd pmos_lvt nfin=64 l=21n
* Shared header and footer of the eight input inverters, always on, 64 fins each (a few
* hundred ohms). A self-biased inverter idles at its trip point, so with the phases standing
* still (ring held) the block drew 1.4 mA at tt and 2.7 mA at ff_hot with 32-fin inputs and no
* header (the output inverters then idle mid-rail too); with these and 64-fin inputs, 0.81
* and 1.41 mA. The eight evenly spaced phases draw a nearly constant total current, so the
* virtual rails vdi/vsi hold still while the ring runs and every phase sees the same rails.
Nhdr vdi vss vdd vdd pmos_lvt nfin=64 l=21n
Nftr vsi vdd vss vss nmos_lvt nfin=64 l=21n

* Select complements: minimum inverters; each drives ~2 fF of gates and settles in ~10 ps,
* against the 2 ns the logic leaves before the sampling edge.
Nns0 s0b sel0 vss vss nmos_lvt nfin=2 l=21n
Nps0 s0b sel0 vdd vdd pmos_lvt nfin=2 l=21n
Nns1 s1b sel1 vss vss nmos_lvt nfin=2 l=21n
Nps1 s1b sel1 vdd vdd pmos_lvt nfin=2 l=21n
Nns2 s2b sel2 vss vss nmos_lvt nfin=2 l=21n
Nps2 s2b sel2 vdd vdd pmos_lvt nfin=2 l=21n

* Level 0 (sel0): 4-fin transmission gates, R_on ~1 kohm into ~3 fF, a few ps of RC: a 5 %
* R_on mismatch moves a path by ~0.1 ps. Even input passes at sel0 = 0, odd at sel0 = 1.
Nnt0 a0 s0b m01 vss nmos_lvt nfin=4 l=21n
Npt0 a0 sel0 m01 vdd pmos_lvt nfin=4 l=21n
Nnt1 a1 sel0 m01 vss nmos_lvt nfin=4 l=21n
Npt1 a1 s0b m01 vdd pmos_lvt nfin=4 l=21n
Nnt2 a2 s0b m23 vss nmos_lvt nfin=4 l=21n
Npt2 a2 sel0 m23 vdd pmos_lvt nfin=4 l=21n
Nnt3 a3 sel0 m23 vss nmos_lvt nfin=4 l=21n
Npt3 a3 s0b m23 vdd pmos_lvt nfin=4 l=21n
Nnt4 a4 s0b m45 vss nmos_lvt nfin=4 l=21n
Npt4 a4 sel0 m45 vdd pmos_lvt nfin=4 l=21n
Nnt5 a5 sel0 m45 vss nmos_lvt nfin=4 l=21n
Npt5 a5 s0b m45 vdd pmos_lvt nfin=4 l=21n
Nnt6 a6 s0b m67 vss nmos_lvt nfin=4 l=21n
Npt6 a6 sel0 m67 vdd pmos_lvt nfin=4 l=21n
Nnt7 a7 sel0 m67 vss nmos_lvt nfin=4 l=21n
Npt7 a7 s0b m67 vdd pmos_lvt nfin=4 l=21n

* Level 1 (sel1): u = a_(sel1..0) from (m01, m23), v = a_(sel1..0 + 4) from (m45, m67).
* Same size as level 0 so that every node of the tree sees the same junctions.
Nnu0 m01 s1b u vss nmos_lvt nfin=4 l=21n
Npu0 m01 sel1 u vdd pmos_lvt nfin=4 l=21n
Nnu1 m23 sel1 u vss nmos_lvt nfin=4 l=21n
Npu1 m23 s1b u vdd pmos_lvt nfin=4 l=21n
Nnv0 m45 s1b v vss nmos_lvt nfin=4 l=21n
Npv0 m45 sel1 v vdd pmos_lvt nfin=4 l=21n
Nnv1 m67 sel1 v vss nmos_lvt nfin=4 l=21n
Npv1 m67 s1b v vdd pmos_lvt nfin=4 l=21n

* Level 2 (sel2): polarity swap. sel2 = 0: xp = u, xn = v; sel2 = 1: xp = v, xn = u.
* u and v each see two of these gates whatever sel2 is.
Nnpu u s2b xp vss nmos_lvt nfin=4 l=21n
Nppu u sel2 xp vdd pmos_lvt nfin=4 l=21n
Nnpv v sel2 xp vss nmos_lvt nfin=4 l=21n
Nppv v s2b xp vdd pmos_lvt nfin=4 l=21n
Nnnu u sel2 xn vss nmos_lvt nfin=4 l=21n
Npnu u s2b xn vdd pmos_lvt nfin=4 l=21n
Nnnv v s2b xn vss nmos_lvt nfin=4 l=21n
Npnv v sel2 xn vdd pmos_lvt nfin=4 l=21n

* Output stage, shared by all selections: an inverter that switches hard, then an ideal
* 1.5 kohm into the sampler's 78 fF hold capacitor. The edge at mp/mn is then an RC
* exponential, not a slew: at its mid-point mp - mn crosses at vdd/tau (tau ~ 1.5 k x 80 fF
* + the sampler's switch, ~145 ps), so the detector's slope is set by an ideal R*C (review
* R12) and cancels against the pump pulse's ideal R*C in sspd. 24+24 fins (~0.2 kohm) keep the
* inverter's share of tau near 10 %; larger costs input load on the tree (~3 fF).
Nnop op xp vss vss nmos_lvt nfin=24 l=21n
Npop op xp vdd vdd pmos_lvt nfin=24 l=21n
Nnon on xn vss vss nmos_lvt nfin=24 l=21n
Npon on xn vdd vdd pmos_lvt nfin=24 l=21n
Rop op mp {1.5k*rscale}
Ron on mn {1.5k*rscale}

* Wire load of every net the block drives.
Cw_vdi vdi 0 {0.15f*wirex}
Cw_vsi vsi 0 {0.15f*wirex}
Cw_a0 a0 0 {0.15f*wirex}
Cw_a1 a1 0 {0.15f*wirex}
Cw_a2 a2 0 {0.15f*wirex}
Cw_a3 a3 0 {0.15f*wirex}
Cw_a4 a4 0 {0.15f*wirex}
Cw_a5 a5 0 {0.15f*wirex}
Cw_a6 a6 0 {0.15f*wirex}
Cw_a7 a7 0 {0.15f*wirex}
Cw_g0 g0 0 {0.15f*wirex}
Cw_g1 g1 0 {0.15f*wirex}
Cw_g2 g2 0 {0.15f*wirex}
Cw_g3 g3 0 {0.15f*wirex}
Cw_g4 g4 0 {0.15f*wirex}
Cw_g5 g5 0 {0.15f*wirex}
Cw_g6 g6 0 {0.15f*wirex}
Cw_g7 g7 0 {0.15f*wirex}
Cw_s0b s0b 0 {0.15f*wirex}
Cw_s1b s1b 0 {0.15f*wirex}
Cw_s2b s2b 0 {0.15f*wirex}
Cw_m01 m01 0 {0.15f*wirex}
Cw_m23 m23 0 {0.15f*wirex}
Cw_m45 m45 0 {0.15f*wirex}
Cw_m67 m67 0 {0.15f*wirex}
Cw_u u 0 {0.15f*wirex}
Cw_v v 0 {0.15f*wirex}
Cw_xp xp 0 {0.15f*wirex}
Cw_xn xn 0 {0.15f*wirex}
Cw_op op 0 {0.15f*wirex}
Cw_on on 0 {0.15f*wirex}
Cw_mp mp 0 {0.15f*wirex}
Cw_mn mn 0 {0.15f*wirex}
.ends pmux
