* sscp: pulsed transconductance pump and helper pump on vtune.
*   Main pump: while pulse and pump_en are high it sinks gm*(vsp - vsn) from vtune (a
*   positive sample lowers vtune). gm = 2/(Rdeg + 2/gm_M1) through the mirrors, ~120 uS at tt
*   (DC, vtune 0.30 V). The output copies P4 and N4 conduct all the time and their cascodes
*   steer the current to m during the pulse and to a rail otherwise (review R12), so every
*   node of the copies stays at its operating point and the current is at gm*v within ~40 ps
*   of the pulse's edge: ~35 fC/V in a 304 ps pulse at tt, against 27 fC/V when the copies
*   were switched at their sources (docs/notes/sscp-charge-per-volt.md). The charge per
*   radian is benched by the model bench's detector deck (benches/model.py), the DC transfer
*   by benches/det_check.py.
*   Helper: fup sources, fdn sinks ~5 uA into vtune while high.
*   Tri-state (review R7): every path to vtune goes through m, and m reaches vtune only through
*   the switch Nsbn/Nsbp, on while pump_en, fup or fdn is high. When it is off (standby), the
*   holder OTA keeps m at vtune through Nshn/Nshp, so the switch has ~0 V across it and only
*   its junction, GIDL and gate currents reach vtune; the OTA's input gate is the only other
*   device on vtune.
*   Null over vtune (review R13): the output copies P4 and N4 and their references P3 and N3
*   are cascoded alike (Npc3/Npc4 on vcp, Nnc3/Nnc4 on vcn, N3 a wide-swing diode through its
*   cascode), so that P3 and P4 see the same drain voltage and N3 and N4 see the same drain
*   voltage whatever vtune is. Uncascoded, the copies' drains sat at vtune and the references'
*   did not: ~43 to 75 uS of output conductance put the null at +311 / +10 / -181 mV over
*   vtune 0.15 / 0.30 / 0.45 V at tt (docs/notes/sscp-null-over-vtune.md). What is left is
*   headroom: at the ends of the vtune range a cascode leaves saturation (Nnc4 at 0.15 V,
*   Npc4 at 0.45 V): null +25 / +1 / -16 mV at tt and +55 / -8 / -100 mV at ss_hot over vtune
*   0.15 / 0.30 / 0.45 V (docs/notes/sscp-charge-per-volt.md).
*
* Inputs vsp/vsn at ~0.64 V common mode (sspd lifts the held samples by ~0.3 V from pmux's
* mid-rail). The core follows vsp/vsn while sspd tracks; sspd's pulse starts ~300 ps after the
* hold, when the core has settled on the held value.
* Ports: vdd vss vsp vsn pulse pump_en fup fdn vtune
.subckt sscp vdd vss vsp vsn pulse pump_en fup fdn vtune

* Bias: ideal 14 kohm into a 4-fin diode, ~23 uA at tt (vbn ~0.38 V).
Rb vdd vbn {14k*rscale}
Nbd vbn vbn vss vss nmos_lvt nfin=4 l=42n
* Cascode gates. vcn: ~5 uA (ideal 80 kohm) into a 1-fin 84 nm diode, ~0.39 V at tt: puts N3
* and N4's drains at ~75 mV, low enough that Nnc4 stays in saturation for m down to ~0.15 V
* (a 2-fin diode, drains at ~35 mV, moved the null at 0.15 V by 0 at tt and -18 mV at ss_hot
* but put N3/N4 deep in triode, where a mV between e3 and e4 is a % of current: not taken).
* vcp: a 1-fin 84 nm PMOS diode on a 1-fin copy of vbn (~5 uA), ~0.22 V at tt: P3 and P4's
* drains at ~0.54 V, near P1's (~0.52 V), leaving Npc4 ~0.09 V at vtune 0.45 V. Both are the
* low (vcp) or high (vcn) rail of the steering gates' drivers below: 0.5 pF each holds the
* step of each pulse edge to ~12 mV (vcp) and ~6 mV (vcn), settled before the next edge.
Rcn vdd vcn {80k*rscale}
Nbcn vcn vcn vss vss nmos_lvt nfin=1 l=84n
Nbcp vcp vcp vdd vdd pmos_lvt nfin=1 l=84n
Nbcs vcp vbn vss vss nmos_lvt nfin=1 l=42n
Cdp vcp vdd {500f*cscale}
Cdn vcn vss {500f*cscale}

