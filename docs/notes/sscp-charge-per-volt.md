# sscp: the pump delivered ~3/4 of gm*pulse, and the model's detector deck halved the pulse

Found 2026-12-21 on review R12/R13 ("the sub-sampling loop's gain is too low and its pump's
null is off"): the model bench at tt (build/lead/model_tt, 2026-12-20) gave Kpd 0.501 uA/rad,
Kpd*R*Kvco 2.58 MHz, 4.09 MHz and 2.63 dB against 8 to 16 MHz and <= 2 dB.

## Two findings, one of them in the bench

**1. The model's detector deck runs refd at half the loop's period.** `bench_detector_own` in
benches/model.py spaces the reference edges (6 + 1.15/24) VCO cycles apart, ~1.97 ns; the loop
runs refd at 4 ns. sspd makes the pump pulse from two ideal RC taps on its hold edge (70 and
190 kohm into 5 fF, tau 0.35 and 0.95 ns) that discharge only while refd is low. With ~1 ns
low, the slow tap does not discharge between edges (by estimate it starts each at ~0.25 V and
crosses its threshold ~0.4 ns early); measured, the pulse is 129 ps wide at tt (143 ps at ss_hot, 152 ps at ff_hot) instead of the loop's 304 ps
(318, 273 ps). Kpd scales with the width, so the model read ~0.4 of the loop's charge per
radian. The same deck, analysis and budget with refd every (12 + 1.15/24) cycles (4 ns; script
build/helperP/det4.py, which runs model.py's own `bench_detector_own` with that one number
changed) gives on the committed blocks at tt: Kpd 1.437 uA/rad, Kpd*R*Kvco 7.41 MHz, 10.6 MHz,
1.29 dB. benches/detector.py (4 ns, Kpd ~1.37 at tt) had the width right; its samples bunch
where the real filter lets the ring drift. The deck to trust is the model's with the loop's
period. Fix (benches/model.py, made there on 2026-12-21 after this finding): per_ref =
(12 + DET_WALK / nph) / f0 in `bench_detector_own`; the deck simulates ~110 ns instead of ~60.
The same dependence of sspd's width on refd's low time is worth a line in sspd's notes: in the
loop refd's duty is fixed, in a bench it is not.

**2. The pump's current crept up through the pulse.** A designer's deck (sspd + cmp + sscp,
mp/mn held so that each 4 ns period samples one known difference, vtune held;
build/helperP/pump.py) gave 26.7 fC/V at tt, vtune 0.30 V, against gm*width = ~120 uS x 304 ps
= ~36 fC/V. Split into (vd+ minus vd-)/2 the output's signal transconductance was ~47 uS at the
pulse's start and crept to ~115 uS by its end, about 150 ps of time constant; the P side (P4)
was slowest (-12 to -56 uS). **Cause.** P4 and N4 were switched at their sources: between
pulses their source nodes, the cascodes' source nodes c4 and e4 and m's side of the cascodes
collapsed by ~0.3 V, and each pulse first recharged them (and kicked g2 and a3 through P4's
and N4's gate capacitance), so the copies reached their operating point only near the pulse's
end. At ss_hot (0.665 V, 125 C) the same gave 16.0 fC/V.

## Fix (blocks/sscp.sp)

- P4 and N4 conduct all the time; their cascodes steer the current: to m during the pulse
  (Npc4, Nnc4, gates on vcp / vcn), to a rail otherwise (new dump cascodes Npd4 to vss, Nnd4
  from vdd). c4 and e4 stay at the references' c3 and e3, no gate is kicked, and the signal
  current is at ~121 uS ~40 ps after the edge and flat to the end.
- The steering gates swing between vcp (vcn) and a rail, driven by an inverter whose low
  (high) side is a transmission gate to vcp (vcn); 0.5 pF ideal on each of vcp and vcn (step
  ~12 and ~6 mV an edge, settled before the next).
- The source switches of every mirror device (held on in the references) are gone: ~20 mV
  more for the input pair's drains at ss_hot.
- Tried and not taken: P cascodes of 16 or 32 fins (P3/P4's drains 65 to 95 mV above P1's:
  13.7 and 24.8 fC/V at tt); 13 kohm level shift with 32-fin cascodes (22.9 fC/V); a 2-fin vcn
  diode (null at 0.15 V unchanged at tt, -18 mV at ss_hot, N3/N4 deep in triode).

**Failure on the way: the null from the steering's edges.** With a 2-fin PMOS from vcn
driving gnm, the N side turned on ~30 ps after the P side (a -30 uA glitch at each edge, null
+66 mV); with transmission gates the N side, driven from gb one gate before the P side's g,
turned off first: -0.56 fC a pulse sourced, null +12.5 mV at tt, 0.30 V. **Fix.** An 8-fin
pull-up on gpm and a 1-fin 42 nm pull-down on gnm: edges' net charge -0.06 fC, null +1.6 mV.

**Failure on the way: standby leakage from the dumps.** With the dump cascodes on whenever the
pulse is low, they stayed on in standby and pulled c4 towards vss and e4 towards vdd; the off
cascodes Npc4/Nnc4 then had ~0.1 to 0.2 V across them and leaked into m, which the holder
OTA absorbs at the cost of its offset (benches/leakage.py at ff_hot, 10 seeds: sscp's share up
to +61 pA at vtune 0.15 V). **Fix.** The dump gates reach vcp / vcn through a switch on
pump_en and are pulled to their rails otherwise (Ngd4/Ngd5, Nhx4/Nhx5, peb = INV(pump_en)):
c4 and e4 float in standby as before.

Leakage (R7), `SIGNOFF_CORNER=ff_hot`, benches/leakage.py's main() on a snapshot
(build/helperP/lk.py), 10 seeds: 52.2 pA before (blocks as of 03:18; worst seed 5 at 0.15 V,
ring -15.3, sscp -25.4, lpf -11.5 pA), 48.2 pA after (seed 5 at 0.15 V: ring -15.3, sscp
-22.2, lpf -10.7 pA); no mismatch (seed 0): -28.5 -> -25.4 pA. The row (<= 30 pA) failed
before this change and still does; the draws follow netlist order, so a seed is not the same
draw before and after.

## Figures (2026-12-21)

Pump alone (build/helperP/pump.py, charge per volt over |vd| <= 0.1 V and the null, vtune
0.15 / 0.30 / 0.45 V; before = blocks as of 2026-12-21 03:18, after = this cut):

| corner | fC/V before (0.15 / 0.30 / 0.45 V) | fC/V after | null mV before | null mV after |
|---|---|---|---|---|
| tt | 22.8 / 26.7 / 29.6 | 30.1 / 34.5 / 33.6 | +24.3 / -1.6 / -19.2 | +25.0 / +1.0 / -15.5 |
| ss_hot | 11.9 / 16.0 / 16.9 | 19.2 / 23.5 / 20.4 | +115.6 / +4.9 / -102.3 | +54.9 / -7.6 / -99.6 |
| ff_hot | 17.2 / 22.6 / 26.2 | 23.6 / 29.8 / 28.9 | +82.5 / -13.8 / -56.2 | +61.4 / -8.7 / -49.0 |

(pulse width 304 / 316 / 272 ps at tt / ss_hot / ff_hot; gm*width at tt ~36 fC/V.)

Detector deck of the model bench with refd at the loop's 4 ns (build/helperP/det4.py, the
model's own parameters of each corner for band, vtune, ring frequency and vreg; budget.py):

| corner | Kpd uA/rad | Kpd*R*Kvco MHz | bw MHz | peaking dB |
|---|---|---|---|---|
| tt, before | 1.437 | 7.41 | 10.60 | 1.29 |
| tt, after | 1.659 | 8.56 | 12.34 | 1.17 |
| ss_hot, before | 0.546 | 2.18 | 3.62 | 2.98 |
| ss_hot, after | 0.864 | 3.45 | 5.18 | 2.21 |
| ff_hot, before | 0.924 | 4.86 | 7.31 | 2.16 |
| ff_hot, after | 1.271 | 6.69 | 9.73 | 1.74 |

(after at ss_hot and ff_hot: the cut before the standby switches of the dump gates, which are
static while pump_en is high.)

The model bench itself (`SIGNOFF_CORNER=tt python3 benches/model.py --blocks
build/helperP/final --rundir build/helperP/m_tt --resume`, stages det, ops and noise rerun on
this cut, the rest from build/lead/model_tt):
Kpd 0.617 uA/rad, Kpd*R*Kvco 3.18 MHz, bw_mhz 4.827, peaking_db 2.294, jitter_ps 3.79,
relock_us 0.428, assertion_failures 0; power-on at N = 9.6, 12.2 and 14.4 all lock (27.7,
31.8, 35.9 us), where the lead's run of 2026-12-20 (0.501 uA/rad, 4.089 MHz, 2.630 dB, 65091
assertion firings) locked at 9.6 only. That run still used the ~2 ns deck (pulse 129 ps),
and the cut before the dumps' standby switches; the model, rtl and other stages are those of
the working tree at 04:12 and build/lead/model_tt, so the comparison is not of sscp alone.

## Still open

- Corner spread (R12): Kpd*R*Kvco 3.45 (ss_hot) / 8.56 (tt) / 6.69 MHz (ff_hot) by the 4 ns
  deck, against 0.70 to 1.35 times 8 MHz. ss_hot is low on three counts: the pump (23 fC/V at
  ss_hot against 35 at tt; the input pair's drains sit only ~80 mV above its sources at
  0.665 V and 125 C, and sspd lifts the held common mode only to ~0.61 V there), the slope of
  the held sample, and R and Kvco. The 3-bit pump-gain code of the architecture, or more
  common-mode lift in sspd at ss_hot, is the next step; within sscp a larger level shift
  (d1 higher) is the remaining knob (not benched to the end here).
- Null at the ends of the vtune range (R13): at 0.665 V the P cascode and P4 share
  vdd - 0.45 V = 0.215 V and each needs ~4 kT/q = 0.14 V at 125 C; the N side likewise at
  0.15 V. The null stays at +55 / -100 mV at ss_hot (0.15 / 0.45 V), +61 / -49 mV at ff_hot. It needs a replica of the output
  (P and N copies of the common-mode current, cascoded alike, its output held at vtune by a
  low-headroom amplifier) driving a small correction current into e4, or the comparator's
  trim loop to follow a null wider than +-58 mV.
- Power: the copies now conduct all the time: the block's supply current averaged over a
  4 ns period with the pulse (pump.py, vtune 0.30 V) is 287 / 274 / 432 uA at tt /
  ss_hot / ff_hot against 197 / 186 / 280 before (+90 uA, 63 uW at tt). Halving the level
  shift's current (Nfs 2 fins, Rs 22 kohm) takes tt to 243 uA with 40.8 fC/V and a +1.2 mV
  null (pump.py, tt only) and, by the 4 ns detector deck at tt, Kpd 1.935 uA/rad, 9.99 MHz,
  14.6 MHz, 1.06 dB (build/helperP/snap9, d4_tt_9); with Rdeg raised to bring tt back to
  ~1.65 it would also narrow the spread (gm more of Rdeg's). Not taken here: not benched at
  the other corners, nor its leakage.
