* sspd: sub-sampling detector front end. Tracks the selected ring phase mp/mn while refd is low
* and holds it on vsp/vsn from refd's rising edge (the sampling instant) until refd falls.
*   - Sampler: one transmission gate a side straight on mp/mn. pmux drives mp/mn through its
*     own output inverters, so the charge the sampler takes at the start of each track phase
*     lands on pmux's drivers, not on the ring (see docs/notes/sspd-front-end.md).
*   - Hold capacitor per side: 44 fF to ground plus 34 fF to the node bot (78 fF: kT/C
*     0.29 mV rms a side at 125 C with cscale 0.85, the ff_hot corner; the first cut's 50 fF
*     gave 0.36 mV there). It is also the C of pmux's output RC (1.5 kohm), which sets the
*     detector's slope (docs/notes/detector-loop-gain.md). bot is at ground while tracking and
*     rises to vdd just after the hold: the held common mode moves up by
*     vdd*34/(78 + ~2 fF parasitics) ~ +0.30 V, from pmux's mid-rail (~vdd/2) to ~0.64 V,
*     where the pump's NMOS pair and the StrongARM's NMOS inputs work (a common-mode step; the
*     difference vsp - vsn is untouched). A held sample stays within ~vdd/2 +- 0.15 V before
*     the lift (the RC edge does not reach the rails), so it stays below ~0.8 V after it. bot
*     falls before the switches close again, so the hold node returns to the mux's level first.
*   - cclk (comparator clock) and pulse (pump pulse) come from ideal RC delays of the hold
*     edge hr (review R3), each squared by a 1-fin inverter at its mid-point:
*       cclk  rises at hr through 4.5 kohm into 5 fF, ~60 ps after refd (~45 ps after the
*             hold, once bot has settled);
*       pulse rises at hr through 70 kohm into 5 fF (~320 ps after refd: the pump's core,
*             which follows the tracking waveform, has settled on the held value by then)
*             and falls at hr through 190 kohm into 5 fF, ~370 ps later (ends ~0.7 ns after
*             refd at tt, ~0.9 ns at ss_cold: before refd falls at +2 ns).
*     Both pulse taps use the same squaring inverter, so its delay cancels in the width to
*     first order; the width is ~0.6 x 120 kohm x 5 fF scaled by rscale*cscale and by the
*     inverter's trip point as a fraction of vdd. pmux's output edge has the slope
*     vdd/(R*C) of its own ideal RC, so the pump's charge per radian, slope x width x gm,
*     carries R*C once up and once down: the product does not move with rscale*cscale
*     (review R12; the first cut's slew-limited mux edge left the width's 0.72..1.32 in).
* Load on refd: the gates of the NOR below (8 + 12 fins) and of the bot NAND (16 + 8 fins).
* Ports: vdd vss mp mn refd vsp vsn pulse cclk
.subckt sspd vdd vss mp mn refd vsp vsn pulse cclk

* Track-and-hold switches: 24+24 fins, ~0.3 kohm at mid-swing, ~23 ps with the 78 fF: about
* a seventh of the 1.5 kohm x 80 fF of pmux's output RC that sets the slope, so their spread
* over corners moves the detector's gain by a few % only. holdb high and hold low track.
Nswnp mp holdb vsp vss nmos_lvt nfin=24 l=21n
Nswpp mp hold vsp vdd pmos_lvt nfin=24 l=21n
Nswnn mn holdb vsn vss nmos_lvt nfin=24 l=21n
Nswpn mn hold vsn vdd pmos_lvt nfin=24 l=21n

* Hold capacitors: fixed part and shift part (bottom plate on bot).
Cfp vsp vss {44f*cscale}
Cfn vsn vss {44f*cscale}
Csp vsp bot {34f*cscale}
Csn vsn bot {34f*cscale}

* holdb = NOR(refd, bot): falls on refd's rising edge (the sampling instant, through the
* parallel 8-fin NMOS into the 48 NMOS switch fins and the next two inverters), rises only when
* refd and bot are both low (switches close after bot has fallen). 12-fin series PMOS: the
* track edge is not timing-critical.
Nnr1 holdb refd vss vss nmos_lvt nfin=8 l=21n
Nnr2 holdb bot vss vss nmos_lvt nfin=8 l=21n
Npr1 xh refd vdd vdd pmos_lvt nfin=12 l=21n
Npr2 holdb bot xh vdd pmos_lvt nfin=12 l=21n
* hold = INV(holdb): drives the PMOS switch gates (48 fins), 12 fins for a ~10 ps edge.
Nih1 hold holdb vss vss nmos_lvt nfin=12 l=21n
Nih2 hold holdb vdd vdd pmos_lvt nfin=12 l=21n
* hr = INV(holdb): a separate 8-fin driver for the RC taps and the bot gate, so that their
* loads do not slow the switch edge.
Nir1 hr holdb vss vss nmos_lvt nfin=8 l=21n
Nir2 hr holdb vdd vdd pmos_lvt nfin=8 l=21n

