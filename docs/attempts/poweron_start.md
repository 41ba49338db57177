# poweron_start: attempts

Row (signoff/pll.toml, the project's own): the ring at band 16 in the band search's first window
after power-on within -3 to +3 % of its steady frequency, at every corner (benches/poweron.py).
The ring before the fix missed it at every corner (-100 %, band 31; build/simPO1, 2026-12-23
16:29).

Attempts 1 to 5 are in docs/notes/ring-poweron-start.md (the power-on deck by hand, build/po,
and the benches under `signoff sim`, 2026-12-23): a start-up device (Nks, Rks, Nku) on the
switched-capacitor reference, Nbyp 60 -> 240 fins with a half-size charge dummy, Rst kept.
Attempt 5 met the row at every corner (-0.013 to -0.249 %) and kept range, overlap, phase steps
at four corners and the loop at tt locked, but its clean-clone run (2026-12-23 18:37, commit
8f585dc) ended SIGNOFF FAIL at the loop bench's ff_hot timeline check.

Attempt 6 (landed): attempt 5's ring unchanged, with the watchdog armed four refo falls after
ring_en (rtl/gsc_watchdog.sv; the burst of div16 toggles at the ring's start that set lost:
docs/notes/loop-ff-hot-start-burst.md). The row met at every corner, -0.013 to -0.249 %
(build/simPO, 2026-12-23 23:12 to 23:32); the loop bench at ff_hot and `make loop` at tt:
locked (0.0828 ps, +3.66 ppm; 0.1171 ps, +5.56 ppm; build/simL2 and build/loop/tt, 23:07 to 23:51).

The diff of the ring and the sequencer's comment against the ring before (`git diff 66ed0df
8f585dc -- blocks/ring.sp rtl/gsc_seq.sv`), as landed:

```diff
diff --git a/blocks/ring.sp b/blocks/ring.sp
index b84463e..31d9aad 100644
--- a/blocks/ring.sp
+++ b/blocks/ring.sp
@@ -37,8 +37,19 @@
 * current alone, settles twice as fast (with a 40x copy the vco bench's 0.25 V point, 1 ns after
 * a step from 0.15 V, read 2.9 MHz low), and the tuning path's noise halves. Nbyp
 * shorts Rgf while ring_en is low, so the filter charges with the reference at power-on (the ring
-* waits VREG_WAIT = 2 us held) and sits at the reference's level through standby: the wake
-* starts on a charged filter. Nbyp has its own inverter (enf) so that enb keeps its speed.
+* waits VREG_WAIT = 512 periods, 2.05 us, held) and sits at the reference's level through
+* standby: the wake starts on a charged filter. Nbyp has its own inverter (enf) so that enb keeps
+* its speed.
+*
+* Start-up (docs/notes/ring-poweron-start.md). The reference has a stable zero-current state
+* (o low, Nr3 off, c at vreg: master, tail and copies off). Nks copies the master into Rks:
+* while the master is off, ks sits at ground and Nku lifts o into Nr3's range; once the master
+* carries ~40 % of its current, ks rises to within ~60 mV of vreg and Nku is off. From a supply
+* ramp with no initial condition the sink's gate gf is within 0.5 mV of its steady value 0.83
+* (ff_cold) to 1.73 us (ss_hot) after vreg_en, inside the sequencer's reset VREG_WAIT (2.05 us);
+* the ring's first search window is then 0.013 to 0.25 % under its steady frequency (poweron
+* bench, 2026-12-23). The same path restarts the reference if it ever falls to that state (a
+* lost refo lets a rise and o fall; not simulated).
 *
 * Loads: every phase carries the same devices and capacitors; the mux, prescaler, output
 * buffer and dummy loads hang outside. Only ph0 carries the hold device Nfrc (8 fins, a few
@@ -55,7 +66,7 @@
 * falls to 0: Ndk's overlap charge on gf cancels most of Nsk's.
 *
 * The reference keeps running held, so the ring restarts at once (start delay and scatter:
-* benches/wake.py). 107 transistors.
+* benches/wake.py). 112 transistors.
 
 .subckt ring vreg vss vtune band4 band3 band2 band1 band0 ring_en refo ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
 
@@ -279,15 +290,25 @@ Nmb o m vss vss nmos_lvt nfin=8 l=42n        $ mirror output: o at the diode's l
 Nr3 c o vss vss nmos_lvt nfin=64 l=42n       $ gain stage: sinks the master current from Nr4; ~1.1 uA/fin puts o near m (Vsd of the pair alike)
 Nr4 c c vreg vreg pmos_lvt nfin=46 l=42n      $ master diode (~70 uA): c = vreg - Vsg
 Co o vss {20p*cscale}                        $ dominant pole of the reference loop (o): ~4 kHz, crossover ~0.3 MHz below a's pole
