* ring: four-stage pseudo-differential current-fed ring oscillator of the sampling PLL
* (globalsampleclock). Eight phases, ph_j lags ph0 by j*T/8, ph_(j+4) is the complement of ph_j.
*
* Ports: vreg vss vtune band4 band3 band2 band1 band0 ring_en refo ph0 .. ph7
*   vreg     regulated supply, about 0.54 V (from vreg.sp)
*   vtune    fine control, 0.15 .. 0.45 V, mid 0.30 V; drives one gate only (Nt)
*   band4..0 capacitor bands, rail levels, MSB first; higher code = fewer caps = higher frequency
*   ring_en  rail level; low: the sink is off, ph0 is pulled low, the ring stands still and
*            its standby dummy (a replica of the sink, review R14) draws the sink's current
*   refo     the reference clock (250 MHz, from refbuf): clocks the switched-capacitor bias
*
* How it works. The eight inverters (ph_m is the inverse of ph_(m+3)) run between vreg and the
* common node vsr. vsr is fed by a current sink (Nsk, cascoded by Ncas), so the ring draws a set
* current and its swing vreg - vsr settles wherever the ring carries that current: the
* frequency is set by the current and the node capacitance, not by vreg (df/dvreg 0.9 GHz/V at
* tt, against 1.5 GHz/V allowed, review R6). The current comes from a switched-capacitor
* reference clocked by refo (review R20, docs/notes/ring-sc-reference.md): I = Csc * vh * fref,
* vh = 0.3 vreg, ~70 uA, copied 40x by Nc6/Nd/Nsk. Csc is an ideal capacitor like the bands and
* Cf, so the current follows cscale as the node capacitance does, and neither the resistors'
* spread nor temperature: the Vgs/R reference it replaces moved the bands with both, and at
* the specification's corners of 2026-12-21 no band plan covered 2.4 to 3.6 GHz.
* vtune adds a current through its own diode and sink (Nt, Rt, Ntp/Nto into Ndt, copied 20x by
* Ntk beside Nsk): ~610 MHz/V at 3.05 GHz, tt; 400 .. 870 MHz/V over the corners (Vgs/Rt).
* Nd and Nsk run at the same low density (~0.35 uA/fin, deep subthreshold).
*
* Bias noise (docs/notes/model-ring-bias-noise.md). The sink's gate is low-passed: Rgf and Cgf
* between the diode Nd (g) and the gates of Nsk and Ndk (gf), 16 kHz at tt. Unfiltered, the
* reference's and its mirror's current noise (then Nr1..Nr5, Rr, Nc6, Nd) reached vsr times 40: 7e-20
* A^2/Hz, flat 1 .. 100 MHz, the ring's largest phase-noise term. The sink's gm (~64 mS, deep
* subthreshold) also multiplies Rgf's own noise: above the corner it is gm^2*4kT/(Rgf*(w*Cgf)^2),
* falling with Rgf and with Cgf squared; Rgf is kept small because the gates of Nsk and Ndk leak
* (~0.1 nA at tt, ~0.2 nA hot): 100 k drops ~5 .. 20 uV (<= 0.06 % of the sink current).
* Below the corner Rgf's noise is large but lies far inside the loop's bandwidth. vtune does not
* pass the filter (a pole at 16 kHz in the tuning path would break the loop): its current has
* its own diode Ndt and sink Ntk, at the density of Nd and Nsk. Copied 20x, not 40x, from twice
* the current (the V-to-I stage doubled): gt, loaded by Ntk and Ndkt and driven by the tuning
* current alone, settles twice as fast (with a 40x copy the vco bench's 0.25 V point, 1 ns after
* a step from 0.15 V, read 2.9 MHz low), and the tuning path's noise halves. Nbyp
* shorts Rgf while ring_en is low, so the filter charges with the reference at power-on (the ring
* waits VREG_WAIT = 512 periods, 2.05 us, held) and sits at the reference's level through
* standby: the wake starts on a charged filter. Nbyp has its own inverter (enf) so that enb keeps
* its speed.
*
* Start-up (docs/notes/ring-poweron-start.md). The reference has a stable zero-current state
* (o low, Nr3 off, c at vreg: master, tail and copies off). Nks copies the master into Rks:
* while the master is off, ks sits at ground and Nku lifts o into Nr3's range; once the master
* carries ~40 % of its current, ks rises to within ~60 mV of vreg and Nku is off. From a supply
* ramp with no initial condition the sink's gate gf is within 0.5 mV of its steady value 0.83
* (ff_cold) to 1.73 us (ss_hot) after vreg_en, inside the sequencer's reset VREG_WAIT (2.05 us);
* the ring's first search window is then 0.013 to 0.25 % under its steady frequency (poweron
* bench, 2026-12-23). The same path restarts the reference if it ever falls to that state (a
* lost refo lets a rise and o fall; not simulated).
*
* Loads: every phase carries the same devices and capacitors; the mux, prescaler, output
* buffer and dummy loads hang outside. Only ph0 carries the hold device Nfrc (8 fins, a few
* tenths of a fF against ~200 .. 350 fF on the node). Held, ph0 is low so that the prescaler's
* clock sits at a rail: held high (at vreg, under the prescaler's vdd) it left the prescaler's
* input half on and the bench decks without an operating point at ff_cold and ss_cold (review
* R16, docs/notes/ring-held-operating-point.md).
*
* Standby dummy (review R14): Ndk and Ndkt copy the sink on the sink's own gates gf and gt,
* behind a replica of its cascode (Ndc on vcd, biased like vcas), on while ring_en is low; the
* regulator then sees the same current held and running within -3 .. +2 % at every corner
* (ideal vreg, band 20, vtune 0.30 V; a 212 ohm resistor in vreg.sp missed by -7 .. +23 %), and
* gf and gt, shared by both, carry the same bias either way. At the wake sd rises from 0 as dd
* falls to 0: Ndk's overlap charge on gf cancels most of Nsk's.
*
* The reference keeps running held, so the ring restarts at once (start delay and scatter:
* benches/wake.py). 112 transistors.

.subckt ring vreg vss vtune band4 band3 band2 band1 band0 ring_en refo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* ---- ring core: eight inverters, ph_m = not ph_(m+3), between vreg and vsr ----
* l = 2x min for flicker; NMOS 450 fins and PMOS 1350 fins (PMOS ~3x weaker per fin here)
* give ~4 GHz on the devices' own capacitance at 2.6 mA with vsr ~0.19 V left for the sink:
* wide devices keep the swing small, which leaves the sink and its cascode their headroom.
Nmn0 ph0 ph3 vsr vss nmos_lvt nfin=450 l=42n   $ pull-down, starved by the sink through vsr
Nmp0 ph0 ph3 vreg vreg pmos_lvt nfin=1350 l=42n $ pull-up, 3x NMOS fins for equal edges
Nmn1 ph1 ph4 vsr vss nmos_lvt nfin=450 l=42n   $ pull-down, starved by the sink through vsr
Nmp1 ph1 ph4 vreg vreg pmos_lvt nfin=1350 l=42n $ pull-up, 3x NMOS fins for equal edges
Nmn2 ph2 ph5 vsr vss nmos_lvt nfin=450 l=42n   $ pull-down, starved by the sink through vsr
Nmp2 ph2 ph5 vreg vreg pmos_lvt nfin=1350 l=42n $ pull-up, 3x NMOS fins for equal edges
Nmn3 ph3 ph6 vsr vss nmos_lvt nfin=450 l=42n   $ pull-down, starved by the sink through vsr
Nmp3 ph3 ph6 vreg vreg pmos_lvt nfin=1350 l=42n $ pull-up, 3x NMOS fins for equal edges
Nmn4 ph4 ph7 vsr vss nmos_lvt nfin=450 l=42n   $ pull-down, starved by the sink through vsr
Nmp4 ph4 ph7 vreg vreg pmos_lvt nfin=1350 l=42n $ pull-up, 3x NMOS fins for equal edges
Nmn5 ph5 ph0 vsr vss nmos_lvt nfin=450 l=42n   $ pull-down, starved by the sink through vsr
Nmp5 ph5 ph0 vreg vreg pmos_lvt nfin=1350 l=42n $ pull-up, 3x NMOS fins for equal edges
Nmn6 ph6 ph1 vsr vss nmos_lvt nfin=450 l=42n   $ pull-down, starved by the sink through vsr
Nmp6 ph6 ph1 vreg vreg pmos_lvt nfin=1350 l=42n $ pull-up, 3x NMOS fins for equal edges
Nmn7 ph7 ph2 vsr vss nmos_lvt nfin=450 l=42n   $ pull-down, starved by the sink through vsr
Nmp7 ph7 ph2 vreg vreg pmos_lvt nfin=1350 l=42n $ pull-up, 3x NMOS fins for equal edges
* cross-coupled PMOS between complements: hold ph_j and ph_(j+4) in anti-phase. PMOS, not
* NMOS: the NMOS side shares the sink current and could not break a common-mode latch
* (the 8-inverter loop is even); 1/3 of the main PMOS keeps the edges current-limited.
Nmx0 ph0 ph4 vreg vreg pmos_lvt nfin=450 l=42n  $ cross-coupling, ph0 against ph4
Nmx1 ph1 ph5 vreg vreg pmos_lvt nfin=450 l=42n  $ cross-coupling, ph1 against ph5
Nmx2 ph2 ph6 vreg vreg pmos_lvt nfin=450 l=42n  $ cross-coupling, ph2 against ph6
Nmx3 ph3 ph7 vreg vreg pmos_lvt nfin=450 l=42n  $ cross-coupling, ph3 against ph7
Nmx4 ph4 ph0 vreg vreg pmos_lvt nfin=450 l=42n  $ cross-coupling, ph4 against ph0
Nmx5 ph5 ph1 vreg vreg pmos_lvt nfin=450 l=42n  $ cross-coupling, ph5 against ph1
Nmx6 ph6 ph2 vreg vreg pmos_lvt nfin=450 l=42n  $ cross-coupling, ph6 against ph2
Nmx7 ph7 ph3 vreg vreg pmos_lvt nfin=450 l=42n  $ cross-coupling, ph7 against ph3
* fixed load, ideal: part of the node capacitance that scales with the capacitor spread like
* the bands, so the band step changes less over corners (overlap at ss) and fast corners
* keep their top frequency.
Cf0 ph0 vreg {30f*cscale}
Cf1 ph1 vreg {30f*cscale}
Cf2 ph2 vreg {30f*cscale}
Cf3 ph3 vreg {30f*cscale}
Cf4 ph4 vreg {30f*cscale}
Cf5 ph5 vreg {30f*cscale}
Cf6 ph6 vreg {30f*cscale}
Cf7 ph7 vreg {30f*cscale}

* ---- capacitor bands: 5-bit binary, per phase; PMOS switch to vreg, on when the bit is low ----
* bit b: 5.75 fF * 2^b (ideal) in series with a PMOS of ~14 * 2^b fins (Ron*C ~ 7 ps, the same for
* every bit, so the steps stay binary at 4 GHz). A bit at vdd turns its switch hard off
* (gate above vreg); the floating plate is held at vreg in DC by a 1 Gohm bleed (us).
Cb0_0 ph0 x0_0 {5.75f*cscale}
Nsw0_0 x0_0 band0 vreg vreg pmos_lvt nfin=14 l=21n $ switch for 5.75 fF
Rbl0_0 x0_0 vreg {1g*rscale}
Cb0_1 ph0 x0_1 {11.5f*cscale}
Nsw0_1 x0_1 band1 vreg vreg pmos_lvt nfin=28 l=21n $ switch for 11.5 fF
Rbl0_1 x0_1 vreg {1g*rscale}
Cb0_2 ph0 x0_2 {23f*cscale}
Nsw0_2 x0_2 band2 vreg vreg pmos_lvt nfin=55 l=21n $ switch for 23 fF
Rbl0_2 x0_2 vreg {1g*rscale}
Cb0_3 ph0 x0_3 {46f*cscale}
Nsw0_3 x0_3 band3 vreg vreg pmos_lvt nfin=110 l=21n $ switch for 46 fF
Rbl0_3 x0_3 vreg {1g*rscale}
Cb0_4 ph0 x0_4 {92f*cscale}
Nsw0_4 x0_4 band4 vreg vreg pmos_lvt nfin=221 l=21n $ switch for 92 fF
Rbl0_4 x0_4 vreg {1g*rscale}
Cb1_0 ph1 x1_0 {5.75f*cscale}
Nsw1_0 x1_0 band0 vreg vreg pmos_lvt nfin=14 l=21n $ switch for 5.75 fF
Rbl1_0 x1_0 vreg {1g*rscale}
Cb1_1 ph1 x1_1 {11.5f*cscale}
Nsw1_1 x1_1 band1 vreg vreg pmos_lvt nfin=28 l=21n $ switch for 11.5 fF
Rbl1_1 x1_1 vreg {1g*rscale}
Cb1_2 ph1 x1_2 {23f*cscale}
Nsw1_2 x1_2 band2 vreg vreg pmos_lvt nfin=55 l=21n $ switch for 23 fF
Rbl1_2 x1_2 vreg {1g*rscale}
Cb1_3 ph1 x1_3 {46f*cscale}
Nsw1_3 x1_3 band3 vreg vreg pmos_lvt nfin=110 l=21n $ switch for 46 fF
Rbl1_3 x1_3 vreg {1g*rscale}
Cb1_4 ph1 x1_4 {92f*cscale}
Nsw1_4 x1_4 band4 vreg vreg pmos_lvt nfin=221 l=21n $ switch for 92 fF
Rbl1_4 x1_4 vreg {1g*rscale}
Cb2_0 ph2 x2_0 {5.75f*cscale}
Nsw2_0 x2_0 band0 vreg vreg pmos_lvt nfin=14 l=21n $ switch for 5.75 fF
Rbl2_0 x2_0 vreg {1g*rscale}
Cb2_1 ph2 x2_1 {11.5f*cscale}
Nsw2_1 x2_1 band1 vreg vreg pmos_lvt nfin=28 l=21n $ switch for 11.5 fF
Rbl2_1 x2_1 vreg {1g*rscale}
Cb2_2 ph2 x2_2 {23f*cscale}
Nsw2_2 x2_2 band2 vreg vreg pmos_lvt nfin=55 l=21n $ switch for 23 fF
Rbl2_2 x2_2 vreg {1g*rscale}
Cb2_3 ph2 x2_3 {46f*cscale}
Nsw2_3 x2_3 band3 vreg vreg pmos_lvt nfin=110 l=21n $ switch for 46 fF
Rbl2_3 x2_3 vreg {1g*rscale}
Cb2_4 ph2 x2_4 {92f*cscale}
Nsw2_4 x2_4 band4 vreg vreg pmos_lvt nfin=221 l=21n $ switch for 92 fF
Rbl2_4 x2_4 vreg {1g*rscale}
Cb3_0 ph3 x3_0 {5.75f*cscale}
Nsw3_0 x3_0 band0 vreg vreg pmos_lvt nfin=14 l=21n $ switch for 5.75 fF
Rbl3_0 x3_0 vreg {1g*rscale}
Cb3_1 ph3 x3_1 {11.5f*cscale}
Nsw3_1 x3_1 band1 vreg vreg pmos_lvt nfin=28 l=21n $ switch for 11.5 fF
Rbl3_1 x3_1 vreg {1g*rscale}
Cb3_2 ph3 x3_2 {23f*cscale}
Nsw3_2 x3_2 band2 vreg vreg pmos_lvt nfin=55 l=21n $ switch for 23 fF
Rbl3_2 x3_2 vreg {1g*rscale}
Cb3_3 ph3 x3_3 {46f*cscale}
Nsw3_3 x3_3 band3 vreg vreg pmos_lvt nfin=110 l=21n $ switch for 46 fF
Rbl3_3 x3_3 vreg {1g*rscale}
Cb3_4 ph3 x3_4 {92f*cscale}
Nsw3_4 x3_4 band4 vreg vreg pmos_lvt nfin=221 l=21n $ switch for 92 fF
Rbl3_4 x3_4 vreg {1g*rscale}
Cb4_0 ph4 x4_0 {5.75f*cscale}
Nsw4_0 x4_0 band0 vreg vreg pmos_lvt nfin=14 l=21n $ switch for 5.75 fF
Rbl4_0 x4_0 vreg {1g*rscale}
Cb4_1 ph4 x4_1 {11.5f*cscale}
Nsw4_1 x4_1 band1 vreg vreg pmos_lvt nfin=28 l=21n $ switch for 11.5 fF
Rbl4_1 x4_1 vreg {1g*rscale}
Cb4_2 ph4 x4_2 {23f*cscale}
Nsw4_2 x4_2 band2 vreg vreg pmos_lvt nfin=55 l=21n $ switch for 23 fF
Rbl4_2 x4_2 vreg {1g*rscale}
Cb4_3 ph4 x4_3 {46f*cscale}
Nsw4_3 x4_3 band3 vreg vreg pmos_lvt nfin=110 l=21n $ switch for 46 fF
Rbl4_3 x4_3 vreg {1g*rscale}
Cb4_4 ph4 x4_4 {92f*cscale}
Nsw4_4 x4_4 band4 vreg vreg pmos_lvt nfin=221 l=21n $ switch for 92 fF
Rbl4_4 x4_4 vreg {1g*rscale}
Cb5_0 ph5 x5_0 {5.75f*cscale}
Nsw5_0 x5_0 band0 vreg vreg pmos_lvt nfin=14 l=21n $ switch for 5.75 fF
Rbl5_0 x5_0 vreg {1g*rscale}
Cb5_1 ph5 x5_1 {11.5f*cscale}
Nsw5_1 x5_1 band1 vreg vreg pmos_lvt nfin=28 l=21n $ switch for 11.5 fF
Rbl5_1 x5_1 vreg {1g*rscale}
Cb5_2 ph5 x5_2 {23f*cscale}
Nsw5_2 x5_2 band2 vreg vreg pmos_lvt nfin=55 l=21n $ switch for 23 fF
Rbl5_2 x5_2 vreg {1g*rscale}
Cb5_3 ph5 x5_3 {46f*cscale}
Nsw5_3 x5_3 band3 vreg vreg pmos_lvt nfin=110 l=21n $ switch for 46 fF
Rbl5_3 x5_3 vreg {1g*rscale}
Cb5_4 ph5 x5_4 {92f*cscale}
Nsw5_4 x5_4 band4 vreg vreg pmos_lvt nfin=221 l=21n $ switch for 92 fF
Rbl5_4 x5_4 vreg {1g*rscale}
Cb6_0 ph6 x6_0 {5.75f*cscale}
Nsw6_0 x6_0 band0 vreg vreg pmos_lvt nfin=14 l=21n $ switch for 5.75 fF
Rbl6_0 x6_0 vreg {1g*rscale}
Cb6_1 ph6 x6_1 {11.5f*cscale}
Nsw6_1 x6_1 band1 vreg vreg pmos_lvt nfin=28 l=21n $ switch for 11.5 fF
Rbl6_1 x6_1 vreg {1g*rscale}
Cb6_2 ph6 x6_2 {23f*cscale}
Nsw6_2 x6_2 band2 vreg vreg pmos_lvt nfin=55 l=21n $ switch for 23 fF
Rbl6_2 x6_2 vreg {1g*rscale}
Cb6_3 ph6 x6_3 {46f*cscale}
Nsw6_3 x6_3 band3 vreg vreg pmos_lvt nfin=110 l=21n $ switch for 46 fF
Rbl6_3 x6_3 vreg {1g*rscale}
Cb6_4 ph6 x6_4 {92f*cscale}
Nsw6_4 x6_4 band4 vreg vreg pmos_lvt nfin=221 l=21n $ switch for 92 fF
Rbl6_4 x6_4 vreg {1g*rscale}
Cb7_0 ph7 x7_0 {5.75f*cscale}
Nsw7_0 x7_0 band0 vreg vreg pmos_lvt nfin=14 l=21n $ switch for 5.75 fF
Rbl7_0 x7_0 vreg {1g*rscale}
Cb7_1 ph7 x7_1 {11.5f*cscale}
Nsw7_1 x7_1 band1 vreg vreg pmos_lvt nfin=28 l=21n $ switch for 11.5 fF
Rbl7_1 x7_1 vreg {1g*rscale}
Cb7_2 ph7 x7_2 {23f*cscale}
Nsw7_2 x7_2 band2 vreg vreg pmos_lvt nfin=55 l=21n $ switch for 23 fF
Rbl7_2 x7_2 vreg {1g*rscale}
Cb7_3 ph7 x7_3 {46f*cscale}
Nsw7_3 x7_3 band3 vreg vreg pmos_lvt nfin=110 l=21n $ switch for 46 fF
Rbl7_3 x7_3 vreg {1g*rscale}
Cb7_4 ph7 x7_4 {92f*cscale}
Nsw7_4 x7_4 band4 vreg vreg pmos_lvt nfin=221 l=21n $ switch for 92 fF
Rbl7_4 x7_4 vreg {1g*rscale}

* ---- current sink: sets the ring current; cascode is also the enable switch ----
Nsk sd gf vss vss nmos_lvt nfin=7452 l=42n $ 40x Nd: ~2.8 mA at ~0.38 uA/fin, deep subthreshold
Ncas vsr vcas sd vss nmos_lvt nfin=1740 l=21n $ cascode: sink gds/I 0.5/V -> ~0.1/V; off when vcas=0
Cs vsr vreg {1p*cscale}                      $ holds the ring's swing over a cycle; pole >1 GHz
* cascode bias: a copy of the reference current into a narrow diode, vcas ~0.40 V, sd ~0.12 V
Ncp vcas c vreg vreg pmos_lvt nfin=46 l=42n  $ copy of Nr4 (~70 uA)
Ncb vcas vcas vss vss nmos_lvt nfin=8 l=42n   $ narrow diode: Vgs(Ncb) - Vgs(Ncas) = sink Vds
Npd vcas enb vss vss nmos_lvt nfin=20 l=21n   $ ring_en low: vcas to 0, sink path cut

* ---- switched-capacitor reference (review R20): I = Csc * vh * fref, copied to Nd ----
* vh = vreg * Rd2/(Rd1 + Rd2), a ratio of ideal resistors (rscale drops out) of the regulator's
* flat output. The amplifier (Npa/Npb, mirror Nma/Nmb) sets c so that the master Nr5 feeds a
* exactly the charge that Csc takes from a each reference period: V(a) = vh on average, and
* I = Csc * vh * fref, free of the resistors' spread and of temperature, and proportional to
* cscale like the bands and Cf, so that f ~ I / C keeps neither. o is the loop's dominant node
* (Co); Ca holds a between the charge packets (Csc/Ca ~ 4.5 %, ~7 mV of ripple on a).
* For benches' operating points only: benches/spicelib.py averaged() puts the switched
* capacitor's averaged equivalent (1/(Csc*fref) from a to ground; 1 kohm from xs) in place of
* Ns1 and Ns2 in .op, .dc and .noise (the ring's bias has no DC path through Csc); a transient runs
* the switches from the averaged state moved to the switches' periodic one (sc_periodic_shift:
* ~0.36 % less current at tt, docs/notes/ring-sc-start.md).
Rd1 vreg vh {350k*rscale}                    $ divider: vh = 0.3 vreg ~0.16 V, 1.5 uA
Rd2 vh vss {150k*rscale}                     $ low vh: the PMOS pair's tail keeps ~0.15 V of Vds at ss
Cvh vh vss {2p*cscale}                       $ keeps the switches' kick off vh
Nr5 a c vreg vreg pmos_lvt nfin=46 l=42n      $ master: feeds a with the reference current (~70 uA)
Ca a vss {40p*cscale}                        $ holds a between packets: 1.8p/40p ~ 4.5 % dip
Ns1 a ck1 xs vss nmos_lvt nfin=120 l=21n     $ phase 1: Csc to a; 120 fins: Ron*Csc ~0.2 ns at Vgs ~0.37 V (7 tau in a half period)
Ns2 xs ck2 vss vss nmos_lvt nfin=60 l=21n    $ phase 2: Csc emptied to ground (Vgs = vreg)
Csc xs vss {1.8p*cscale}                     $ sets the current: 1.8 pF * 0.16 V * 250 MHz ~ 70 uA at tt
* non-overlapping phases from refo (gates on vreg; refo's 0.7 V high turns the PMOS fully off)
Nci0 rfb refo vss vss nmos_lvt nfin=2 l=21n   $ rfb = not refo
Nci1 rfb refo vreg vreg pmos_lvt nfin=4 l=21n
Nk1a ck1 rfb vss vss nmos_lvt nfin=2 l=21n    $ ck1 = nor(rfb, ck2): high while refo is high, after ck2 fell
Nk1b ck1 ck2 vss vss nmos_lvt nfin=2 l=21n
Nk1c k1m rfb vreg vreg pmos_lvt nfin=4 l=21n
Nk1d ck1 ck2 k1m vreg pmos_lvt nfin=4 l=21n
Nk2a ck2 refo vss vss nmos_lvt nfin=2 l=21n   $ ck2 = nor(refo, ck1): high while refo is low, after ck1 fell
Nk2b ck2 ck1 vss vss nmos_lvt nfin=2 l=21n
Nk2c k2m refo vreg vreg pmos_lvt nfin=4 l=21n
Nk2d ck2 ck1 k2m vreg pmos_lvt nfin=4 l=21n
* amplifier: PMOS pair (inputs at ~0.16 V) with a mirror load, output o; o drives the gain
* stage Nr3, which sinks the master diode Nr4's current, so c = vreg - Vsg(Nr4) sits where the
* master's own density puts it and the pair keeps its Vsd at every corner (c driven by the
* pair's drain left the vh side in triode at ff_hot: an operating point 16 mV off balance).
Npt t c vreg vreg pmos_lvt nfin=12 l=42n      $ tail: 1/4 of the master (~18 uA), self-biased
Npa o a t vreg pmos_lvt nfin=16 l=42n        $ input a: a above vh -> less current here -> o down
Npb m vh t vreg pmos_lvt nfin=16 l=42n       $ input vh
Nma m m vss vss nmos_lvt nfin=8 l=42n        $ mirror diode (~9 uA)
Nmb o m vss vss nmos_lvt nfin=8 l=42n        $ mirror output: o at the diode's level when balanced
Nr3 c o vss vss nmos_lvt nfin=64 l=42n       $ gain stage: sinks the master current from Nr4; ~1.1 uA/fin puts o near m (Vsd of the pair alike)
Nr4 c c vreg vreg pmos_lvt nfin=46 l=42n      $ master diode (~70 uA): c = vreg - Vsg
Co o vss {20p*cscale}                        $ dominant pole of the reference loop (o): ~4 kHz, crossover ~0.3 MHz below a's pole
* start-up (see the header): Nku lifts o while the master is off
Rst vreg o {5meg*rscale}                     $ 70 nA into o (~0.3 mV of offset at the amplifier): set by a resistor, not by Nku's leak; the steady state every row was benched on
Nks ks c vreg vreg pmos_lvt nfin=2 l=42n      $ sense: a copy of the master (~3 uA), ks ~60 mV under vreg while it runs
Rks ks vss {250k*rscale}                     $ ks at ground while the master is off; passes Nku's threshold at ~40 % of the master's current (2 uA running)
Nku o ks vreg vreg pmos_lvt nfin=4 l=42n      $ lifts o into Nr3's range in ~0.2 us; running (Vsg ~60 mV) its leak moves g by < 60 uV
Nc6 g c vreg vreg pmos_lvt nfin=46 l=42n  $ copy of the master into the sink diode
Nd g g vss vss nmos_lvt nfin=186 l=42n  $ sink diode (~70 uA): Nsk's density, 1/40 of its fins
* ---- the sink's gate filter (bias noise, see the header) ----
Rgf g gf {100k*rscale}                       $ corner 16 kHz with Cgf; small for the gates' leakage (drop <= 20 uV)
Cgf gf vss {100p*cscale}                     $ sets the filtered noise above the corner; ~4000 um2 as NMOS capacitance at gf (0.036 fF a fin, 27 x 54 nm, at 0.24 V)
Nbyp g enf gf vss nmos_lvt nfin=240 l=21n    $ shorts Rgf while held; Vgs only ~0.24 V at ss_cold: 240 fins charge Cgf with tau ~0.1 us there (60: ~0.4 us, 1.7 mV short at VREG_WAIT)
Nfn enf ring_en vss vss nmos_lvt nfin=4 l=21n  $ enf = not ring_en, Nbyp's own inverter, 2x for Nbyp's 4x fins: on enb, 20 fins had
Nfp enf ring_en vreg vreg pmos_lvt nfin=8 l=21n $ ... slowed the wake's start by 0.8 ps (40 fins: 3.6 ps)
* Nbyp's turn-off at the wake pulls gf down (overlap and channel charge); a half-size dummy on gf,
* turned on by the complement of enf, takes it back: the ring's start moves gf by -10 uV at tt
* (-26 uV without it; the 60-fin Nbyp alone: -13 uV; the vco deck, 2026-12-23)
Ndm gf enr gf vss nmos_lvt nfin=120 l=21n    $ charge dummy: half of Nbyp, source and drain on gf
Nrn enr enf vss vss nmos_lvt nfin=4 l=21n     $ enr = not enf: rises as enf falls
Nrp enr enf vreg vreg pmos_lvt nfin=8 l=21n

* ---- fine tuning: vtune -> current into its own diode Ndt, copied by Ntk into sd ----
Nt tp vtune st vss nmos_lvt nfin=200 l=42n $ wide, so the degeneration Rt dominates (linear); 2x for the 20x copy
Rt st vss {18k*rscale}                     $ V-to-I gain: ~610 MHz/V at 3.05 GHz, tt (18k: the fine span covers a band step at ss_hot)
Ntp tp tp vreg vreg pmos_lvt nfin=100 l=42n $ wide diode: tp high, headroom for Nt
Nto gt tp vreg vreg pmos_lvt nfin=100 l=42n $ mirror into Ndt: 1 .. 11 uA, ~+7 % sink current over 0.15 .. 0.45 V
Ndt gt gt vss vss nmos_lvt nfin=16 l=42n   $ tuning diode: Nd's density at vtune 0.30 V (5.7 uA); not filtered
Ntk sd gt vss vss nmos_lvt nfin=320 l=42n  $ tuning sink beside Nsk: 20x Ndt (Nsk + Ntk = the former 7772 fins)

* ---- enable ----
Nen enb ring_en vss vss nmos_lvt nfin=1 l=21n $ enb = not ring_en
Ren vreg enb {500k*rscale}                   $ enb pull-up, 1 uA while running
Nfrc ph0 enb vss vss nmos_lvt nfin=8 l=21n  $ hold: ph0 low (the prescaler's clock at a rail, ring-held-operating-point.md)

* ---- standby dummy load (review R14): a replica of the sink on the sink's own gate, on while
* ring_en is low, so the regulator sees the same current held and running at every corner ----
Ndk dd gf vss vss nmos_lvt nfin=6875 l=42n  $ replica of Nsk on its gate (0.92x: the held ring draws ~0.2 mA elsewhere)
Ndkt dd gt vss vss nmos_lvt nfin=295 l=42n  $ replica of Ntk on its gate (0.92x)
Ndc vreg vcd dd vss nmos_lvt nfin=1740 l=21n $ replica of Ncas on a replica bias: dd sits where sd does
Ncpd vcd c vreg vreg pmos_lvt nfin=46 l=42n  $ replica of Ncp (~70 uA), flows held and running alike
Ncbd vcd vcd vss vss nmos_lvt nfin=8 l=42n   $ replica of Ncb: vcd ~ vcas while ring_en is low
Npdd vcd ring_en vss vss nmos_lvt nfin=20 l=21n $ ring_en high: vcd to 0, the dummy is off

* ---- wire load, one per net driven here ----
Cw_ph0 ph0 0 {0.15f*wirex}
Cw_ph1 ph1 0 {0.15f*wirex}
Cw_ph2 ph2 0 {0.15f*wirex}
Cw_ph3 ph3 0 {0.15f*wirex}
Cw_ph4 ph4 0 {0.15f*wirex}
Cw_ph5 ph5 0 {0.15f*wirex}
Cw_ph6 ph6 0 {0.15f*wirex}
Cw_ph7 ph7 0 {0.15f*wirex}
Cw_vsr vsr 0 {0.15f*wirex}
Cw_sd sd 0 {0.15f*wirex}
Cw_vcas vcas 0 {0.15f*wirex}
Cw_a a 0 {0.15f*wirex}
Cw_vh vh 0 {0.15f*wirex}
Cw_xs xs 0 {0.15f*wirex}
Cw_t t 0 {0.15f*wirex}
Cw_m m 0 {0.15f*wirex}
Cw_o o 0 {0.15f*wirex}
Cw_ks ks 0 {0.15f*wirex}
Cw_rfb rfb 0 {0.15f*wirex}
Cw_ck1 ck1 0 {0.15f*wirex}
Cw_ck2 ck2 0 {0.15f*wirex}
Cw_k1m k1m 0 {0.15f*wirex}
Cw_k2m k2m 0 {0.15f*wirex}
Cw_c c 0 {0.15f*wirex}
Cw_g g 0 {0.15f*wirex}
Cw_gf gf 0 {0.15f*wirex}
Cw_gt gt 0 {0.15f*wirex}
Cw_st st 0 {0.15f*wirex}
Cw_tp tp 0 {0.15f*wirex}
Cw_enb enb 0 {0.15f*wirex}
Cw_enf enf 0 {0.15f*wirex}
Cw_enr enr 0 {0.15f*wirex}
Cw_dd dd 0 {0.15f*wirex}
Cw_vcd vcd 0 {0.15f*wirex}
Cw_x0_0 x0_0 0 {0.15f*wirex}
Cw_x0_1 x0_1 0 {0.15f*wirex}
Cw_x0_2 x0_2 0 {0.15f*wirex}
Cw_x0_3 x0_3 0 {0.15f*wirex}
Cw_x0_4 x0_4 0 {0.15f*wirex}
Cw_x1_0 x1_0 0 {0.15f*wirex}
Cw_x1_1 x1_1 0 {0.15f*wirex}
Cw_x1_2 x1_2 0 {0.15f*wirex}
Cw_x1_3 x1_3 0 {0.15f*wirex}
Cw_x1_4 x1_4 0 {0.15f*wirex}
Cw_x2_0 x2_0 0 {0.15f*wirex}
Cw_x2_1 x2_1 0 {0.15f*wirex}
Cw_x2_2 x2_2 0 {0.15f*wirex}
Cw_x2_3 x2_3 0 {0.15f*wirex}
Cw_x2_4 x2_4 0 {0.15f*wirex}
Cw_x3_0 x3_0 0 {0.15f*wirex}
Cw_x3_1 x3_1 0 {0.15f*wirex}
Cw_x3_2 x3_2 0 {0.15f*wirex}
Cw_x3_3 x3_3 0 {0.15f*wirex}
Cw_x3_4 x3_4 0 {0.15f*wirex}
Cw_x4_0 x4_0 0 {0.15f*wirex}
Cw_x4_1 x4_1 0 {0.15f*wirex}
Cw_x4_2 x4_2 0 {0.15f*wirex}
Cw_x4_3 x4_3 0 {0.15f*wirex}
Cw_x4_4 x4_4 0 {0.15f*wirex}
Cw_x5_0 x5_0 0 {0.15f*wirex}
Cw_x5_1 x5_1 0 {0.15f*wirex}
Cw_x5_2 x5_2 0 {0.15f*wirex}
Cw_x5_3 x5_3 0 {0.15f*wirex}
Cw_x5_4 x5_4 0 {0.15f*wirex}
Cw_x6_0 x6_0 0 {0.15f*wirex}
Cw_x6_1 x6_1 0 {0.15f*wirex}
Cw_x6_2 x6_2 0 {0.15f*wirex}
Cw_x6_3 x6_3 0 {0.15f*wirex}
Cw_x6_4 x6_4 0 {0.15f*wirex}
Cw_x7_0 x7_0 0 {0.15f*wirex}
Cw_x7_1 x7_1 0 {0.15f*wirex}
Cw_x7_2 x7_2 0 {0.15f*wirex}
Cw_x7_3 x7_3 0 {0.15f*wirex}
Cw_x7_4 x7_4 0 {0.15f*wirex}
.ends ring
