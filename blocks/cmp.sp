* cmp: sign comparator. A StrongARM latch (B. Razavi, "The StrongARM Latch", IEEE SSC Magazine,
* 2015) clocked by cclk: resets (x, y, p, q to vdd) while cclk is low, decides on its rising
* edge; x falls when vsp > vsn. x and y are squared by two inverters into a NOR set/reset
* latch that holds cmpq until the next decision (review R2): cmpq = 1 when vsp > vsn.
*
* Offset trim, 5 bits (ofs4..ofs0, MSB first), code 16 = no trim. Raising the code by one
* raises the threshold by one step (~3.9 mV at tt at the held common mode of ~0.64 V, range
* -62 .. +58 mV; benches/detector.py): cmpq = 1 when vsp - vsn > offset +
* (code - 16)*step, so a trim loop that sees too many ones raises the code. The trim is
* capacitive on the regeneration nodes: node y carries NMOS capacitors (gate on y) of 16, 8,
* 4, 2 and 1 fins whose source/drain sit on ofs4..ofs0. With the bit low the channel is
* inverted (full gate capacitance), with the bit high it is off (overlap only), so a set bit
* takes its fins' channel capacitance off y; node x carries the same 31 fins with 15 held on
* (source/drain at vss) and 16 held off (at vdd), the code-16 state, so both sides match at
* code 16. No switch sits between the trim and the node: a switched node would add its own
* 0.15 fF of wire, ten times the ~0.02 fF step.
*
* Inputs: vsp/vsn held at ~0.64 V common mode by sspd (see sspd.sp). The offset loop of the
* logic (ofs, ones-density to 50 %) puts this threshold on the pump's null, which sscp's
* cascoded copies keep within a few tens of mV of zero over vtune (review R13).
* Ports: vdd vss vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq
.subckt cmp vdd vss vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq

* Tail: 4 fins keep the input pair's integration phase slow enough (~30 ps) for a gain of a
* few before the latch takes over; a 16-fin tail discharged p/q in 10 ps and let the load
* mismatch of x/y set the decision.
Nm1 t cclk vss vss nmos_lvt nfin=4 l=21n
* Input pair: 24 fins for a threshold mismatch of 10/sqrt(24)*sqrt(2) = 2.9 mV rms, inside
* the trim range with the latch's share and the pump's null.
Nm2 p vsp t vss nmos_lvt nfin=24 l=21n
Nm3 q vsn t vss nmos_lvt nfin=24 l=21n
* Cross-coupled latch: 4 fins each, regeneration time constant ~10 ps on ~3.5 fF.
Nm4 x y p vss nmos_lvt nfin=4 l=21n
Nm5 y x q vss nmos_lvt nfin=4 l=21n
Nm6 x y vdd vdd pmos_lvt nfin=4 l=21n
Nm7 y x vdd vdd pmos_lvt nfin=4 l=21n
* Reset switches: 2 fins restore the four nodes to vdd well within the 2 ns reset phase.
Ns1 x cclk vdd vdd pmos_lvt nfin=2 l=21n
Ns2 y cclk vdd vdd pmos_lvt nfin=2 l=21n
Ns3 p cclk vdd vdd pmos_lvt nfin=2 l=21n
Ns4 q cclk vdd vdd pmos_lvt nfin=2 l=21n

* Trim capacitors on y (source/drain on the code bits, bulk vss) and their code-16 twins on x.
Ntc4 ofs4 y ofs4 vss nmos_lvt nfin=16 l=21n
Ntc3 ofs3 y ofs3 vss nmos_lvt nfin=8 l=21n
Ntc2 ofs2 y ofs2 vss nmos_lvt nfin=4 l=21n
Ntc1 ofs1 y ofs1 vss nmos_lvt nfin=2 l=21n
Ntc0 ofs0 y ofs0 vss nmos_lvt nfin=1 l=21n
Ntx1 vss x vss vss nmos_lvt nfin=15 l=21n
Ntx2 vdd x vdd vss nmos_lvt nfin=16 l=21n
* Fixed load, ideal: sets the trim step (more capacitance, smaller step and range).
Clx x vss {1.3f*cscale}
Cly y vss {1.3f*cscale}

* Squaring inverters: the latch below loads x and y through these, whose input capacitance
* is the same at every decision (both outputs low at the start of each evaluation). Driving
* the latch gates directly made the load depend on the previous decision: ~3 mV of hysteresis
* (docs/notes/cmp-latch-hysteresis.md).
Nix1 xi x vss vss nmos_lvt nfin=1 l=21n
Nix2 xi x vdd vdd pmos_lvt nfin=1 l=21n
Niy1 yi y vss vss nmos_lvt nfin=1 l=21n
Niy2 yi y vdd vdd pmos_lvt nfin=1 l=21n
* NOR set/reset latch, minimum size: xi high sets cmpq, yi high resets it; both low (reset
* phase) holds.
Nla1 cmpq yi vss vss nmos_lvt nfin=1 l=21n
Nla2 cmpq qb vss vss nmos_lvt nfin=1 l=21n
Nla3 xa yi vdd vdd pmos_lvt nfin=1 l=21n
Nla4 cmpq qb xa vdd pmos_lvt nfin=1 l=21n
Nlb1 qb xi vss vss nmos_lvt nfin=1 l=21n
Nlb2 qb cmpq vss vss nmos_lvt nfin=1 l=21n
Nlb3 xb xi vdd vdd pmos_lvt nfin=1 l=21n
Nlb4 qb cmpq xb vdd pmos_lvt nfin=1 l=21n

* Wire load of every net the block drives.
Cw_t t 0 {0.15f*wirex}
Cw_p p 0 {0.15f*wirex}
Cw_q q 0 {0.15f*wirex}
Cw_x x 0 {0.15f*wirex}
Cw_y y 0 {0.15f*wirex}
Cw_xi xi 0 {0.15f*wirex}
Cw_yi yi 0 {0.15f*wirex}
Cw_xa xa 0 {0.15f*wirex}
Cw_xb xb 0 {0.15f*wirex}
Cw_qb qb 0 {0.15f*wirex}
Cw_cmpq cmpq 0 {0.15f*wirex}
.ends cmp
