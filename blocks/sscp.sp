* sscp: pulsed transconductance pump and helper pump on vtune.
*   Main pump: while pulse and pump_en are high it sinks gm*(vsp - vsn) from vtune (a
*   positive sample lowers vtune). gm = 2/(Rdeg + 2/gm_M1) through the mirrors, set mainly by
*   the ideal degeneration resistor Rdeg (review R3: gm*R tracks the filter's R); the exact
*   value is benched by benches/det_check.py (charge per volt per pulse).
*   Helper: fup sources, fdn sinks ~5 uA into vtune while high.
*   Tri-state (review R7): every path to vtune goes through m, and m reaches vtune only through
*   the switch Nsbn/Nsbp, on while pump_en, fup or fdn is high. When it is off (standby), the
*   holder OTA keeps m at vtune through Nshn/Nshp, so the switch has ~0 V across it and only
*   its junction, GIDL and gate currents reach vtune; the OTA's input gate is the only other
*   device on vtune.
*
* Inputs vsp/vsn at ~0.575 V common mode (sspd shifts the held samples up by ~0.3 V). The
* core follows vsp/vsn while sspd tracks; sspd's pulse starts ~300 ps after the hold, when the
* core has settled on the held value.
* Ports: vdd vss vsp vsn pulse pump_en fup fdn vtune
.subckt sscp vdd vss vsp vsn pulse pump_en fup fdn vtune

* Bias: ideal 14 kohm into a 4-fin diode, ~23 uA at tt (vbn ~0.38 V).
Rb vdd vbn {14k*rscale}
Nbd vbn vbn vss vss nmos_lvt nfin=4 l=42n

* Transconductor: NMOS pair with its sources tied through Rdeg, a 12-fin 42 nm tail each
* (3x the reference, ~66 uA: above the ~35 uA that Rdeg carries at 0.2 V in, so the pump is
* linear to +-0.2 V and compresses beyond; the tails stay saturated down to the sources'
* lowest point, ~0.17 V). 32 fins put the pair near weak inversion (gm ~1.6 mS each), so
* 2/gm_M1 is small against Rdeg, which sets gm. Rdeg = 50 kohm gives ~38 uS: the phase mux's
* rail-to-rail edges make the detector ~10x steeper than planned, so the planned 240 uS
* (5 kohm) put the loop past its sampled stability edge (docs/notes/loop-gain-steep-detector.md).
Nm1 d1 vsp s1 vss nmos_lvt nfin=32 l=21n
Nm2 d2 vsn s2 vss nmos_lvt nfin=32 l=21n
Rdeg s1 s2 {50k*rscale}
Nt1 s1 vbn vss vss nmos_lvt nfin=12 l=42n
Nt2 s2 vbn vss vss nmos_lvt nfin=12 l=42n

* PMOS loads as low-voltage diodes: the gate sits 22 uA x 11 kohm = ~0.24 V below the drain
* (ideal resistor, 4-fin sink), so d1/d2 stay near 0.52 V at tt (0.45 V at ss_hot), high
* enough for the input pair's drains at +0.1 V of swing and low enough for the loads to stay
* saturated (a plain diode put d1 at ~0.35 V and the pair in triode). 11 kohm on the gates of
* two 32-fin 42 nm PMOS settles in ~40 ps: the core follows the tracking waveform and must
* settle on the held value before the pulse (the first cut's 40 kohm took ~400 ps and the
* charge of a pulse depended on the samples before it; docs/notes/sscp-pump-settling.md).
* Every PMOS of the mirror has the same 32-fin source switch as the output one (held on
* here): 16 fins dropped 60 mV at ss_hot and put the pair in triode.
Np1 d1 g1 xp1 vdd pmos_lvt nfin=32 l=42n
Nps1 xp1 vss vdd vdd pmos_lvt nfin=32 l=21n
Np2 d2 g2 xp2 vdd pmos_lvt nfin=32 l=42n
Nps2 xp2 vss vdd vdd pmos_lvt nfin=32 l=21n
Rs1 d1 g1 {11k*rscale}
Rs2 d2 g2 {11k*rscale}
Nfs1 g1 vbn vss vss nmos_lvt nfin=4 l=42n
Nfs2 g2 vbn vss vss nmos_lvt nfin=4 l=42n

* Outputs: P3 copies I1 into the N3 diode, N4 sinks the copy from m; P4 copies I2 into m.
* N4 and P4 are switched at their sources by pulse AND pump_en: a 32-fin switch at a rail has
* ~0.3 kohm at ss_hot, where a switch at mid-rail on the output would need ~10x the fins. P3
* and N3 carry the same switches held on, so that all copies see the same source drop.
Np3 a3 g1 xp3 vdd pmos_lvt nfin=32 l=42n
Nps3 xp3 vss vdd vdd pmos_lvt nfin=32 l=21n
Nn3 a3 a3 xn3 vss nmos_lvt nfin=24 l=84n
Nns3 xn3 vdd vss vss nmos_lvt nfin=32 l=21n
Np4 m g2 xp4 vdd pmos_lvt nfin=32 l=42n
Nps4 xp4 gb vdd vdd pmos_lvt nfin=32 l=21n
* N4 has 26 fins against N3's 24: at vtune = 0.3 V the copies' drains sit lower than the
* references' (P4 copies ~8 % high, N4 ~3 % low, by drain-induced barrier lowering), and the
* extra two fins centre the pump's zero-input current at mid-range (-6.5..+2.1 uA over the
* corners at vtune 0.30 V instead of -16..-4 uA).
Nn4 m a3 xn4 vss nmos_lvt nfin=26 l=84n
Nns4 xn4 g vss vss nmos_lvt nfin=32 l=21n
* Standby (pump_en, fup and fdn low): the mirror gates are pulled off too, so that each
* output device and its source switch are two off devices in series (~10 nA less leakage into
* m at ff_hot for the holder to absorb).
Nof1 g1 sb vdd vdd pmos_lvt nfin=1 l=21n
Nof2 g2 sb vdd vdd pmos_lvt nfin=1 l=21n
Nof3 a3 sbb vss vss nmos_lvt nfin=1 l=21n

