# rtl: the helper's charge per decision was a hundred times the detector's pull-in

Seen 2026-12-20 and rechecked 2026-12-21, tt, with the model bench (`python3 benches/model.py
--reuse` on the parameters of the committed blocks, build/lead/model_tt/params.json, and on a
copy whose detector charge `det.q` has its mean over the cycle, +0.116 fC, removed: the pump's
null fixed, docs/notes/model-pump-offset-acquisition.md). On both, power-on at N = 9.6 locks,
while at N = 12.2 and 14.4 the lock flag never rises: after the band search vtune swings
between 0 and 0.70 V, the helper pumping whole 128-period windows up and down; the range and
lock assertions fire 65,091 times (committed parameters) and 65,179 times (null fixed). The
pump's offset is therefore not the only cause: the helper rings the loop by itself.

**Cause.** The helper (rtl/gsc_helper.sv) held fup or fdn for the whole window it judged:
5.3 uA for 512 ns, 2.7 pC, 0.25 V on the filter's 11 pF, about 130 MHz of VCO frequency a
decision, where the detector pulls in over a few MHz. A count error is the integral of the
frequency error, so a dead zone on it with a release at |e| <= 1 pumps until e is back,
by which time the frequency has overshot by as much as it was off: with 130 MHz a window,
from rail to rail. Nothing let the detector take over: when it did phase-lock with e still
outside the release level, e stood still and the helper pumped on.

**Fix** (rtl/gsc_helper.sv; the dead zone at +-3 counts judged on the window's minimum and
maximum, re-centring on lock, RUN entry, wake and reference return, case 4, all kept):
- While engaged, the helper pump runs one period in every 128 >> rate of the window: 1, 2, 4
  or 8 periods a window, 21 fC a period (1.9 mV, ~1 MHz at 0.5 GHz/V), spread so that no
  proportional kick (0.1 VCO cycle) adds to the next. rate starts at 0 on engaging and rises
  by one when e still runs away after four windows at a rate. The most, 8 a window, is 0.33 uA
  on average: above the pump offset's drag out of lock (0.27 uA at ss_hot, 2026-12-20) and half
  what the detector holds a lock against (~0.65 uA).
- Release, with E re-centred, on the first of: e back inside +-1 (R5's hysteresis); e one
  count back from its farthest since engaging (the VCO has passed its frequency); no new
  farthest extreme, a quarter count beyond the last, for four windows (the VCO within ~2 MHz:
  the detector has pulled in or can).
- Band step when the charge pumped one sign since engaging reaches HSTEP_WIN x 32 periods
  (0.49 V at the reset value 8, past the whole tuning range), in place of HSTEP_WIN whole
  windows of one sign.
- fup/fdn are now pulses; pumping_next (the lock detector's "helper pumps") is the engaged
  state, so lock detection keeps its meaning.

**Check** (2026-12-21, `python3 benches/model.py --reuse --rundir build/helperH/<run>`, tt,
0.7 to 0.8 minutes a run; lock flag time, band, gain, ofs, vtune at the end):

| run | N = 9.6 | N = 12.2 | N = 14.4 | firings |
|---|---|---|---|---|
| committed params, old helper (a0) | 27.72 us, 7, 175, 20, 0.306 V | none, 21, 128, 15, 0.000 V | none, 29, 128, 16, 0.578 V | 65,091 |
| null fixed, old helper (b0) | 31.82 us, 7, 175, 26, 0.306 V | none, 21, 128, 15, 0.331 V | none, 29, 128, 16, 0.577 V | 65,179 |
| committed params, new helper (a2) | 27.72 us, 7, 175, 20, 0.306 V | 35.88 us, 21, 132, 20, 0.348 V | 35.88 us, 30, 95, 20, 0.238 V | 0 |
| null fixed, new helper (b2) | 31.82 us, 7, 175, 26, 0.306 V | 31.79 us, 21, 132, 26, 0.348 V | 35.88 us, 30, 95, 26, 0.238 V | 0 |

With the new helper the step, standby and supply runs start from power-on (the N = 12.2 run
locks): relock 0.468 us (a2) and 0.472 us (b2), no firing. A first cut took any new far
extreme as progress: in a loop phase-locked against the helper's pulses e creeps by a few
1e-5 count a window, so the stall never released, the helper pumped against the locked
detector at 8 a window, pulled the lock point off, the offset loop ran to 0 and the band
stepped (N = 14.4 locked on band 29 at 64.6 us); the quarter-count margin fixed it.

Stress (the same tt parameters with the cycle mean of `det.q` set to -1.06 and +1.06 fC, the
ss_hot drag, build/helperH/cm2 and cp2): the helper brings every N to phase lock with vtune in
range (range firings 0; at +1.06 fC N = 12.2 steps to band 22 and locks at 0.232 V, the drag
having eaten most of the step's charge); the lock flag stays low because the pump's null then
sits 100 to 120 mV from the comparator's threshold and the offset loop stops at its rail (31, 0)
with STATUS.ofs_rail high: review R13's fix belongs to the pump.

Left for gsc_ctrl: the offset loop is enabled while fup and fdn are low, which now includes
the periods between the helper's pulses; it should hold while the helper is engaged (a stalled
engagement moved ofs 17 -> 13 at N = 14.4 before the release), and STATUS[5] "helper pumping"
should show the engaged state, not the pulses.
