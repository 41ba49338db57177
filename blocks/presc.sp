* presc: divide-by-16 of the ring's ph0 for the logic's frequency helper.
* clkin (ph0, swing 0..~0.55 V) -> two-inverter input buffer restoring rail levels -> four
* ripple TSPC divide-by-2 stages (true single-phase clock flip-flop of Yuan and Svensson,
* 9 devices, D = qb) -> output inverter -> div16 (rail).
* A TSPC stage toggles qb on each rising edge of its clock, so stage k's qb clocks stage k+1
* directly and each stage halves the frequency.
* Third stage of each flip-flop: the clocked NMOS sits next to qb and the y-gated one next to
* vss. The other order shares qb's charge with the stack node every time y precharges and
* failed (docs/notes/presc.md); in this order the stack node only meets qb when it is low.
* Ports: vdd vss clkin div16
.subckt presc vdd vss clkin div16

* Input buffer. 2+2 fins: ~0.4 fF on ph0 (the ring's other phases carry the same dummy); its
* trip near vdd/2 lies inside the 0..0.55 V swing at every corner. The second inverter (3+3)
* gives the first flip-flop rail-level edges of ~10 ps.
Nnb1 ckb clkin vss vss nmos_lvt nfin=2 l=21n
Npb1 ckb clkin vdd vdd pmos_lvt nfin=2 l=21n
Nnb2 ck1 ckb vss vss nmos_lvt nfin=3 l=21n
Npb2 ck1 ckb vdd vdd pmos_lvt nfin=3 l=21n

* Stage 1, clocked at up to 4.2 GHz: 2-fin devices, for margin at the slow corner (the block
* divides to 8 GHz at ss_hot). While ck is low x = /q1b and y precharges; on ck rising
* y = /x and q1b = /y: q1b toggles.
Nps1a n11 q1b vdd vdd pmos_lvt nfin=2 l=21n
Nps1b x1 ck1 n11 vdd pmos_lvt nfin=2 l=21n
Nns1a x1 q1b vss vss nmos_lvt nfin=2 l=21n
Nps1c y1 ck1 vdd vdd pmos_lvt nfin=2 l=21n
Nns1b y1 x1 n12 vss nmos_lvt nfin=2 l=21n
Nns1c n12 ck1 vss vss nmos_lvt nfin=2 l=21n
Nps1d q1b y1 vdd vdd pmos_lvt nfin=2 l=21n
Nns1d q1b ck1 n13 vss nmos_lvt nfin=2 l=21n
Nns1e n13 y1 vss vss nmos_lvt nfin=2 l=21n

* Stages 2 to 4 run at 2.1 GHz and below: 1-fin devices, least power and load. Their held
* nodes last half a clock (2 ns in stage 4 at 2.0 GHz): the block still divides at 1.0 GHz at
* ff_hot, the leakiest corner.
Nps2a n21 q2b vdd vdd pmos_lvt nfin=1 l=21n
Nps2b x2 q1b n21 vdd pmos_lvt nfin=1 l=21n
Nns2a x2 q2b vss vss nmos_lvt nfin=1 l=21n
Nps2c y2 q1b vdd vdd pmos_lvt nfin=1 l=21n
Nns2b y2 x2 n22 vss nmos_lvt nfin=1 l=21n
Nns2c n22 q1b vss vss nmos_lvt nfin=1 l=21n
Nps2d q2b y2 vdd vdd pmos_lvt nfin=1 l=21n
Nns2d q2b q1b n23 vss nmos_lvt nfin=1 l=21n
Nns2e n23 y2 vss vss nmos_lvt nfin=1 l=21n

* Stage 3, clocked by q2b at up to 1.05 GHz: the 1-fin sizes of stage 2.
Nps3a n31 q3b vdd vdd pmos_lvt nfin=1 l=21n
Nps3b x3 q2b n31 vdd pmos_lvt nfin=1 l=21n
Nns3a x3 q3b vss vss nmos_lvt nfin=1 l=21n
Nps3c y3 q2b vdd vdd pmos_lvt nfin=1 l=21n
Nns3b y3 x3 n32 vss nmos_lvt nfin=1 l=21n
Nns3c n32 q2b vss vss nmos_lvt nfin=1 l=21n
Nps3d q3b y3 vdd vdd pmos_lvt nfin=1 l=21n
Nns3d q3b q2b n33 vss nmos_lvt nfin=1 l=21n
Nns3e n33 y3 vss vss nmos_lvt nfin=1 l=21n

* Stage 4, clocked by q3b at up to 0.53 GHz: the 1-fin sizes of stage 2.
Nps4a n41 q4b vdd vdd pmos_lvt nfin=1 l=21n
Nps4b x4 q3b n41 vdd pmos_lvt nfin=1 l=21n
Nns4a x4 q4b vss vss nmos_lvt nfin=1 l=21n
Nps4c y4 q3b vdd vdd pmos_lvt nfin=1 l=21n
Nns4b y4 x4 n42 vss nmos_lvt nfin=1 l=21n
Nns4c n42 q3b vss vss nmos_lvt nfin=1 l=21n
Nps4d q4b y4 vdd vdd pmos_lvt nfin=1 l=21n
Nns4d q4b q3b n43 vss nmos_lvt nfin=1 l=21n
Nns4e n43 y4 vss vss nmos_lvt nfin=1 l=21n

* Output inverter: div16 at rail levels into the logic's input (a few fF); it also keeps that
* load off the dynamic q4b node.
Nnk4 div16 q4b vss vss nmos_lvt nfin=2 l=21n
Npk4 div16 q4b vdd vdd pmos_lvt nfin=2 l=21n

* Wire load of every net the block drives.
Cw_ckb ckb 0 {0.15f*wirex}
Cw_ck1 ck1 0 {0.15f*wirex}
Cw_n11 n11 0 {0.15f*wirex}
Cw_x1 x1 0 {0.15f*wirex}
Cw_y1 y1 0 {0.15f*wirex}
Cw_n12 n12 0 {0.15f*wirex}
Cw_n13 n13 0 {0.15f*wirex}
Cw_q1b q1b 0 {0.15f*wirex}
Cw_n21 n21 0 {0.15f*wirex}
Cw_x2 x2 0 {0.15f*wirex}
Cw_y2 y2 0 {0.15f*wirex}
Cw_n22 n22 0 {0.15f*wirex}
Cw_n23 n23 0 {0.15f*wirex}
Cw_q2b q2b 0 {0.15f*wirex}
Cw_n31 n31 0 {0.15f*wirex}
Cw_x3 x3 0 {0.15f*wirex}
Cw_y3 y3 0 {0.15f*wirex}
Cw_n32 n32 0 {0.15f*wirex}
Cw_n33 n33 0 {0.15f*wirex}
Cw_q3b q3b 0 {0.15f*wirex}
Cw_n41 n41 0 {0.15f*wirex}
Cw_x4 x4 0 {0.15f*wirex}
Cw_y4 y4 0 {0.15f*wirex}
Cw_n42 n42 0 {0.15f*wirex}
Cw_n43 n43 0 {0.15f*wirex}
Cw_q4b q4b 0 {0.15f*wirex}
Cw_div16 div16 0 {0.15f*wirex}

* Stack-node capacitors. The node between the two series devices of each branch (n_1 between
* the q- and clock-gated PMOS, n_2 and n_3 under y and qb) carries only its wire and two
* junctions, and the clock's overlap capacitance kicks it past the rails (n11 60 mV above vdd,
* n12 70 mV below ground at tt); while ck1 is caught mid-edge, the loop deck's Newton iteration
* at a 5 to 6.5 ps step diverged there and no smaller step recovered it (OSDI devices retry
* from the failed iterate: docs/notes/loop-step-newton.md). 0.5 fF each (times cscale), a few
* times what the node had, halves the kick (30 and 40 mV): the ring-start deck then runs at
* 6.5 ps (tt) and 5 ps (ff_cold), where it stopped at 4.4 and 2.4 ns. The block's power at
* 3.05 GHz, tt, goes from 5.2 to 6.7 uW; ph0 sees the same load (the capacitors sit behind the
* buffer, whose devices are unchanged); it still divides by 16 from 1.0 GHz (ff_hot) to 8 GHz
* (ss_hot).
Cs_n11 n11 0 {0.5f*cscale}
Cs_n12 n12 0 {0.5f*cscale}
Cs_n13 n13 0 {0.5f*cscale}
Cs_n21 n21 0 {0.5f*cscale}
Cs_n22 n22 0 {0.5f*cscale}
Cs_n23 n23 0 {0.5f*cscale}
Cs_n31 n31 0 {0.5f*cscale}
Cs_n32 n32 0 {0.5f*cscale}
Cs_n33 n33 0 {0.5f*cscale}
Cs_n41 n41 0 {0.5f*cscale}
Cs_n42 n42 0 {0.5f*cscale}
Cs_n43 n43 0 {0.5f*cscale}

* Initial state of the divider. A TSPC stage leaves qb floating while its clock is low, and
* x floating while its clock is high with qb low (its PMOS path is cut by the clock, its
* NMOS by qb), so the operating point of any deck holding this block has no unique solution
* there and Newton diverges (at ff_cold, where leakage no longer picks one, even with the
* qb nodes set: docs/notes/loop-operating-point.md). This fixes the (arbitrary) starting
* state of the four stages at the operating point only: qb low and x high, the state a stage
* holds after its clock's last low phase; the transient then runs free.
.ic v(q1b)=0 v(q2b)=0 v(q3b)=0 v(q4b)=0 v(x1)={vdd} v(x2)={vdd} v(x3)={vdd} v(x4)={vdd}
.ends presc
