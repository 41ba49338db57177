# outbuf: the output buffer oscillates by itself while the ring is held

Seen 2026-12-20 in the loop bench's first 55 ns at ff_cold and ss_cold (ring held
until ring_en rises at 55.1 ns, build/helperC/loopic_*): outp - outn toggled rail to rail at
1.10 GHz (ff_cold) and 0.71 GHz (ss_cold) with ph0 and ph4 standing still.

Checked alone: blocks/outbuf.sp (snapshot of 2026-12-20 22:00), inputs held at the held
ring's levels (inp 0.082 V, inn 0.539 V at ff_cold; 0.145 / 0.538 V at tt), 40 fF per output,
20 ns transient from the operating point (build/helperC/devtest/ob.sp, ob_tt.sp): 16 rising
output crossings in the last 15 ns at ff_cold, 15 at tt, full swing.

Cause (by reading): each slicer is an inverter whose input is AC-coupled (Cc 20 fF) and tied
to its own output through Rf (100 kohm), an RC integrator with negative feedback; the 1-fin
cross-coupled pair between the two slicers adds hysteresis. A Schmitt trigger with RC
feedback is a relaxation oscillator: with the inputs static nothing holds ap/an, and the
pair flips them on the loop's time constant Rf*Cc/(1+A) (~2 ns / 6, ~0.3 ns), about 1 ns a
cycle. Not confirmed by a variant (no outbuf edit was made). Running, the phases' 3 GHz
edges override it, so the running figures do not show it.

Effect: while the ring is held (standby, start-up) the ADC's
sampling switches see a ~1 GHz clock and the buffer draws its running power.

Fix (2026-12-21): blocks/outbuf.sp holds its slicers while the ring is held. New port `en`
(rail level, the ring's ring_en; ports now vdd vss inp inn en outp outn). When en is low, gp is
pulled to vss and gn to vdd, each through two 1-fin switches in series (a 1+1-fin inverter makes
enb for the NMOS pair). ap goes high and an low, which breaks the relaxation loop. That stops
the oscillation and bears out the cause read above. outp then sits low and outn high. That
state was chosen for three reasons:
- it is a defined differential 0: the ADC's complementary switches and any differential
  receiver see a valid level. "Both low" is a zero differential that a receiver may read
  either way;
- it is the held ring's polarity (ph0 low, ph4 high) passed through, so the ring's first ph0
  rise is also outp's first rise;
- a disabled differential clock output is low by convention.

Why gp/gn and not another node: when off, the switches add only their gate overlap (~0.011 fF;
the kit's model has no junction) to gp/gn, and ph0/ph4 see it through the 20 fF coupling
capacitor. Nothing else in the running path changes. Two variants were left:
- Rf's far end switched to a rail through a transmission gate (no current while held, nothing
  on gp): its series resistance moved the running figures (tt: delay +1.3 ps, duty -0.13
  points, gin -1.5 uS).
- One regular-Vt switch a side: the block convention allows low-Vt only.
- One low-Vt switch a side: its leakage through Rf moved the duty at ff_hot by 0.036 points.
  The stacked pair moves it by 0.015 points.
Cost while held: ~12 uA through the two Rf (8.6 uW at tt), against 78 uW when it oscillated.

Wiring:
- blocks/pll_core.sp: en = ring_en.
- benches/wake.py does the same, because the wake is the loop's.
- The vco, phases, detector and supply decks, mux_check and model.py's pushing deck tie en high.
  The buffer runs from their operating point on; in the loop it has settled long before their
  windows.
- benches/mux_check.py gains the held check: en low, inputs 0.08 / 0.54 V, 20 ns. It requires
  outbuf_held_crossings = 0, outp low and outn high.

Figures, 2026-12-21, measured outside signoff on a snapshot of blocks/ (03:18) with only this
change. Runs are under build/helperO/ (final design: *final*; held, run, park and release from
heldcheck.py):

    outbuf alone, 40 fF a side; held = inputs at the held ring's ph0/ph4, en low, 20 ns from
    the operating point
                 held before: crossings, supply   held after: crossings, outp / outn, supply
      tt         41 (20 rising), 111 uA           0, 0.000 / 0.700 V, 12.3 uA
      ff_cold    33 (17 rising), 136 uA           0, 0.000 / 0.735 V, 11.8 uA
      ss_cold    28 (14 rising),  62 uA           0, 0.000 / 0.665 V, 10.1 uA
    en falling under 3.05 GHz inputs: the outputs park, with no crossing from 2 ns later, at
    all three corners.
    en rising under 3.05 GHz inputs: outp first rises 0.36 to 0.66 ns later. Its duty starts
    at 17 to 28 %, because the slicer's bias comes back from the rail through Rf and Cc. It is
    within 1 % of 50 % after 3.9 ns (ff_cold), 4.6 ns (tt) and 6.5 ns (ss_cold). This affects
    start-up and wake only.

    running: mux_check's outbuf run (3.05 GHz, en high), before -> after
                 duty p / n %                    power mW          delay ps          cin fF
      tt         49.513/49.515 -> 49.513/49.516  0.1377 -> 0.1377  51.219 -> 51.228  0.418 -> 0.428
      ff_cold    50.150/50.152 -> 50.150/50.152  0.1546 -> 0.1546  39.295 -> 39.304  0.557 -> 0.568
      ss_cold    49.355/49.366 -> 49.355/49.366  0.1202 -> 0.1202  62.384 -> 62.393  0.316 -> 0.326
      ff_hot     49.783/49.784 -> 49.772/49.799  0.1637 -> 0.1637  42.307 -> 42.335  0.560 -> 0.571
      ss_hot     48.089/48.092 -> 48.083/48.102  0.1220 -> 0.1220  67.878 -> 67.894  0.313 -> 0.323
    model.py's outbuf pushing at tt: -0.06611 -> -0.06613 ps/mV.

    vco bench, before -> after; fmax to the kHz, read again from the same run folders
    (build/helperO/vcoreread.py)
      tt         fmin 2.1217 -> 2.1217  fmax 3.811394 -> 3.811328  overlap 53.02 -> 53.05 %
      ff_cold    fmin 2.1315 -> 2.1315  fmax 3.602271 -> 3.602220  overlap 58.67 -> 58.62 %
    The switches' 0.011 fF on ph0/ph4 lowers the ring by ~0.0015 % (51 kHz at ff_cold's fmax).
    range_high's margin goes from 2.27 to 2.22 MHz. At ff_cold every table point moved by at
    most 0.1 MHz except one (+0.6 MHz); the mean move is -0.03 MHz. phload's outbuf dummies on
    the other six phases have no such switch, so ph0/ph4 carry 0.011 fF more than their
    neighbours.

    phases bench at tt: step_err_ps 0.4243 -> 0.4199; the steps moved by <= 0.03 ps.
    supply bench at tt: supply_pp_ps_outbuf 0.6003 -> 0.6006 ps.
    Both ran on the first form (one regular-Vt switch a side), whose running load differs from
    the final form's by 0.0001 fF (cin); they were not repeated on the final form.
    wake bench at tt (en = ring_en): start delay 291.07 -> 289.44 ps, start scatter 0.11 ->
    0.03 ps (both wakes now start from the same buffer state), freq error -0.454 -> -0.443 MHz.