* bot = AND(refd, hr): rises two gates after the hold, falls one gate after refd falls.
* botb = NAND(refd, hr) sized to drive the 32-fin inverter; bot drives 2 x 22 fF in series
* with the 28 fF halves (~25 fF) in ~15 ps, settled before cclk.
Nna1 botb refd xb vss nmos_lvt nfin=16 l=21n
Nna2 xb hr vss vss nmos_lvt nfin=16 l=21n
Npa1 botb refd vdd vdd pmos_lvt nfin=8 l=21n
Npa2 botb hr vdd vdd pmos_lvt nfin=8 l=21n
Nib1 bot botb vss vss nmos_lvt nfin=32 l=21n
Nib2 bot botb vdd vdd pmos_lvt nfin=32 l=21n

* Timing taps: ideal RC from hr (review R3). 5 fF is large against the ~0.3 fF of the
* 1-fin inverter and the wire, so the delays scale with R*C.
Rtb hr nb {4.5k*rscale}
Ctb nb vss {5f*cscale}
Rtd hr nd {70k*rscale}
Ctd nd vss {5f*cscale}
Rtc hr nc {190k*rscale}
Ctc nc vss {5f*cscale}
* ab falls when nb crosses; cclk = INV(ab) (2 fins for the comparator's 4-fin tail and 8
* reset fins).
Nic1 ab nb vss vss nmos_lvt nfin=1 l=21n
Nic2 ab nb vdd vdd pmos_lvt nfin=1 l=21n
Nid1 cclk ab vss vss nmos_lvt nfin=2 l=21n
Nid2 cclk ab vdd vdd pmos_lvt nfin=2 l=21n
* db falls when nd crosses (pulse start); c rises when nc crosses (pulse end): the same
* 1-fin squaring inverters on both pulse taps.
Nig1 db nd vss vss nmos_lvt nfin=1 l=21n
Nig2 db nd vdd vdd pmos_lvt nfin=1 l=21n
Nie1 cb nc vss vss nmos_lvt nfin=1 l=21n
Nie2 cb nc vdd vdd pmos_lvt nfin=1 l=21n
Nif1 c cb vss vss nmos_lvt nfin=1 l=21n
Nif2 c cb vdd vdd pmos_lvt nfin=1 l=21n
* pulse = NOR(db, c): high from the nd crossing to the nc crossing. 4-fin series PMOS for a
* rising edge like the falling one; it drives the pump's 2-input NAND.
Nno1 pulse db vss vss nmos_lvt nfin=2 l=21n
Nno2 pulse c vss vss nmos_lvt nfin=2 l=21n
Npo1 xo db vdd vdd pmos_lvt nfin=4 l=21n
Npo2 pulse c xo vdd pmos_lvt nfin=4 l=21n

* Wire load of every net the block drives.
Cw_vsp vsp 0 {0.15f*wirex}
Cw_vsn vsn 0 {0.15f*wirex}
Cw_bot bot 0 {0.15f*wirex}
Cw_holdb holdb 0 {0.15f*wirex}
Cw_hold hold 0 {0.15f*wirex}
Cw_hr hr 0 {0.15f*wirex}
Cw_xh xh 0 {0.15f*wirex}
Cw_botb botb 0 {0.15f*wirex}
Cw_xb xb 0 {0.15f*wirex}
Cw_nb nb 0 {0.15f*wirex}
Cw_nc nc 0 {0.15f*wirex}
Cw_nd nd 0 {0.15f*wirex}
Cw_db db 0 {0.15f*wirex}
Cw_ab ab 0 {0.15f*wirex}
Cw_cclk cclk 0 {0.15f*wirex}
Cw_cb cb 0 {0.15f*wirex}
Cw_c c 0 {0.15f*wirex}
Cw_xo xo 0 {0.15f*wirex}
Cw_pulse pulse 0 {0.15f*wirex}
.ends sspd