* Output switch m <-> vtune, on while pump_en, fup or fdn is high: the NMOS carries the low
* half of the vtune range, the 12-fin PMOS the high half (~1 kohm at mid-range). The NMOS is
* the only device on vtune whose leakage matters: GIDL (~2 pA a fin at ff_hot, vtune 0.45 V)
* and, at low vtune, ~0.7 pA per fin per mV of m - vtune; 3 fins of 42 nm (half the
* subthreshold current of 21 nm) trade its on-resistance against that.
Nsbn m sb vtune vss nmos_lvt nfin=3 l=42n
Nsbp m sbb vtune vdd pmos_lvt nfin=12 l=21n
* Holder switch vtb <-> m, on when the output switch is off: it only carries leakage.
Nshn m sbb vtb vss nmos_lvt nfin=1 l=21n
Nshp m sb vtb vdd pmos_lvt nfin=1 l=21n
* Holder: unity-gain 5-transistor OTA, PMOS pair (+ vtune, - vtb), ideal 150 kohm tail
* (~3 uA, gm ~30 uS: 10 nA of leakage into m moves it < 0.5 mV). 84 nm pair, 8-fin 42 nm
* mirror whose Vgs (~0.2 V) sits near the low end of vtune, where the output switch's NMOS
* leakage depends on m - vtune (systematic offset ~2 mV at tt, ~5 mV at ff_hot, vtune 0.15 V).
* The PMOS pair works to vtune ~0.4 V; above that its tail starves, but there the NMOS is held
* off by Vgs < -0.3 V and its leakage no longer depends on m (ss_hot, vtune 0.45 V: 25 pA
* into vtune; the leakage row is at ff_hot).
Rot vdd ct {150k*rscale}
Noa1 oa vtune ct vdd pmos_lvt nfin=2 l=84n
Noa2 vtb vtb ct vdd pmos_lvt nfin=2 l=84n
Noa3 oa oa vss vss nmos_lvt nfin=8 l=42n
Noa4 vtb oa vss vss nmos_lvt nfin=8 l=42n

