* sscp: pulsed transconductance pump and helper pump on vtune.
*   Main pump: while pulse and pump_en are high it sinks gm*(vsp - vsn) from vtune (a
*   positive sample lowers vtune). gm falls with the degeneration Rdeg between the pair's
*   sources, which the 3-bit pump-gain code pg2..pg0 sets (review R12): each step of the code
*   raises gm by 1.23 to 1.29 at tt (1.13 to 1.32 over the corners; DC, vtune 0.30 V: 76 /
*   126 / 204 / 396 uS at codes 0 / 2 / 4 / 7 at tt, 43 ... 140 uS at ss_hot, 72 ... 474 uS
*   at ff_cold; the logic calibrates the code after band search, docs/notes/
*   sscp-pump-gain-code.md). Code 2 holds the gm of the fixed 8 kohm before the code (126
*   against 130 uS at tt); the charge and null figures below without a code were taken there.
*   The output copies P4 and N4 conduct all the time and their cascodes
*   steer the current to m during the pulse and to a rail otherwise (review R12), so every
*   node of the copies stays at its operating point and the current is at gm*v within ~40 ps
*   of the pulse's edge: ~35 fC/V in a 304 ps pulse at tt (fixed 8 kohm; 19.9 / 33.1 / 53.5 /
*   103.6 fC/V at codes 0 / 2 / 4 / 7, vtune 0.30 V), against 27 fC/V when the copies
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
*   0.15 / 0.30 / 0.45 V with the fixed 8 kohm (docs/notes/sscp-charge-per-volt.md). The code
*   leaves the output's offset charge as it is (-0.70 / -0.03 / +0.51 fC a pulse at tt), so the
*   input-referred null scales as 1/gm: +40 / +1.7 / -26 mV at code 0, +8 / +0.3 / -5 mV at 7.
*
* Inputs vsp/vsn at ~0.64 V common mode (sspd lifts the held samples by ~0.3 V from pmux's
* mid-rail). The core follows vsp/vsn while sspd tracks; sspd's pulse starts ~300 ps after the
* hold, when the core has settled on the held value.
* pg2 pg1 pg0: the pump-gain code, MSB first, rail-level static inputs from the logic (changed
* only while the pump is calibrated, never per pulse); a higher code means more gm.
* Ports: vdd vss vsp vsn pulse pump_en fup fdn pg2 pg1 pg0 vtune
.subckt sscp vdd vss vsp vsn pulse pump_en fup fdn pg2 pg1 pg0 vtune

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
* (~33 uA: above the ~25 uA that the fixed 8 kohm carried at 0.2 V in; half the first cut's
* 66 uA, since the zero-input current of the copies, and with it any residual null, scales
* with it). At the high codes the tails set the range: at code 7 the output is 10 % short of
* gm*v at ~+-85 mV in (tt; +-170 mV at ss_hot, which takes the high codes).
* With the fixed Rdeg = 8 kohm of the cut before the code (gm 130 uS DC at tt, as code 2):
* ~35 fC/V in sspd's ~304 ps pulse at tt, times the RC-edge slope of the held sample, 1.66
* uA/rad by the model bench's detector deck at tt (0.86 at ss_hot, 1.27 at ff_hot;
* docs/notes/detector-loop-gain.md, sscp-charge-per-volt.md). 32 fins.
Nm1 d1 vsp s1 vss nmos_lvt nfin=32 l=21n
Nm2 d2 vsn s2 vss nmos_lvt nfin=32 l=21n
* Pump-gain code (review R12; docs/notes/sscp-pump-gain-code.md). Rdeg is a 16 kohm base with
* seven branches across it, branch j switched in when the code is above j (thermometer): Rdeg
* ~16.0 / 11.6 / 8.4 / 5.9 / 4.1 / 2.8 / 1.75 / 0.97 kohm at codes 0..7, so that with the
* pair's own share each step is one ratio of gm (~1.3 at tt). A linear binary series chain,
* R0 + (7 - code)*dR, was the first plan: the pair's share is only ~3 (tt) to ~5 kohm (ss_hot),
* so its steps at the top run to 1.6 to 2.4x. Codes 0 and 7 span what the loop needs: ss_hot
* (loop gain 3.45 MHz at the fixed 8 kohm) reaches 2.1x its gm at code 7, ff_cold (12.6 MHz)
* 0.57x at code 0. Each branch is two halves around a transmission gate. The TG sits at the
* pair's sources' ~0.37 V: an NMOS alone there has ~0.33 V of gate drive, 17 kohm a fin at tt
* (29 at ss_hot) and 54 at 0.45 V; the TG is 8.6 kohm a fin pair at tt (13 at ss_hot), 7.6 to
* 10.1 over 0.30 to 0.45 V. Each TG is ~10 % of its branch at tt (~15 % at ss_hot, ~6 % at ff_cold),
* the halves the other 90 %; the TG sits at the branch's mid-point, so s1 and s2 see equal
* loads, and an off TG has ~0 V across it at zero input: it does not move the null.
Rdeg s1 s2 {16k*rscale}
Rba0 s1 ba0 {18.9k*rscale}
Rbb0 bb0 s2 {18.9k*rscale}
* Branch 0 (42 kohm with its TG): code 0 -> 1. 2-fin TG, ~4.3 kohm at tt.
Ntn0 ba0 t0 bb0 vss nmos_lvt nfin=2 l=21n
Ntp0 ba0 t0b bb0 vdd pmos_lvt nfin=2 l=21n
* Branch 1 (30 kohm): code 1 -> 2. 3-fin TG, ~2.9 kohm.
Rba1 s1 ba1 {13.5k*rscale}
Rbb1 bb1 s2 {13.5k*rscale}
Ntn1 ba1 t1 bb1 vss nmos_lvt nfin=3 l=21n
Ntp1 ba1 t1b bb1 vdd pmos_lvt nfin=3 l=21n
* Branch 2 (20.6 kohm): code 2 -> 3. 4-fin TG, ~2.1 kohm.
Rba2 s1 ba2 {9.27k*rscale}
Rbb2 bb2 s2 {9.27k*rscale}
Ntn2 ba2 t2 bb2 vss nmos_lvt nfin=4 l=21n
Ntp2 ba2 t2b bb2 vdd pmos_lvt nfin=4 l=21n
* Branch 3 (13.7 kohm): code 3 -> 4, on with pg2 itself. 6-fin TG, ~1.4 kohm.
Rba3 s1 ba3 {6.165k*rscale}
Rbb3 bb3 s2 {6.165k*rscale}
Ntn3 ba3 pg2 bb3 vss nmos_lvt nfin=6 l=21n
Ntp3 ba3 pg2b bb3 vdd pmos_lvt nfin=6 l=21n
* Branch 4 (8.5 kohm): code 4 -> 5. 10-fin TG, ~0.86 kohm.
Rba4 s1 ba4 {3.825k*rscale}
Rbb4 bb4 s2 {3.825k*rscale}
Ntn4 ba4 t4 bb4 vss nmos_lvt nfin=10 l=21n
Ntp4 ba4 t4b bb4 vdd pmos_lvt nfin=10 l=21n
* Branch 5 (4.7 kohm): code 5 -> 6. 18-fin TG, ~0.48 kohm.
Rba5 s1 ba5 {2.115k*rscale}
Rbb5 bb5 s2 {2.115k*rscale}
Ntn5 ba5 t5 bb5 vss nmos_lvt nfin=18 l=21n
Ntp5 ba5 t5b bb5 vdd pmos_lvt nfin=18 l=21n
* Branch 6 (2.2 kohm): code 6 -> 7. 40-fin TG, ~0.22 kohm.
Rba6 s1 ba6 {0.99k*rscale}
Rbb6 bb6 s2 {0.99k*rscale}
Ntn6 ba6 t6 bb6 vss nmos_lvt nfin=40 l=21n
Ntp6 ba6 t6b bb6 vdd pmos_lvt nfin=40 l=21n
* Thermometer decoder, static, minimum size (the TGs' gates move only when the code does):
* tjb = NOT(code > j), muxes on pg2 of the in-block complements pg1b, pg0b, ob = NOR(pg1, pg0)
* and ab = NAND(pg1, pg0); each mux is a 1-fin TG from its data and one device to the rail, so
* every node is driven at every code. (NOR/NAND/AOI stacks, the first cut, left nodes between
* two off devices at some codes: ngspice found no operating point at ff_cold, code 6, until
* they were shunted; docs/notes/sscp-pump-gain-code.md.) t3 is pg2 and t3b is pg2b.
Nd2n pg2b pg2 vss vss nmos_lvt nfin=1 l=21n
Nd2p pg2b pg2 vdd vdd pmos_lvt nfin=1 l=21n
Nd1n pg1b pg1 vss vss nmos_lvt nfin=1 l=21n
Nd1p pg1b pg1 vdd vdd pmos_lvt nfin=1 l=21n
Nd0n pg0b pg0 vss vss nmos_lvt nfin=1 l=21n
Nd0p pg0b pg0 vdd vdd pmos_lvt nfin=1 l=21n
* ob = pg1 ? 0 : pg0b; ab = pg1 ? pg0b : 1.
Nob1 ob pg1 vss vss nmos_lvt nfin=1 l=21n
Nob2 ob pg1b pg0b vss nmos_lvt nfin=1 l=21n
Nob3 ob pg1 pg0b vdd pmos_lvt nfin=1 l=21n
Nab1 ab pg1 vdd vdd pmos_lvt nfin=1 l=21n
Nab2 ab pg1 pg0b vss nmos_lvt nfin=1 l=21n
Nab3 ab pg1b pg0b vdd pmos_lvt nfin=1 l=21n
* t0b, t1b, t2b = pg2 ? 0 : ob, pg1b, ab.
Nm01 t0b pg2 vss vss nmos_lvt nfin=1 l=21n
Nm02 t0b pg2b ob vss nmos_lvt nfin=1 l=21n
Nm03 t0b pg2 ob vdd pmos_lvt nfin=1 l=21n
Nm11 t1b pg2 vss vss nmos_lvt nfin=1 l=21n
Nm12 t1b pg2b pg1b vss nmos_lvt nfin=1 l=21n
Nm13 t1b pg2 pg1b vdd pmos_lvt nfin=1 l=21n
Nm21 t2b pg2 vss vss nmos_lvt nfin=1 l=21n
Nm22 t2b pg2b ab vss nmos_lvt nfin=1 l=21n
Nm23 t2b pg2 ab vdd pmos_lvt nfin=1 l=21n
* t4b, t5b, t6b = pg2 ? ob, pg1b, ab : 1.
Nm41 t4b pg2 vdd vdd pmos_lvt nfin=1 l=21n
Nm42 t4b pg2 ob vss nmos_lvt nfin=1 l=21n
Nm43 t4b pg2b ob vdd pmos_lvt nfin=1 l=21n
Nm51 t5b pg2 vdd vdd pmos_lvt nfin=1 l=21n
Nm52 t5b pg2 pg1b vss nmos_lvt nfin=1 l=21n
Nm53 t5b pg2b pg1b vdd pmos_lvt nfin=1 l=21n
Nm61 t6b pg2 vdd vdd pmos_lvt nfin=1 l=21n
Nm62 t6b pg2 ab vss nmos_lvt nfin=1 l=21n
Nm63 t6b pg2b ab vdd pmos_lvt nfin=1 l=21n
* tj = INV(tjb), to the TGs' NMOS gates.
Ni0n t0 t0b vss vss nmos_lvt nfin=1 l=21n
Ni0p t0 t0b vdd vdd pmos_lvt nfin=1 l=21n
Ni1n t1 t1b vss vss nmos_lvt nfin=1 l=21n
Ni1p t1 t1b vdd vdd pmos_lvt nfin=1 l=21n
Ni2n t2 t2b vss vss nmos_lvt nfin=1 l=21n
Ni2p t2 t2b vdd vdd pmos_lvt nfin=1 l=21n
Ni4n t4 t4b vss vss nmos_lvt nfin=1 l=21n
Ni4p t4 t4b vdd vdd pmos_lvt nfin=1 l=21n
Ni5n t5 t5b vss vss nmos_lvt nfin=1 l=21n
Ni5p t5 t5b vdd vdd pmos_lvt nfin=1 l=21n
Ni6n t6 t6b vss vss nmos_lvt nfin=1 l=21n
Ni6p t6 t6b vdd vdd pmos_lvt nfin=1 l=21n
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
Cw_pg2b pg2b 0 {0.15f*wirex}
Cw_pg1b pg1b 0 {0.15f*wirex}
Cw_pg0b pg0b 0 {0.15f*wirex}
Cw_ob ob 0 {0.15f*wirex}
Cw_ab ab 0 {0.15f*wirex}
Cw_t0b t0b 0 {0.15f*wirex}
Cw_t1b t1b 0 {0.15f*wirex}
Cw_t2b t2b 0 {0.15f*wirex}
Cw_t4b t4b 0 {0.15f*wirex}
Cw_t5b t5b 0 {0.15f*wirex}
Cw_t6b t6b 0 {0.15f*wirex}
Cw_t0 t0 0 {0.15f*wirex}
Cw_t1 t1 0 {0.15f*wirex}
Cw_t2 t2 0 {0.15f*wirex}
Cw_t4 t4 0 {0.15f*wirex}
Cw_t5 t5 0 {0.15f*wirex}
Cw_t6 t6 0 {0.15f*wirex}
Cw_ba0 ba0 0 {0.15f*wirex}
Cw_ba1 ba1 0 {0.15f*wirex}
Cw_ba2 ba2 0 {0.15f*wirex}
Cw_ba3 ba3 0 {0.15f*wirex}
Cw_ba4 ba4 0 {0.15f*wirex}
Cw_ba5 ba5 0 {0.15f*wirex}
Cw_ba6 ba6 0 {0.15f*wirex}
Cw_bb0 bb0 0 {0.15f*wirex}
Cw_bb1 bb1 0 {0.15f*wirex}
Cw_bb2 bb2 0 {0.15f*wirex}
Cw_bb3 bb3 0 {0.15f*wirex}
Cw_bb4 bb4 0 {0.15f*wirex}
Cw_bb5 bb5 0 {0.15f*wirex}
Cw_bb6 bb6 0 {0.15f*wirex}
.ends sscp
