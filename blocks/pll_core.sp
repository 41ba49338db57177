* pll_core: the wiring of the sampling PLL's blocks (no listed cell; the loop decks include it).
* Ports: supplies, the reference input, the logic's controls (rail-level, MSB first), the
* signals the logic reads (refo, cmpq, div16), refd and vtune for the benches, and the outputs.
.subckt pll_core vdd vss refin
+ sel2 sel1 sel0 code6 code5 code4 code3 code2 code1 code0
+ gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 band4 band3 band2 band1 band0
+ ofs4 ofs3 ofs2 ofs1 ofs0 pg2 pg1 pg0 pump_en fup fdn preset ring_en vreg_en
+ refo refd cmpq div16 vtune outp outn
Xrefbuf vdd vss refin refo refbuf
Xdtc vdd vss refo code6 code5 code4 code3 code2 code1 code0
+ gain7 gain6 gain5 gain4 gain3 gain2 gain1 gain0 refd dtc
Xvreg vdd vss vreg_en ring_en vreg vreg
Xring vreg vss vtune band4 band3 band2 band1 band0 ring_en refo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring
Xpmux vdd vss ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sel2 sel1 sel0 mp mn pmux
Xsspd vdd vss mp mn refd vsp vsn pulse cclk sspd
Xcmp vdd vss vsp vsn cclk ofs4 ofs3 ofs2 ofs1 ofs0 cmpq cmp
Xsscp vdd vss vsp vsn pulse pump_en fup fdn pg2 pg1 pg0 vtune sscp
Xlpf vreg vss preset vtune lpf
Xpresc vdd vss ph0 div16 presc
Xoutbuf vdd vss ph0 ph4 ring_en outp outn outbuf
* the prescaler and the output buffer tap ph0/ph4; the other phases carry copies of their inputs
Xphload vdd vss ph1 ph2 ph3 ph4 ph5 ph6 ph7 phload
.ends pll_core
