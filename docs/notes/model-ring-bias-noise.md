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
