# model: the ring's bias current noise sets its phase noise, far over its jitter budget

Seen 2026-12-20, tt, by the model bench's noise part (`benches/model.py`, its functions
`bench_ring_isf`, `bench_ring_noise`, `ring_phase_noise` run by hand on the committed blocks
of HEAD, band 21, vtune 0.336 V, vreg 0.536 V from an ideal source; `model/budget.py` on the
parameters): the free ring's phase noise is -75 dBc/Hz at 1 MHz, -96 dBc/Hz at 10 MHz and
-116 dBc/Hz at 100 MHz (1/f^2 from 1 to 100 MHz), and the ring alone gives 11.4 ps rms at the
output from 10 kHz to 100 MHz in the loop as benched (3.5 MHz bandwidth), against the
architecture's 0.6 ps for the ring and the row's 5 ps for everything.

Cause. The phase-node noise is not the problem: white, 1.6e-22 to 1e-21 A^2/Hz into each phase
node over the cycle, which with the benched impulse sensitivity (up to 9.5 mrad per fC) gives
about -90 dBc/Hz at 1 MHz. The ring's common source node vsr carries 7e-20 A^2/Hz, flat from
1 to 100 MHz (6e-19 at 10 kHz), and a charge kick into vsr moves the phase by 5.5 mrad per fC
at every point of the cycle (the sink's current sets the frequency: 2*pi*df/dI is
7.1e12 rad/s per A from 3.05 GHz at 2.7 mA). That noise is the sink's bias: ngspice's noise
detail at a bias point ranks Nr5, Nc6, Nd, Nr2 and Nr1 (the Vgs/R reference and its mirror)
first, then the ring's own pull-downs, then Nsk; the reference's current noise reaches vsr
multiplied by the sink's 40x mirror ratio. Its density (2.6e-10 A/sqrt(Hz) on 2.7 mA) gives
L = 10*log10((5.5e12)^2 * 7e-20 / (2*pi*f)^2 / 2) = -76 dBc/Hz at 1 MHz.

Fix (for the ring's designer; the model reports, it does not change the ring): low-pass the
reference before the 40x mirror, e.g. an RC on the sink's gate node g with a corner well below
the loop's bandwidth (the loop suppresses only what lies inside its bandwidth); or a
reference with less current noise per unit of output current. Target: the vsr noise below
~2e-22 A^2/Hz from 1 to 100 MHz, which puts the ring near -100 dBc/Hz at 1 MHz. The model
bench prints the ring's share (`# jitter ring`) at every corner.

How it is computed (model/budget.py, benches/model.py): 24 charge kicks of 2 fC at ph0 and 24
at vsr in one transient against the same transient without kicks give the phase shift per
charge against the cycle's phase; at 12 bias points of the cycle every phase node and vsr are
held at their values by sources and .noise (sparse solver) gives the current noise into ph0
and into vsr; dphi/dt = sum over nodes of h_n(x) i_n, white part mean(h^2 S) and flicker part
(mean(h sqrt(S_flicker)))^2, ph0's terms taken eight times for the eight phase nodes. The
currents of one device that reach two held nodes are counted in each as if independent.

Later run: the model bench on the working tree's blocks as they stood at 16:00
(`SIGNOFF_CORNER=<c> python3 benches/model.py --blocks <copy> --replay --resume --reread-char
--own-push`, build/model/full_<c>): jitter_ps 8.88 at tt (ring 8.5, vreg 2.4 ps; loop 5.8 MHz)
and 18.1 at ss_hot (ring 13.4, vreg 12.2 ps; loop 2.5 MHz, df/dvreg 2.5 GHz/V). The regulator's
own output noise through df/dvreg is the second term and at ss_hot as large as the ring's.

## Fix (blocks/ring.sp, 2026-12-20)

Filter the sink's gate, not the reference. The reference's own noise is only part of it: the
mirror (Nc6, Nd) made a third, so the filter sits after Nd, on the gates of Nsk and Ndk (new
node gf): Rgf 100 k from g, Cgf 100 pF to vss (cscale; about 4000 um2 of NMOS capacitance at gf's
0.24 V: 0.036 fF a fin of 27 x 54 nm, measured at tt), a corner of 16 kHz.

Why these values. The sink's gm is ~64 mS (2.3 mA deep in subthreshold), so the filter's own
resistor noise reaches vsr as gm^2*4kTR below the corner and gm^2*4kT/(R*(w*C)^2) above it. The
gates of Nsk and Ndk leak (the models have igcmod=1): ~0.1 nA at tt and ~0.2 nA at ss_hot and
ff_hot, which dropped 0.19 mV (tt) and 0.41 mV (ss_hot) across a first try of 2 Mohm, -0.5 % of
the sink current. 100 k keeps the drop at ~5 .. 20 uV; C then sets the noise. The resistor's
noise below the corner is large (6e-18 A^2/Hz at vsr at 10 kHz) but lies far inside the loop,
whose 1 - H falls as f^2 there. At bias point 0, tt, vsr's noise against R and C (40x tuning
copy, no other change): 100k/50p 1.4e-20 A^2/Hz at 1 MHz, 200k/40p 1.2e-20, 500k/20p 1.6e-20,
1M/20p 1.1e-20; all ~6e-21 from 3 MHz up.

