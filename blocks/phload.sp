* phload: dummy loads on the ring phases that the prescaler and the output buffer do not tap,
* so that all eight phases carry the same load (architecture: "the other six phases carry
* dummy loads"). ph0 carries the prescaler's input and the output buffer's inp; ph4 carries
* the output buffer's inn. Each dummy copies the input stage it stands for:
*   presc input: the 2+2-fin inverter of blocks/presc.sp, its output left to its wire load;
*   outbuf input: the 20 fF coupling capacitor into the self-biased 4+4-fin inverter (100 kohm
*   feedback) of blocks/outbuf.sp.
* ph4 gets a prescaler dummy; ph1, ph2, ph3, ph5, ph6, ph7 get both. The phase mux loads all
* eight alike by itself.
* Ports: vdd vss ph1 ph2 ph3 ph4 ph5 ph6 ph7
.subckt phload vdd vss ph1 ph2 ph3 ph4 ph5 ph6 ph7

* prescaler-input dummies: 2+2 fins, as presc's first inverter
Nnp1 yp1 ph1 vss vss nmos_lvt nfin=2 l=21n
Npp1 yp1 ph1 vdd vdd pmos_lvt nfin=2 l=21n
Nnp2 yp2 ph2 vss vss nmos_lvt nfin=2 l=21n
Npp2 yp2 ph2 vdd vdd pmos_lvt nfin=2 l=21n
Nnp3 yp3 ph3 vss vss nmos_lvt nfin=2 l=21n
Npp3 yp3 ph3 vdd vdd pmos_lvt nfin=2 l=21n
Nnp4 yp4 ph4 vss vss nmos_lvt nfin=2 l=21n
Npp4 yp4 ph4 vdd vdd pmos_lvt nfin=2 l=21n
Nnp5 yp5 ph5 vss vss nmos_lvt nfin=2 l=21n
Npp5 yp5 ph5 vdd vdd pmos_lvt nfin=2 l=21n
Nnp6 yp6 ph6 vss vss nmos_lvt nfin=2 l=21n
Npp6 yp6 ph6 vdd vdd pmos_lvt nfin=2 l=21n
Nnp7 yp7 ph7 vss vss nmos_lvt nfin=2 l=21n
Npp7 yp7 ph7 vdd vdd pmos_lvt nfin=2 l=21n

* output-buffer-input dummies: 20 fF into a self-biased 4+4-fin inverter, as outbuf's input
Cc1 ph1 g1 {20f*cscale}
Rf1 a1 g1 {100k*rscale}
Nno1 a1 g1 vss vss nmos_lvt nfin=4 l=21n
Npo1 a1 g1 vdd vdd pmos_lvt nfin=4 l=21n
Cc2 ph2 g2 {20f*cscale}
Rf2 a2 g2 {100k*rscale}
Nno2 a2 g2 vss vss nmos_lvt nfin=4 l=21n
Npo2 a2 g2 vdd vdd pmos_lvt nfin=4 l=21n
Cc3 ph3 g3 {20f*cscale}
Rf3 a3 g3 {100k*rscale}
Nno3 a3 g3 vss vss nmos_lvt nfin=4 l=21n
Npo3 a3 g3 vdd vdd pmos_lvt nfin=4 l=21n
Cc5 ph5 g5 {20f*cscale}
Rf5 a5 g5 {100k*rscale}
Nno5 a5 g5 vss vss nmos_lvt nfin=4 l=21n
Npo5 a5 g5 vdd vdd pmos_lvt nfin=4 l=21n
Cc6 ph6 g6 {20f*cscale}
Rf6 a6 g6 {100k*rscale}
Nno6 a6 g6 vss vss nmos_lvt nfin=4 l=21n
Npo6 a6 g6 vdd vdd pmos_lvt nfin=4 l=21n
Cc7 ph7 g7 {20f*cscale}
Rf7 a7 g7 {100k*rscale}
Nno7 a7 g7 vss vss nmos_lvt nfin=4 l=21n
Npo7 a7 g7 vdd vdd pmos_lvt nfin=4 l=21n

* wire load of every net this block drives
Cw_yp1 yp1 0 {0.15f*wirex}
Cw_yp2 yp2 0 {0.15f*wirex}
Cw_yp3 yp3 0 {0.15f*wirex}
Cw_yp4 yp4 0 {0.15f*wirex}
Cw_yp5 yp5 0 {0.15f*wirex}
Cw_yp6 yp6 0 {0.15f*wirex}
Cw_yp7 yp7 0 {0.15f*wirex}
Cw_g1 g1 0 {0.15f*wirex}
Cw_g2 g2 0 {0.15f*wirex}
Cw_g3 g3 0 {0.15f*wirex}
Cw_g5 g5 0 {0.15f*wirex}
Cw_g6 g6 0 {0.15f*wirex}
Cw_g7 g7 0 {0.15f*wirex}
Cw_a1 a1 0 {0.15f*wirex}
Cw_a2 a2 0 {0.15f*wirex}
Cw_a3 a3 0 {0.15f*wirex}
Cw_a5 a5 0 {0.15f*wirex}
Cw_a6 a6 0 {0.15f*wirex}
Cw_a7 a7 0 {0.15f*wirex}
.ends phload