-Rst vreg o {5meg*rscale}                     $ start-up: lifts o out of the zero-current state (~70 nA, ~0.3 mV of offset)
+* start-up (see the header): Nku lifts o while the master is off
+Rst vreg o {5meg*rscale}                     $ 70 nA into o (~0.3 mV of offset at the amplifier): set by a resistor, not by Nku's leak; the steady state every row was benched on
+Nks ks c vreg vreg pmos_lvt nfin=2 l=42n      $ sense: a copy of the master (~3 uA), ks ~60 mV under vreg while it runs
+Rks ks vss {250k*rscale}                     $ ks at ground while the master is off; passes Nku's threshold at ~40 % of the master's current (2 uA running)
+Nku o ks vreg vreg pmos_lvt nfin=4 l=42n      $ lifts o into Nr3's range in ~0.2 us; running (Vsg ~60 mV) its leak moves g by < 60 uV
 Nc6 g c vreg vreg pmos_lvt nfin=46 l=42n  $ copy of the master into the sink diode
 Nd g g vss vss nmos_lvt nfin=186 l=42n  $ sink diode (~70 uA): Nsk's density, 1/40 of its fins
 * ---- the sink's gate filter (bias noise, see the header) ----
 Rgf g gf {100k*rscale}                       $ corner 16 kHz with Cgf; small for the gates' leakage (drop <= 20 uV)
 Cgf gf vss {100p*cscale}                     $ sets the filtered noise above the corner; ~4000 um2 as NMOS capacitance at gf (0.036 fF a fin, 27 x 54 nm, at 0.24 V)
-Nbyp g enf gf vss nmos_lvt nfin=60 l=21n     $ shorts Rgf while held: Cgf charged within VREG_WAIT at power-on and through standby
-Nfn enf ring_en vss vss nmos_lvt nfin=2 l=21n  $ enf = not ring_en, Nbyp's own inverter: on enb, 20 fins had
-Nfp enf ring_en vreg vreg pmos_lvt nfin=4 l=21n $ ... slowed the wake's start by 0.8 ps (40 fins: 3.6 ps)
+Nbyp g enf gf vss nmos_lvt nfin=240 l=21n    $ shorts Rgf while held; Vgs only ~0.24 V at ss_cold: 240 fins charge Cgf with tau ~0.1 us there (60: ~0.4 us, 1.7 mV short at VREG_WAIT)
+Nfn enf ring_en vss vss nmos_lvt nfin=4 l=21n  $ enf = not ring_en, Nbyp's own inverter, 2x for Nbyp's 4x fins: on enb, 20 fins had
+Nfp enf ring_en vreg vreg pmos_lvt nfin=8 l=21n $ ... slowed the wake's start by 0.8 ps (40 fins: 3.6 ps)
+* Nbyp's turn-off at the wake pulls gf down (overlap and channel charge); a half-size dummy on gf,
+* turned on by the complement of enf, takes it back: the ring's start moves gf by -10 uV at tt
+* (-26 uV without it; the 60-fin Nbyp alone: -13 uV; the vco deck, 2026-12-23)
+Ndm gf enr gf vss nmos_lvt nfin=120 l=21n    $ charge dummy: half of Nbyp, source and drain on gf
+Nrn enr enf vss vss nmos_lvt nfin=4 l=21n     $ enr = not enf: rises as enf falls
+Nrp enr enf vreg vreg pmos_lvt nfin=8 l=21n
 
 * ---- fine tuning: vtune -> current into its own diode Ndt, copied by Ntk into sd ----
 Nt tp vtune st vss nmos_lvt nfin=200 l=42n $ wide, so the degeneration Rt dominates (linear); 2x for the 20x copy
@@ -329,6 +350,7 @@ Cw_xs xs 0 {0.15f*wirex}
 Cw_t t 0 {0.15f*wirex}
 Cw_m m 0 {0.15f*wirex}
 Cw_o o 0 {0.15f*wirex}
+Cw_ks ks 0 {0.15f*wirex}
 Cw_rfb rfb 0 {0.15f*wirex}
 Cw_ck1 ck1 0 {0.15f*wirex}
 Cw_ck2 ck2 0 {0.15f*wirex}
@@ -342,6 +364,7 @@ Cw_st st 0 {0.15f*wirex}
 Cw_tp tp 0 {0.15f*wirex}
 Cw_enb enb 0 {0.15f*wirex}
 Cw_enf enf 0 {0.15f*wirex}
+Cw_enr enr 0 {0.15f*wirex}
 Cw_dd dd 0 {0.15f*wirex}
 Cw_vcd vcd 0 {0.15f*wirex}
 Cw_x0_0 x0_0 0 {0.15f*wirex}
diff --git a/rtl/gsc_seq.sv b/rtl/gsc_seq.sv
index 6b1ccd3..6680921 100644
--- a/rtl/gsc_seq.sv
+++ b/rtl/gsc_seq.sv
@@ -4,8 +4,10 @@
 //
 //   IDLE    everything off; waits for CTRL.enable (gsc_ctrl holds the accumulator at psi = 0
 //           and reloads band, gain and trim from their registers while CTRL.enable is low)
-//   VREG    vreg_en = 1; the ring waits VREG_WAIT periods (reset 512, 2 us: the slowest
-//           benched regulator settling is 1.3 us, review R17)
+//   VREG    vreg_en = 1; the ring waits VREG_WAIT periods (reset 512, 2.05 us: the slowest
+//           benched regulator settling is 1.3 us, review R17; from power-on the ring's bias,
+//           its reference started by the ring's start-up device, is within 0.5 mV of its
+//           steady value 0.83 to 1.73 us after vreg_en, benches/poweron.py)
 //   SEARCH  ring_en = 1, preset = 1 (vtune at mid), pump off: the band search (R8). Skipped
 //           with CTRL.band_ovr, and once a band has been found
 //   BLANK   ring_en = 1, pump blanked for 16 periods (R5), in which gsc_phacq brings the
```