The tuning current could not stay on g: a 16 kHz pole in the tuning path would break the loop.
vtune's current (Nt, Rt, Ntp, Nto) now has its own diode Ndt and sink Ntk beside Nsk (Nsk +
Ntk keep the former 7772 fins; Nd, 186 fins, carries the reference alone at the density that
194 fins had with the tuning current). A first try with a 40x copy (Ndt 8 fins) left gt slow
where the tuning current is least (Ntk and Ndkt, ~600 fins, driven by 0.5 .. 3 uA): the vco
bench's 0.25 V point, measured 1 ns after a step from 0.15 V, read 2.9 MHz low (Kvco 535 ->
557 MHz/V). The V-to-I stage now runs twice the current (Nt 200 fins, Rt 23.5 k, Ntp and Nto
100 fins, Ndt 16) into a 20x copy: gt settles twice as fast and the tuning path's noise halves
(vsr's floor 6.2e-21 -> 4.3e-21 A^2/Hz at 10 MHz). The cost is 1 .. 11 uA more from vreg
(vtune 0.15 .. 0.45 V), held and running alike.

Standby and wake. Nbyp (60 fins) shorts Rgf while ring_en is low, so the filter follows g at
power-on and stays charged through standby. On enb it slowed the wake's start (20 fins +0.8 ps,
40 fins +3.6 ps), so it has its own inverter (Nfn, Nfp: enf). The standby dummy Ndk sits on
gf too (Ndkt, its share of Ntk's replica, on gt): at the wake sd rises from 0 as dd falls to 0,
and Ndk's overlap charge cancels most of Nsk's; gf - g after the wake is -9 uV at tt, settling
with 10 us to the leakage drop.

Measured (2026-12-20, one core each, the machine shared; helper scripts under build/helperN/
run benches/model.py's own functions on a copy of blocks/ with only ring.sp changed, the other
parameters from build/model/full_<corner>/params.json, band 21 / vtune 0.350 V at tt and band
22 / 0.264 V at ss_hot, vreg from an ideal source):

| | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| vsr noise, mean of 12 bias points, 1 MHz (A^2/Hz) | 7.4e-20 | 6.4e-21 | 8.5e-20 | 5.8e-21 |
| ... 10 MHz | 6.9e-20 | 4.3e-21 | 7.9e-20 | 4.2e-21 |
| ... 100 MHz | 6.7e-20 | 4.2e-21 | 7.3e-20 | 4.1e-21 |
| free ring L at 1 MHz (dBc/Hz) | -75.3 | -85.1 | -76.2 | -86.7 |
| ring's jitter share (ps rms, 10 kHz - 100 MHz) | 8.49 | 2.48 | 13.42 | 3.84 |
| budget.py jitter in all (ps rms) | 8.84 | 3.50 | 18.13 | 12.77 |

(budget.py on the run's params.json with only noise.ring replaced: loop 5.8 MHz at tt, 2.5
MHz at ss_hot; vreg 2.4 ps at tt and 12.2 ps at ss_hot, unchanged.) The target of 2e-22 is not
reached and cannot be by the sink's bias alone: the floor left is the ring's own pull-downs
(Nmn, the largest), the cascode's bias (Ncb, Ncp, and Nr5 through c: ~40 % of the devices' noise
at bias point 0, 10 MHz, reaching vsr through the sink's gds), the tuning path (Ndt, Nto, Ntp,
Rt) and Nsk itself. On the same spectra (budget.py), the ring's share with all of vsr's noise
removed would be 1.25 ps at tt and 1.96 ps at ss_hot; with only what the filter leaves above
the floor removed, 2.40 and 3.58 ps; with the floor halved, 2.01 and 3.20 ps.