* Transconductor: NMOS pair with its sources tied through Rdeg, a 6-fin 42 nm tail each
* (~33 uA: above the ~25 uA that Rdeg carries at 0.2 V in; half the first cut's 66 uA, since
* the zero-input current of the copies, and with it any residual null, scales with it).
* Rdeg = 8 kohm: with the pair's own share (~8.5 kohm at tt, 2/gm_M1 through the mirrors)
* gm ~120 uS: with the steered outputs, ~35 fC/V in sspd's ~304 ps pulse at tt, times the
* RC-edge slope of the held sample, 1.66 uA/rad by the model bench's detector deck at tt
* (0.86 at ss_hot, 1.27 at ff_hot; docs/notes/detector-loop-gain.md, sscp-charge-per-volt.md).
* 32 fins.
Nm1 d1 vsp s1 vss nmos_lvt nfin=32 l=21n
Nm2 d2 vsn s2 vss nmos_lvt nfin=32 l=21n
Rdeg s1 s2 {8k*rscale}
Nt1 s1 vbn vss vss nmos_lvt nfin=6 l=42n
Nt2 s2 vbn vss vss nmos_lvt nfin=6 l=42n

* PMOS loads as low-voltage diodes: the gate sits 22 uA x 11 kohm = ~0.24 V below the drain
* (ideal resistor, 4-fin sink), so d1/d2 stay near 0.51 V at tt, high enough for the input
* pair's drains and low enough for the loads to stay saturated (a plain diode put d1 at
* ~0.35 V and the pair in triode). 126 nm (three times the first cut) for the output
* resistance of every mirror device; 11 kohm on their gates settles in well under the ~300 ps
* between the hold and the pulse (docs/notes/sscp-pump-settling.md). No source switches: all
* mirror PMOS sit on vdd and all mirror NMOS on vss, as the output copies do (they are steered
* at their cascodes), which also gives the pair's drains the ~20 mV (ss_hot) those switches took.
Np1 d1 g1 vdd vdd pmos_lvt nfin=32 l=126n
Np2 d2 g2 vdd vdd pmos_lvt nfin=32 l=126n
Rs1 d1 g1 {11k*rscale}
Rs2 d2 g2 {11k*rscale}
Nfs1 g1 vbn vss vss nmos_lvt nfin=4 l=42n
Nfs2 g2 vbn vss vss nmos_lvt nfin=4 l=42n

