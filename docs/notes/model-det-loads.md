# model bench: the detector deck off the loop's operating point

Review R23. The model's detector characteristic came from a deck with an ideal regulator at
its benched level, 4 fF on each ring phase for the phase loads, and the pump at code 2; the
model took every other pump-gain code as code 2's charge times a DC gm ratio benched at
vsp = vsn = 0.575 V, and the characteristic had no vtune axis.

**Cause of the offset gap.** A constant scale cannot move the pump's null, but the null moves
with the code: the pump's output offset charge does not change with the code, so its
input-referred null scales as 1/gm (blocks/sscp.sp). At ss_hot the old deck put the null at
-20.5 mV of held difference (code 2, vtune 0.362 V, build/r23/p1_ss_hot, 2026-12-22 01:55);
the model locked at code 5 and kept that null: with the comparator benched at the held common
mode (3.88 mV a code) its offset code came to 10, and to 12 with the null of the used code.
The null also moves with vtune, steeply at the hot corner where the pump's cascodes leave
saturation near the ends: at ss_hot, code 4, -4.8 mV at 0.30 V, -13.3 mV at 0.362 V, -49.7 mV
at 0.45 V and +26.0 mV at 0.15 V; at tt +13.6, 0.0, -1.8, -9.2 mV at 0.15, 0.30, 0.346,
0.45 V. The charge per volt falls to 0.79 (ss_hot) and 0.88 (tt) of the lock point's at
0.15 V. (The tables below: `SIGNOFF_CORNER=<c>`, the model stage of the loop bench by a
driver in build/r23, new_tt and new_ss_hot, 2026-12-22 01:27 and 01:34.)

**Fix.**
- The detector deck carries the regulator (blocks/vreg.sp) and the ring's own loads as in
  blocks/pll_core.sp (pmux on all eight phases, presc and outbuf on ph0/ph4 with 40 fF a side,
  phload on the rest), 456 transistors against 343. Its walk takes the ring's frequency from
  the vco bench (the same regulator and loads): the deck ran 0.05 % above it at tt and ss_hot,
  the largest gap between samples 0.054 cycle. The regulator held 0.5318 V at tt (the vco
  bench's mean 0.5320 V): what the ideal source missed is its ripple, not its level.
- The pump runs at code 4 in the deck, the calibration's reset code (rtl/gsc_pgcal.sv).
- A DC deck a code and vtune (sscp alone, pulse and pump_en high) gives the pump's current
  into vtune at each sample's own held vsp and vsn, for the 8 codes at 0.15, 0.30, 0.45 V and
  the deck's vtune. The pump's output copies conduct all the time and only their cascodes
  steer to vtune during the pulse, so the charge is an effective width times the current plus
  the steering's edge charge: fitted on the deck's own charge at code 4, the residual is 0.9 %
  (tt), 1.4 % (ss_hot) and 1.1 % (ss_cold) rms of full scale, with widths of 264, 275 and
  271 ps (sspd's pulse 302 to 320 ps at 50 %). q(x; code, vt) is the deck's charge plus the
  width times the current's change from code 4 at the deck's vtune: exact at the deck's point.
  The model interpolates it linearly in vtune and holds the end values beyond 0.15 and 0.45 V
  (pllm.sv det_charge); the budget's pgain_scale is its slope at the lock point by code.
- First cut of that DC deck: all 32 instances in one deck. At ss_cold its operating point
  failed gmin and source stepping and went on to a transient op for more than 10 minutes
  (2026-12-22 01:39, build/r23/new_ss_cold, stopped); one instance a deck converges by dynamic
  gmin stepping in 0.2 s, and the 32 decks take 0.3 minutes.

The df/dvreg deck had the same 4 fF stand-ins; with the phases' own loads (its regulator
still an ideal source, stepped +-10 mV) df/dvreg is 1.051 against 1.016 GHz/V at tt and 3.449
against 3.383 GHz/V at ss_cold, and the ring runs at 3.0507 against 3.0176 GHz at tt (the
deck alone, bench_kvreg at each corner's band and vtune, build/r23/kv_<corner>, 2026-12-22
02:20; 0.3 minutes each).

**Effect on the model's offset code at N = 12.2**: docs/notes/model-cmp-common-mode.md.