What else moved, before -> after:
- vco bench, benches/vco.py run_points (7 points, one session), tt band 21: -1.6, +0.4, +0.2,
  -0.2, -1.1 MHz at vtune 0.15, 0.25, 0.30, 0.35, 0.45 V; Kvco at 0.25 .. 0.35 V 535 -> 529
  MHz/V, span 0.15 .. 0.45 V 149.3 -> 149.7 MHz; bands 20 and 22 at 0.30 V -2.2 and -0.7 MHz.
  ss_hot band 22: -1.5, +0.9, -0.2, -0.9, -2.9 MHz; Kvco 513 -> 495 MHz/V (-3.5 %; a point's
  ~1 MHz scatter is +-2 % on it), span 144.6 -> 143.2 MHz (-1 %); bands 21 and 23 -3.8 and -1.2
  MHz. Band 21 at ff_cold: -1.8, -0.7, 0.0, -0.2, -0.6 MHz, Kvco 534 -> 538 MHz/V, span 144.8
  -> 146.0 MHz; at ss_cold: -2.3, -2.3, -0.4, -0.2, -0.3 MHz, Kvco 442 -> 463 MHz/V, span 115.8
  -> 117.8 MHz. The tuning copy now sits at Ndt's own Vds, which moves with vtune (0.20 .. 0.27 V
  at tt) where Nd's stayed at 0.243 V, so the copy's ratio moves a little along the curve; the
  session's first point (0.15 V, read 1.45 ns after the ring starts from held) reads 1.5 .. 2.3
  MHz low at every corner: gf's kick and leakage drop (below).
- wake, benches/wake.py wake() (band 20, vtune 0.30 V): tt start delay 293.9 -> 291.1 ps,
  scatter 0.17 -> 0.13 ps, freq error -0.43 -> -0.45 MHz, vreg step 0.39 -> 0.39 mV, frequency
  12 .. 20 ns after the wake 2.9722 -> 2.9716 GHz; ss_hot 270.2 -> 266.4 ps, 0.27 -> 0.60 ps,
  -1.49 -> -1.45 MHz, 0.69 -> 0.65 mV, 2.9474 -> 2.9460 GHz.
- After the wake gf is not quite where it settles while running: the wake's kick (Nbyp's
  charge, the sink's and the dummy's overlap) takes gf 9 uV (tt) and 22 uV (ss_hot) below g,
  and the gates' leakage holds it 10 uV (tt) and 21 uV (ss_hot) below g once settled; with g's
  own shift from held to running, gf starts ~0 uV (tt) and ~8 uV (ss_hot) below its running
  level: the ring ~0.02 % (~0.6 MHz) slow at ss_hot, settling with RC = 10 us, a small frequency
  step the loop sees at the wake (g and gf read at 4.9 .. 55 ns of the wake runs; the running
  level from an op with the phases held; g ripples by +-20 uV while running).
- regulator start at tt (wake.py's settle deck with g and gf written): gf - g -18 uV at 1.5 us
  and -0.1 uV at 2.02 us after en (VREG_WAIT 2 us).
- held load on an ideal vreg (band 20, vtune 0.15 / 0.30 / 0.45 V): +0.1 .. +11 uA (<= 0.35 %)
  at tt, ss_hot, ss_cold, ff_hot, ff_cold; every operating point found.

Open: a filter on the cascode's bias would take ~40 % of what is left at vsr, but vcas is also
the enable (Npd pulls it to 0 while held), so it needs a bias that stays charged through
standby and a switch onto Ncas's gate at the wake, whose charge sharing (~45 fC of Ncas's
gate) must not move sd; not done.