* Outputs: P3 copies I1 through its cascode Npc3 into the N3 diode (wide-swing: N3's gate on
* the cascode's top, a3), N4 sinks the copy from m through Nnc4; P4 copies I2 into m through
* Npc4. References and copies are the same devices with the same cascodes: 64-fin 84 nm PMOS
* and 48-fin 84 nm NMOS cascodes (their own drop ~0.1 V or less at ~52 uA), 48-fin 42 nm N3/N4
* (their Vgs keeps a3 ~0.30 V, below the P cascode's ~0.46 V floor). 32-fin P cascodes put
* P3/P4's drains ~65 mV above P1's and cost the copies ~30 % of their gain (24.8 fC/V at tt):
* the drains of a copy and of its reference must match, more than either needs saturation.
* Steering (review R12): P4 and N4 always conduct. During the pulse (g high) the cascodes to m
* (Npc4, Nnc4) have their gates on vcp / vcn and the dump cascodes (Npd4 to vss, Nnd4 from
* vdd) are off at a rail; between pulses the other way round. c4 and e4 so stay where the
* references' c3 and e3 are, and P4 and N4's gates are not kicked: the copies' current is at
* gm*v ~40 ps after the pulse's edge and stays flat. Switched at their sources (the first
* cut), c4, e4 and the source nodes swung ~0.3 V at each edge and the signal current crept
* from ~47 to ~115 uS over the whole pulse: 27 fC/V at tt instead of ~35.
Np3 c3 g1 vdd vdd pmos_lvt nfin=32 l=126n
Npc3 a3 vcp c3 vdd pmos_lvt nfin=64 l=84n
Nn3 e3 a3 vss vss nmos_lvt nfin=48 l=42n
Nnc3 a3 vcn e3 vss nmos_lvt nfin=48 l=84n
Np4 c4 g2 vdd vdd pmos_lvt nfin=32 l=126n
Npc4 m gpm c4 vdd pmos_lvt nfin=64 l=84n
Npd4 vss gpd c4 vdd pmos_lvt nfin=64 l=84n
Nn4 e4 a3 vss vss nmos_lvt nfin=48 l=42n
Nnc4 m gnm e4 vss nmos_lvt nfin=48 l=84n
Nnd4 vdd gnx e4 vss nmos_lvt nfin=48 l=84n
* Steering gates: gpm = vcp while g, else vdd; gpd the complement; gnm = vcn while g, else
* vss; gnx the complement. Each pulls to its rail with one device and to vcp / vcn with a
* transmission gate (4 + 4 fins; a lone 2-fin PMOS from vcn, ~0.3 V of gate drive, turned the
* N side on ~30 ps after the P side: a -30 uA glitch at each edge and a +66 mV null). The
* pulse's edges reach the N side from gb and the P side from g, one gate later: at the
* falling edge the N side turned off first and ~0.56 fC a pulse more was sourced (null +12 mV
* at tt). An 8-fin pull-up on gpm and a 1-fin 42 nm pull-down on gnm even the two sides out:
* the edges' net charge -0.06 fC, null +1.6 mV at tt, vtune 0.30 V.
* The dump side reaches vcp / vcn through a switch on pump_en and is pulled to its rail
* otherwise (Ngd4/Ngd5, Nhx4/Nhx5): with the dumps on in standby they pulled c4 and e4 away
* from m, and the off cascodes Npc4/Nnc4 leaked into m for the holder to absorb (ff_hot,
* benches/leakage.py: sscp's share up to +61 pA at 0.15 V; with the switch, as before).
Ngm1 gpm g vcp vss nmos_lvt nfin=4 l=21n
Ngm3 gpm gb vcp vdd pmos_lvt nfin=4 l=21n
Ngm2 gpm g vdd vdd pmos_lvt nfin=8 l=21n
Ngd1 gpd gb xdp vss nmos_lvt nfin=4 l=21n
Ngd3 gpd g xdp vdd pmos_lvt nfin=4 l=21n
Ngd2 gpd gb vdd vdd pmos_lvt nfin=4 l=21n
Ngd4 xdp pump_en vcp vss nmos_lvt nfin=4 l=21n
Ngd5 gpd pump_en vdd vdd pmos_lvt nfin=1 l=21n
Nhm1 gnm gb vss vss nmos_lvt nfin=1 l=42n
Nhm2 gnm gb vcn vdd pmos_lvt nfin=4 l=21n
Nhm3 gnm g vcn vss nmos_lvt nfin=4 l=21n
Nhx1 gnx g vss vss nmos_lvt nfin=4 l=21n
Nhx2 gnx g xdn vdd pmos_lvt nfin=4 l=21n
Nhx3 gnx gb xdn vss nmos_lvt nfin=4 l=21n
Nhx4 xdn pump_en vcn vss nmos_lvt nfin=4 l=21n
Nhx5 gnx peb vss vss nmos_lvt nfin=1 l=21n
* Standby (pump_en, fup and fdn low): the mirror gates are pulled off too, so that each
* output device and its cascode to m are two off devices in series (~10 nA less leakage into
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

* Logic. gb = NAND(pulse, pump_en), g = INV(gb): 4-fin gates drive the steering gates'
* drivers; both pulse edges pass the same two gates, so the width holds.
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
* peb = INV(pump_en) for the dump gates' standby pull-down.
Nl17 peb pump_en vss vss nmos_lvt nfin=1 l=21n
Nl18 peb pump_en vdd vdd pmos_lvt nfin=1 l=21n

* Wire load of every net the block drives.
Cw_vbn vbn 0 {0.15f*wirex}
Cw_d1 d1 0 {0.15f*wirex}
Cw_d2 d2 0 {0.15f*wirex}
Cw_s1 s1 0 {0.15f*wirex}
Cw_s2 s2 0 {0.15f*wirex}
Cw_g1 g1 0 {0.15f*wirex}
Cw_g2 g2 0 {0.15f*wirex}
Cw_a3 a3 0 {0.15f*wirex}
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
Cw_c3 c3 0 {0.15f*wirex}
Cw_c4 c4 0 {0.15f*wirex}
Cw_e3 e3 0 {0.15f*wirex}
Cw_e4 e4 0 {0.15f*wirex}
Cw_vcn vcn 0 {0.15f*wirex}
Cw_vcp vcp 0 {0.15f*wirex}
Cw_gpm gpm 0 {0.15f*wirex}
Cw_gpd gpd 0 {0.15f*wirex}
Cw_gnm gnm 0 {0.15f*wirex}
Cw_gnx gnx 0 {0.15f*wirex}
Cw_xdp xdp 0 {0.15f*wirex}
Cw_xdn xdn 0 {0.15f*wirex}
Cw_peb peb 0 {0.15f*wirex}
.ends sscp
