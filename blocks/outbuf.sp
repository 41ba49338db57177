* outbuf: CML-to-CMOS output buffer from ph0/ph4 to the ADC's sampling switches.
* inp/inn (complementary, swing 0..~0.55 V) are AC-coupled onto two self-biased inverters:
* each input inverter sits at its own trip point through its feedback resistor, so the
* swing is sliced at its middle whatever the phases' common mode and the corner, which sets
* the duty near 50 %. A weak cross-coupled pair between the two sides pulls the halves into
* antiphase; output inverters drive outp/outn rail to rail into 40 fF each (the bench's load).
* outp is in phase with inp (two inversions).
* en (rail level, the ring's ring_en) low holds the buffer: the slicers' inputs go to opposite
* rails, so outp sits low and outn high, a defined differential 0 in the polarity of the held
* ring (ph0 low, ph4 high), and the ring's first ph0 edge is outp's first rising edge. Without
* it the slicers with their RC feedback and the cross pair form a relaxation oscillator that
* runs at ~1 GHz with the inputs static (docs/notes/outbuf-held-oscillation.md).
* Ports: vdd vss inp inn en outp outn
.subckt outbuf vdd vss inp inn en outp outn

* AC coupling: 20 fF against ~1 fF of gate keeps >90 % of the swing; with Rf 100 kohm the
* high-pass corner (Rf/(1+A) into Cc, A ~5) sits near 0.5 GHz, far below 2.4 GHz.
Ccp inp gp {20f*cscale}
Ccn inn gn {20f*cscale}
Rfp ap gp {100k*rscale}
Rfn an gn {100k*rscale}

* Self-biased input inverters: 4+4 fins, equal N and P as in the output stage so that both
* trip at the same level (duty 48.1 to 50.2 % over the corners); idling at the trip point is
* the price of a slicer that follows the phases' common mode. 0.32 to 0.57 fF on each phase
* (benches/mux_check.py cin over the corners, the hold switch's overlap included).
Nnip ap gp vss vss nmos_lvt nfin=4 l=21n
Npip ap gp vdd vdd pmos_lvt nfin=4 l=21n
Nnin an gn vss vss nmos_lvt nfin=4 l=21n
Npin an gn vdd vdd pmos_lvt nfin=4 l=21n

* Cross-coupled 1-fin pair: a quarter of the input inverter's drive, enough to hold ap and
* an in antiphase (duty error of one side shared by both) without latching the slicer.
Nnxp an ap vss vss nmos_lvt nfin=1 l=21n
Npxp an ap vdd vdd pmos_lvt nfin=1 l=21n
Nnxn ap an vss vss nmos_lvt nfin=1 l=21n
Npxn ap an vdd vdd pmos_lvt nfin=1 l=21n

* Hold (en low): gp to vss, gn to vdd, each through two 1-fin switches in series: ~10 kohm
* against Rf's 100 kohm holds the slicer input within 0.1 V of its rail (~6 uA through each Rf
* while held). Off, the pair adds only its gate overlap (~0.011 fF, no junction in the kit's
* model) to gp/gn, the least load a switch can put behind the 20 fF coupling capacitor, as
* ph0/ph4 carry the ring's range; stacked, its leakage through Rf moves the slicing level less
* (duty at ff_hot moves 0.015 point against 0.036 with one switch).
Nhp1 gp enb hp vss nmos_lvt nfin=1 l=21n
Nhp2 hp enb vss vss nmos_lvt nfin=1 l=21n
Nhn1 gn en hn vdd pmos_lvt nfin=1 l=21n
Nhn2 hn en vdd vdd pmos_lvt nfin=1 l=21n
* en's inverter, 1+1 fins: drives only the NMOS hold switches' gates.
Nnen enb en vss vss nmos_lvt nfin=1 l=21n
Npen enb en vdd vdd pmos_lvt nfin=1 l=21n

* Output inverters: 16+16 fins drive the 40 fF loads rail to rail at a fan-out of ~4 from the
* slicer; 0.12 to 0.16 mW in all at 3.05 GHz against the 2 mW budget.
Nnop outp ap vss vss nmos_lvt nfin=16 l=21n
Npop outp ap vdd vdd pmos_lvt nfin=16 l=21n
Nnon outn an vss vss nmos_lvt nfin=16 l=21n
Npon outn an vdd vdd pmos_lvt nfin=16 l=21n

* Wire load of every net the block drives.
Cw_gp gp 0 {0.15f*wirex}
Cw_gn gn 0 {0.15f*wirex}
Cw_ap ap 0 {0.15f*wirex}
Cw_an an 0 {0.15f*wirex}
Cw_enb enb 0 {0.15f*wirex}
Cw_hp hp 0 {0.15f*wirex}
Cw_hn hn 0 {0.15f*wirex}
Cw_outp outp 0 {0.15f*wirex}
Cw_outn outn 0 {0.15f*wirex}
.ends outbuf