* Helper pump: 1-fin 42 nm mirrors of the bias (~5 uA each way) behind 1-fin switches to m.
Nhd1 hd fdn m vss nmos_lvt nfin=1 l=21n
Nhd2 hd vbn vss vss nmos_lvt nfin=1 l=42n
Nhb1 vbp vbn vss vss nmos_lvt nfin=1 l=42n
Nhb2 vbp vbp vdd vdd pmos_lvt nfin=1 l=42n
Nhu2 hu vbp vdd vdd pmos_lvt nfin=1 l=42n
Nhu1 hu fupb m vdd pmos_lvt nfin=1 l=21n

* Logic. gb = NAND(pulse, pump_en), g = INV(gb): 4-fin gates drive the 32-fin source
* switches with ~15 ps edges; both pulse edges pass the same two gates, so the width holds.
Nl1 gb pulse xg vss nmos_lvt nfin=4 l=21n
Nl2 xg pump_en vss vss nmos_lvt nfin=4 l=21n
Nl3 gb pulse vdd vdd pmos_lvt nfin=4 l=21n
Nl4 gb pump_en vdd vdd pmos_lvt nfin=4 l=21n
Nl5 g gb vss vss nmos_lvt nfin=4 l=21n
Nl6 g gb vdd vdd pmos_lvt nfin=4 l=21n
* sbb = NOR(pump_en, fup, fdn), sb = INV(sbb): static controls, minimum size.
Nl7 sbb pump_en vss vss nmos_lvt nfin=1 l=21n
Nl8 sbb fup vss vss nmos_lvt nfin=1 l=21n
Nl9 sbb fdn vss vss nmos_lvt nfin=1 l=21n
Nl10 y1 pump_en vdd vdd pmos_lvt nfin=1 l=21n
Nl11 y2 fup y1 vdd pmos_lvt nfin=1 l=21n
Nl12 sbb fdn y2 vdd pmos_lvt nfin=1 l=21n
Nl13 sb sbb vss vss nmos_lvt nfin=1 l=21n
Nl14 sb sbb vdd vdd pmos_lvt nfin=1 l=21n
* fupb = INV(fup) for the helper's PMOS switch.
Nl15 fupb fup vss vss nmos_lvt nfin=1 l=21n
Nl16 fupb fup vdd vdd pmos_lvt nfin=1 l=21n

* Wire load of every net the block drives.
Cw_vbn vbn 0 {0.15f*wirex}
Cw_d1 d1 0 {0.15f*wirex}
Cw_d2 d2 0 {0.15f*wirex}
Cw_s1 s1 0 {0.15f*wirex}
Cw_s2 s2 0 {0.15f*wirex}
Cw_g1 g1 0 {0.15f*wirex}
Cw_g2 g2 0 {0.15f*wirex}
Cw_a3 a3 0 {0.15f*wirex}
Cw_xp1 xp1 0 {0.15f*wirex}
Cw_xp2 xp2 0 {0.15f*wirex}
Cw_xp3 xp3 0 {0.15f*wirex}
Cw_xp4 xp4 0 {0.15f*wirex}
Cw_xn3 xn3 0 {0.15f*wirex}
Cw_xn4 xn4 0 {0.15f*wirex}
Cw_m m 0 {0.15f*wirex}
Cw_vtb vtb 0 {0.15f*wirex}
Cw_ct ct 0 {0.15f*wirex}
Cw_oa oa 0 {0.15f*wirex}
Cw_hd hd 0 {0.15f*wirex}
Cw_hu hu 0 {0.15f*wirex}
Cw_vbp vbp 0 {0.15f*wirex}
Cw_gb gb 0 {0.15f*wirex}
Cw_g g 0 {0.15f*wirex}
Cw_xg xg 0 {0.15f*wirex}
Cw_sbb sbb 0 {0.15f*wirex}
Cw_sb sb 0 {0.15f*wirex}
Cw_y1 y1 0 {0.15f*wirex}
Cw_y2 y2 0 {0.15f*wirex}
Cw_fupb fupb 0 {0.15f*wirex}
.ends sscp
